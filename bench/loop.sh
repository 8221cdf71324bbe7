#!/bin/bash
# ----------------------------------------------------------------------------
# loop.sh      Closed loop: settling runs and the reference step
# ----------------------------------------------------------------------------
source bench/lib.sh
source "$ROOT/bench/loop_common.sh"

# CPU of the finished children of the shell whose id is in cpu_pid. A
# background subshell sets its own, because $$ is the parent's id there.
cpu_pid=$$
cpu_ticks() { awk '{ print $16 + $17 }' "/proc/$cpu_pid/stat"; }
cpu_since() { calc "($(cpu_ticks) - $1) / $(getconf CLK_TCK)"; }

# run a deck in a subshell of its own, so that a background run that ends
# meanwhile is not counted, and print its CPU time
timed_spice() {   # deck figure
  (
    cpu_pid=$BASHPID
    start=$(cpu_ticks)
    spice "$1" || exit 1
    echo "$2 = $(cpu_since "$start")"
  )
}
begin=$(date +%s)

# ----------------------------------------------------------------------------
# Block fits at the corner's temperature
# ----------------------------------------------------------------------------
# The fits write params.txt for the model comparison, and their oscillator
# table gives the band and the settling run's oscillator. Only the table is
# needed before the loop runs, so its five runs go side by side and the
# other fits run later beside the loop runs. The fits run in subshells
# because fit.sh has its own helpers of the same names.
MODEL=$ROOT/build/bin/pll_model
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }
[ -f "$ROOT/bench/fit.sh" ] || { echo "error: bench/fit.sh is missing" >&2; exit 1; }

# Divider release window, beside the oscillator fit. Sixteen dividers are
# released 40 to 340 ps ahead of an 800 MHz edge. Those released too late
# for it start one period later, and the latest start of all is the late end
# of the window that the settling run closes at.
release_deck() {
  local index u
  echo "* divider release"
  header
  echo ".include $STDCELL"
  for index in $(seq 0 15); do
    u=$(( 40 + 20 * index ))
    echo "vrst$index rsts$index 0 pwl(0 0 $(( 2025 - u - 15 ))p 0 $(( 2025 - u + 15 ))p {vdd})"
    echo "xrel$index vdd c08s rsts$index div$index release_fixture"
    echo ".meas tran release$index when v(xrel$index.rst_n)=$LEVEL rise=1"
    echo ".meas tran first$index when v(div$index)=$LEVEL rise=1"
  done
  echo ".include $ROOT/bench/decks/div_release.sp"
  echo ".end"
}
release_deck > release.sp
(cpu_pid=$BASHPID; start=$(cpu_ticks); spice release.sp && echo "cpu_release_s = $(cpu_since "$start")") > release.txt &
release_run=$!

start=$(cpu_ticks)
(
  source "$ROOT/bench/fit.sh"
  MODEL_TEMPS=("$CORNER_TEMP")
  OSC_JOBS=5
  params_head
  fit_osc "$CORNER_TEMP"
) > fits.txt || { echo "error: oscillator fit for the model failed" >&2; exit 1; }
cpu_osc=$(cpu_since "$start")

wait "$release_run" || { echo "error: divider release run failed" >&2; exit 1; }
read -r RELEASE_EARLY RELEASE_LATE <<< "$(awk '
  $1 ~ /^release[0-9]+$/ { release[substr($1, 8)] = $3 }
  $1 ~ /^first[0-9]+$/   { first[substr($1, 6)] = $3 }
  END {
    for (k in release) {
      if (!(k in first)) exit
      delay = first[k] - release[k]
      if (first[k] < 4.4e-9) { if (early == "" || delay < early) early = delay }
      else if (late == "" || delay > late) late = delay
    }
    if (early != "" && late != "") print early, late
  }' release.log)"
need "$RELEASE_LATE" "divider release window (both ends inside the sweep)"
echo "div_release_early_ns = $(calc "$RELEASE_EARLY * 1e9")"
echo "div_release_late_ns = $(calc "$RELEASE_LATE * 1e9")"

table_fit

# ----------------------------------------------------------------------------
# Worst band residual
# ----------------------------------------------------------------------------
# The band search leaves the oscillator up to half a band step plus one count
# from 6.4 GHz at VD = 0. The half step is the wider of the chosen code's two
# steps, and one count is 6.4 GHz / 2048 over the 10.24 us window.
COUNT_HZ=$(calc "6.4e9 / 2048")
HALF_STEP=$(awk -v c="$CODE" '$1 == "band" { f[$2] = $4 }
  END { w = 0
        if ((c - 1) in f) { d = f[c - 1] - f[c]; if (d < 0) d = -d; if (d > w) w = d }
        if ((c + 1) in f) { d = f[c + 1] - f[c]; if (d < 0) d = -d; if (d > w) w = d }
        if (w > 0) print w / 2 }' band.txt)
need "$HALF_STEP" "half band step"
RESIDUAL=$(calc "$HALF_STEP + $COUNT_HZ")
echo "half_step_mhz = $(calc "$HALF_STEP / 1e6")"
echo "residual_worst_mhz = $(calc "$RESIDUAL / 1e6")"
echo "residual_own_mhz = $(calc "($F0 - 6.4e9) / 1e6")"

# ----------------------------------------------------------------------------
# Settling runs
# ----------------------------------------------------------------------------
# Behavioural oscillator and dividers, loop half on transistors. The
# controller holds the divider in reset for one clk period and closes the
# loop in in-phase mode on the chosen band as it releases it. The behavioural
# divider starts at the late end of the release window, the larger closure
# error. The controller declares lock from the count difference at the
# shortest window and changes mode with the pumps held off, and the run goes
# on until the doublet's tail has turned. The first run has the fitted f0,
# the band's own residual, and the other two have f0 at 6.4 GHz plus and
# minus the worst residual. The controller holds the residual count that a
# band search would have left for each, so it presets VD from it. Each run
# has its own folder, because ctrl.sp names one controller build.
SETTLE_RUNS=(settle settle_up settle_down)
SETTLE_F0=("$F0" "$(calc "6.4e9 + $RESIDUAL")" "$(calc "6.4e9 - $RESIDUAL")")
stop_settle=$(calc "$CLOSE + $SETTLE_RUN")
SETTLE_RESIDUAL=()
settle_deck() {   # index tstop
  wrapper "${SETTLE_RUNS[$1]}/settle" loop_settle.sp \
    ".param f0=${SETTLE_F0[$1]} kvco=$KVCO k2=$K2 tfirst=$RELEASE_LATE tstop=$2" \
    ".param b0v=$B0 b1v=$B1 b2v=$B2" \
    "$(mask_params "$(vd_mask "${SETTLE_RESIDUAL[$1]}")")" \
    ".include $ROOT/bench/decks/ctrl.sp"
}
for index in 0 1 2; do
  run=${SETTLE_RUNS[index]}
  SETTLE_RESIDUAL[index]=$(calc "int(round((${SETTLE_F0[index]} - 6.4e9) / $COUNT_HZ))")
  echo "${run}_residual_count = ${SETTLE_RESIDUAL[index]}"
  mkdir -p "$run"
  cp .spiceinit "$run/"
  controller "$run" "$CODE" "$SETTLE_EDGE" 0 "${SETTLE_RESIDUAL[index]}"
done

# preset level, from the settling deck's operating point
settle_deck 0 0.1e-9
(cd settle && spice settle.sp) || exit 1
VCM0=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  END { if (column["v(vcpo)"] && column["v(vcno)"]) print ($column["v(vcpo)"] + $column["v(vcno)"]) / 2 }' settle/settle.dat)
need "$VCM0" "preset level"

# The settling runs and the other block fits run in the background. On any
# exit they are stopped with their children.
background=()
for index in 0 1 2; do
  run=${SETTLE_RUNS[index]}
  settle_deck "$index" "$stop_settle"
  (cd "$run" && timed_spice settle.sp "cpu_${run}_s") > "$run.txt" 2>&1 &
  background+=($!)
done
(
  cpu_pid=$BASHPID
  start=$(cpu_ticks)
  other_fits > fits_other.txt || { echo "error: block fits for the model failed" >&2; exit 1; }
  echo "cpu_fits_s = $(cpu_since "$start")"
) > background.txt 2>&1 &
background+=($!)
stop_tree() {   # pid
  local child
  for child in $(ps -o pid= --ppid "$1" 2> /dev/null); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}
trap 'for pid in "${background[@]}"; do stop_tree "$pid"; done; cpu_report' EXIT

# ----------------------------------------------------------------------------
# Whole transistor deck: settled lock and a reference step
# ----------------------------------------------------------------------------
# Every block on transistors. A probe from rest, with the tank kicked by
# 0.1 V and the lines held by bench switches at the VD where the fitted
# oscillator gives 6.4 GHz, reads the core's own frequency at HOLD. HOLD
# passes four clk edges, so that every feedback count that the controller's
# lock detector reads at closure, two clk periods late, comes from a running
# divider, and ends a quarter period before a reference edge, so that the
# first source's last edge raises no clk100 edge after it. The step run
# holds the lines at the VD corrected by the probe, moves the reference
# edges after HOLD so that the feedback is aligned at the first compared
# edge, and resumes the controller locked in differential mode on the clk100
# edge before that edge. The hold opens a quarter period before it. The loop
# then runs closed for STEP_HOLD, the reference is delayed by STEP, and the
# run goes on for STEP_AFTER. A bench source releases the divider at 0.3 ns
# and keeps the controller's divider reset off the core.
STEP=500e-12
STEP_HOLD=50e-9
STEP_AFTER=160e-9

# The probe holds the VD where the fitted oscillator gives 6.4 GHz, and the
# common mode at the preset level. VD is then moved by the fitted slope,
# because at HOLD the core has not settled from its kicked start.
vd_linear=$(calc "(6.4e9 - $F0) / $KVCO")
VD_FIT=$(calc "(6.4e9 - $F0 - $K2 * $vd_linear ** 2) / $KVCO")

NPULSE=$(calc "int($HOLD / $TREF) + 1")
C1="v(xcore.xloop.xlf.zp)-v(xcore.xloop.xlf.zn)"
VECTORS="v(xcore.xloop.r1) v(xcore.xloop.d1) v(vcpo) v(vcno) v(xcore.xloop.xlf.zp) v(xcore.xloop.xlf.zn) i(vdd) v(clk100) v(pfd_rst) v(ctrl_lock) v(inphase) v(cp_en)"
edges() { "$MEAS" edges "$1" "$2" "$LEVEL" rise --from "$(calc "$HOLD - 4.5 * $TREF")" --to "$HOLD"; }
held_params() {   # vd topen
  echo ".param b0v=$B0 b1v=$B1 b2v=$B2 vcp0=$(calc "$VCM0 + $1 / 2") vcn0=$(calc "$VCM0 - $1 / 2")"
  echo ".param npulse=$NPULSE topen=$2"
  mask_params 0
  echo ".include $ROOT/bench/decks/ctrl.sp"
}
control() {   # data file
  echo ".control"
  echo "set xtrtol=7"
  echo "run"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata $1 $VECTORS"
  echo ".endc"
}

# The probe's controller never reaches its closing edge.
controller . "$CODE" 64
wrapper probe loop_tran.sp "$(held_params "$VD_FIT" 1)" \
  ".param tshift=1 nshift=1 tstep=1 tstop=$HOLD" "$(control probe.dat)"
timed_spice probe.sp cpu_probe_s

# The held core's frequency still settles from its kicked start with a time
# constant of about 7 ns, so the last three feedback periods are
# extrapolated to the settled value where they fall geometrically.
mapfile -t probe_edges < <(edges probe.dat "v(xcore.xloop.d1)")
t_r1=$(edges probe.dat "v(xcore.xloop.r1)" | tail -n 1)
mapfile -t clock_edges < <("$MEAS" edges probe.dat "v(clk100)" "$LEVEL" rise --from 0 --to "$HOLD")
[ "${#probe_edges[@]}" -ge 4 ] || { echo "error: fewer than four feedback edges in the probe" >&2; exit 1; }
[ "${#clock_edges[@]}" -ge 1 ] || { echo "error: no clk100 edge in the probe" >&2; exit 1; }
need "$t_r1" "reference edge"
f_last=$(calc "32 / (${probe_edges[-1]} - ${probe_edges[-2]})")
f_probe=$(calc "(lambda f1, f2, f3: f3 + (f3 - f2) * ((f3 - f2) / (f2 - f1)) / (1 - (f3 - f2) / (f2 - f1)) if f2 != f1 and 0 < (f3 - f2) / (f2 - f1) < 0.8 else f3)(32 / (${probe_edges[-3]} - ${probe_edges[-4]}), 32 / (${probe_edges[-2]} - ${probe_edges[-3]}), $f_last)")
echo "tran_probe_last_ghz = $(calc "$f_last / 1e9")"
VD_LOCK=$(calc "$VD_FIT + (6.4e9 - $f_probe) / ($KVCO + 2 * $K2 * $VD_FIT)")
echo "tran_probe_ghz = $(calc "$f_probe / 1e9")"
echo "tran_probe_offset_mhz = $(calc "($f_probe - 6.4e9) / 1e6")"
echo "tran_vcm_hold_v = $VCM0"
echo "tran_vd_fit_v = $VD_FIT"
echo "tran_vd_hold_v = $VD_LOCK"

# At the corrected VD the divider runs at 6.4 GHz / 32 from the start, so its
# last edge before HOLD comes earlier in proportion. The first compared
# reference edge comes with a later predicted edge. The reference edge before
# it must raise clk100, which rises on every other reference edge, so the
# second source's first edge or the one after closes the loop.
t_d1=$(calc "${probe_edges[-1]} * $f_probe / 6.4e9")
delay=$(calc "$t_r1 % $TREF")
clock_parity=$(calc "int(${clock_edges[-1]} // $TREF) % 2")
skip=$(calc "($clock_parity - $NPULSE) % 2")
count=$(calc "max(1, ceil(($HOLD + 0.1e-9 + $delay + ($skip + 1) * $TREF - $t_d1) / $TREF))")
first_ref=$(calc "$t_d1 + $count * $TREF")
source_edge=$(calc "$first_ref - $delay - ($skip + 1) * $TREF")
topen=$(calc "$first_ref - $TREF / 4")
[ "$(calc "int($source_edge > $HOLD)")" = 1 ] || { echo "error: reference delay $delay too long" >&2; exit 1; }
nshift=$(calc "int(ceil(($topen + $STEP_HOLD - $source_edge) / $TREF))")
tstep=$(calc "$source_edge + $nshift * $TREF + $STEP")
step_edge=$(calc "$tstep + $delay")
stop=$(calc "$step_edge + $STEP_AFTER + 0.1 * $TREF")

controller . "$CODE" "$(( ${#clock_edges[@]} + 1 ))" 1
wrapper step loop_tran.sp "$(held_params "$VD_LOCK" "$topen")" \
  ".param tshift=$source_edge nshift=$nshift tstep=$tstep tstop=$stop" "$(control step.dat)"
timed_spice step.sp cpu_step_s

# Closure must fall after the feedback edge before the first compared edge,
# which the detectors must not see, and before the hold opens, with the mux
# already in differential mode.
t_close_step=$(event step.dat "v(pfd_rst)" fall 0)
need "$t_close_step" "closure in the step run"
t_d1_before=$("$MEAS" edges step.dat "v(xcore.xloop.d1)" "$LEVEL" rise --from "$(calc "$first_ref - 1.5 * $TREF")" --to "$(calc "$first_ref - $TREF / 2")" | tail -n 1)
need "$t_d1_before" "feedback edge before closure"
t_mode=$(event step.dat "v(inphase)" fall 0)
need "$t_mode" "mode change in the step run"
echo "step_close_ns = $(calc "$t_close_step * 1e9")"
echo "step_mode_ns = $(calc "$t_mode * 1e9")"
[ "$(calc "int($t_d1_before < $t_close_step < $topen and $t_mode < $t_close_step)")" = 1 ] ||
  { echo "error: closure at $t_close_step s outside $t_d1_before to $topen s, or before the mode change at $t_mode s" >&2; exit 1; }
lock_drop=$(event step.dat "v(ctrl_lock)" fall "$t_close_step")
echo "step_lock_held = $([ -z "$lock_drop" ] && echo 1 || echo 0)"

# every compared edge from the first to the end, and the settled error over
# the last eight periods before the step
all_cycles=$(calc "int(($stop - $topen) / $TREF) - 1")
"$MEAS" lock step.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$LEVEL" \
  --from "$topen" --cycles "$all_cycles" > step_all.txt
step_difference=$(figure edge_difference step_all.txt)
need "$step_difference" "step run edge difference"
read -r settled_error settled_spread <<< "$(awk -v a="$(calc "$step_edge - 8.5 * $TREF")" -v b="$(calc "$step_edge - $TREF / 2")" '
  NF == 2 && $1 ~ /^[0-9]/ && $1 > a && $1 < b {
    s += $2; n++; if (n == 1 || $2 > hi) hi = $2; if (n == 1 || $2 < lo) lo = $2 }
  END { if (n >= 8) print s / n, hi - lo }' step_all.txt)"
need "$settled_spread" "settled error before the step"

# power in lock, differential mode, over the eight periods before the step
power_from=$(calc "$step_edge - 8.5 * $TREF")
supply=$("$MEAS" charge step.dat "i(vdd)" "$TREF" --from "$power_from" --cycles 8 | sed -n 's/^mean = //p')
need "$supply" "supply charge"
echo "power_mw = $(calc "-$supply / $TREF * $VDD * 1e3")"

# records from the step on, as the change from the settled error, with VD
records_with_vd step_all.txt step.dat "$(calc "$step_edge - 0.1e-9")" "$settled_error" > step_records.dat
step_first=$(head -n 1 step_records.dat | awk '{ print $2 }')
step_last=$(tail -n 1 step_records.dat | awk '{ print $2 }')
need "$step_last" "records after the step"
[ "$(calc "int(abs($step_first + $STEP) < 0.1 * $STEP)")" = 1 ] ||
  { echo "error: the first error after the step is $step_first s, not near -$STEP s" >&2; exit 1; }

echo "step_edge_difference = $step_difference"
echo "step_settled_error_ps = $(calc "$settled_error * 1e12")"
echo "step_settled_spread_ps = $(calc "$settled_spread * 1e12")"
echo "step_first_error_ps = $(calc "$step_first * 1e12")"
echo "step_last_error_ps = $(calc "$step_last * 1e12")"
echo "step_vd_v = $(mean_of step.dat "v(vcpo)-v(vcno)" "$power_from" 8)"
echo "step_c1_v = $(mean_of step.dat "$C1" "$power_from" 8)"

# Lock through the step: no slip, the detector's lock held, the settled error
# before the step and the error at the end inside the bound
step_locked=$(calc "int($step_difference == 0 and '${lock_drop:-none}' == 'none' and abs($settled_error) < $LOCK_LIMIT and abs($step_last + $settled_error) < $LOCK_LIMIT)")
echo "step_locked = $step_locked"

# ----------------------------------------------------------------------------
# Model agreement on the reference step
# ----------------------------------------------------------------------------
# pll_model runs the same step from its own settled lock on the same code and
# mode, and pll_model agree compares the two by the row's metric.
for pid in "${background[@]: -1}"; do
  wait "$pid" || { cat background.txt >&2; echo "error: the block fits failed" >&2; exit 1; }
done
cat background.txt
cat fits_other.txt >> fits.txt
"$MODEL" refstep params.txt --code "$CODE" --step "$STEP" --hold "$STEP_HOLD" --after "$STEP_AFTER" \
  --out step_model.dat > step_model.txt ||
  { cat step_model.txt >&2; echo "error: pll_model refstep failed" >&2; exit 1; }
# both as the change from their own settled error
model_settled=$(figure refstep_error_before_ps step_model.txt)
need "$model_settled" "the model's settled error"
awk -v e0="$(calc "$model_settled * 1e-12")" '$1 ~ /^[0-9]/ { printf "%s %.10g %s\n", $1, $2 - e0, $3 }' \
  step_model.dat > step_model_change.dat
"$MODEL" agree step_model_change.dat step_records.dat --step "$step_first" > step_agree.txt ||
  { cat step_agree.txt >&2; echo "error: pll_model agree failed" >&2; exit 1; }
sed 's/^refstep_/model_step_/' step_model.txt
echo "agreement_rms_pct = $(figure agreement_rms_pct step_agree.txt)"
echo "agreement_fall_pct = $(figure agreement_fall_pct step_agree.txt)"
agreement=$(figure agreement_pct step_agree.txt)
need "$agreement" "model agreement"
echo "agreement_pct = $agreement"

# ----------------------------------------------------------------------------
# Settling run figures
# ----------------------------------------------------------------------------
for index in 0 1 2; do
  wait "${background[index]}" || { cat "${SETTLE_RUNS[index]}.txt" >&2; echo "error: settling run ${SETTLE_RUNS[index]} failed" >&2; exit 1; }
done
trap cpu_report EXIT
cat settle.txt settle_up.txt settle_down.txt
cpu_fits=$(sed -n 's/^cpu_fits_s = //p' background.txt)
need "$cpu_fits" "CPU of the block fits"
echo "cpu_params_s = $(calc "$cpu_osc + $cpu_fits")"

settle_locked=1
for index in 0 1 2; do
  run=${SETTLE_RUNS[index]}
  echo "${run}_f0_ghz = $(calc "${SETTLE_F0[index]} / 1e9")"
  tail_figures "$run" "$run/settle.dat" "v(xloop.r1)" "v(xloop.d1)" "$stop_settle"

  # VD over the period before closure against the code's preset level
  k=$(( $(vd_mask "${SETTLE_RESIDUAL[index]}") ^ 8 ))
  k=$(( k - 8 ))
  vd_close=$(mean_of "$run/settle.dat" "v(vcpo)-v(vcno)" "$(calc "$t_close - $TREF")" 1)
  echo "${run}_preset_code = $k"
  echo "${run}_vd_close_mv = $(calc "$vd_close * 1e3")"
  [ "$(calc "int(abs($vd_close - $k * $VDD / 48) < 5e-3)")" = 1 ] ||
    { echo "error: VD before closure in the $run run is not the preset level of code $k" >&2; exit 1; }
  [ "$TAIL_LOCKED" = 1 ] || settle_locked=0
  if [ "$run" = settle ]; then
    # the controller's sequence and the model from the same closure
    agreement_figures settle settle/settle.dat "v(xloop.r1)" "v(xloop.d1)" "$stop_settle" settle_
  fi
done

echo "locked = $(calc "int($settle_locked == 1 and $step_locked == 1)")"
echo "cpu_total_s = $(cpu_since 0)"
echo "wall_s = $(( $(date +%s) - begin ))"
