#!/bin/bash
# ----------------------------------------------------------------------------
# loop.sh      Closed loop: settling run and transistor run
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
# Settling run and transistor run, side by side
# ----------------------------------------------------------------------------
# Each run takes the controller resumed just before closure (ctrl_resume),
# built for its own closing edge. ctrl.sp names one build, so the settling
# run has a folder of its own.
mkdir -p settle
cp .spiceinit settle/
controller settle "$CODE" "$SETTLE_EDGE"

# Settling run: behavioural oscillator and dividers, loop half on
# transistors. The controller holds the divider in reset for one clk period
# and closes the loop in in-phase mode on the chosen band as it releases it.
# The behavioural divider starts at the late end of the release window, the
# larger closure error. The controller declares lock from the count
# difference at the shortest window and changes mode with the pumps held
# off, and the run goes on until the doublet's tail has turned.
stop_settle=$(calc "$CLOSE + $SETTLE_RUN")
settle_deck() {   # tstop
  wrapper settle/settle loop_settle.sp \
    ".param f0=$F0 kvco=$KVCO k2=$K2 tfirst=$RELEASE_LATE tstop=$1" \
    ".param b0v=$B0 b1v=$B1 b2v=$B2" \
    ".include $ROOT/bench/decks/ctrl.sp"
}

# preset level, from the settling deck's operating point
settle_deck 0.1e-9
(cd settle && spice settle.sp) || exit 1
VCM0=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  END { if (column["v(vcpo)"] && column["v(vcno)"]) print ($column["v(vcpo)"] + $column["v(vcno)"]) / 2 }' settle/settle.dat)
need "$VCM0" "preset level"

# The settling run, then the other block fits, run in the background. On
# any exit the background run is stopped with its children.
settle_deck "$stop_settle"
(
  cpu_pid=$BASHPID
  (cd settle && timed_spice settle.sp cpu_settle_s) || exit 1

  start=$(cpu_ticks)
  other_fits >> fits.txt || { echo "error: block fits for the model failed" >&2; exit 1; }
  echo "cpu_fits_s = $(cpu_since "$start")"
) > background.txt 2>&1 &
background=$!
stop_tree() {   # pid
  local child
  for child in $(ps -o pid= --ppid "$1" 2> /dev/null); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}
trap 'stop_tree "$background"; cpu_report' EXIT

# ----------------------------------------------------------------------------
# Transistor run: whole deck held, then closed in lock for ten periods
# ----------------------------------------------------------------------------
# Two passes of the whole deck from rest, with the tank kicked by 0.1 V and
# the controller resumed in SETTLE, so the preset and the phase detector
# reset stay asserted. A bench source releases the divider at 0.3 ns and
# keeps the controller's reset before closure off the core, because this run
# starts in lock. Bench switches hold the lines and the pump outputs until
# after closure. The
# probe measures the oscillator and the divider's phase at HOLD. The last
# pass holds the corrected VD and moves the reference edges after HOLD so
# that feedback is PHASE0 late at the first compared edge. The sequencer
# closes the loop on the clk100 edge of the reference edge before it.

# The probe holds the VD where the fitted oscillator gives 6.4 GHz, and the
# common mode at the preset level. VD is then moved by the fitted slope,
# because at HOLD the core has not settled from its kicked start.
vd_linear=$(calc "(6.4e9 - $F0) / $KVCO")
VD_FIT=$(calc "(6.4e9 - $F0 - $K2 * $vd_linear ** 2) / $KVCO")

CYCLES=10
NPULSE=$(calc "int($HOLD / $TREF) + 1")
VECTORS="v(xcore.xloop.r1) v(xcore.xloop.d1) v(vcpo) v(vcno) v(xcore.xloop.xlf.zp) v(xcore.xloop.xlf.zn) i(vdd) v(clk100) v(pfd_rst)"
edges() { "$MEAS" edges "$1" "$2" "$LEVEL" rise --from "$(calc "$HOLD - 2.5 * $TREF")" --to "$HOLD"; }
held_params() {   # vd topen
  echo ".param b0v=$B0 b1v=$B1 b2v=$B2 vcp0=$(calc "$VCM0 + $1 / 2") vcn0=$(calc "$VCM0 - $1 / 2")"
  echo ".param npulse=$NPULSE topen=$2"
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
  ".param tshift=1 tstop=$HOLD" "$(control probe.dat)"
timed_spice probe.sp cpu_probe_s

mapfile -t probe_edges < <(edges probe.dat "v(xcore.xloop.d1)")
t_r1=$(edges probe.dat "v(xcore.xloop.r1)" | tail -n 1)
mapfile -t clock_edges < <("$MEAS" edges probe.dat "v(clk100)" "$LEVEL" rise --from 0 --to "$HOLD")
[ "${#probe_edges[@]}" -ge 2 ] || { echo "error: fewer than two feedback edges in the probe" >&2; exit 1; }
[ "${#clock_edges[@]}" -ge 1 ] || { echo "error: no clk100 edge in the probe" >&2; exit 1; }
need "$t_r1" "reference edge"
f_probe=$(calc "32 / (${probe_edges[-1]} - ${probe_edges[-2]})")
VD_LOCK=$(calc "$VD_FIT + (6.4e9 - $f_probe) / ($KVCO + 2 * $K2 * $VD_FIT)")
echo "tran_probe_ghz = $(calc "$f_probe / 1e9")"
echo "tran_probe_offset_mhz = $(calc "($f_probe - 6.4e9) / 1e6")"
echo "tran_vcm_hold_v = $VCM0"
echo "tran_vd_fit_v = $VD_FIT"
echo "tran_vd_hold_v = $VD_LOCK"

# At the corrected VD the divider runs at 6.4 GHz / 32 from the start, so its
# last edge before HOLD comes earlier in proportion. The first compared
# reference edge comes PHASE0 before a later predicted edge. The reference
# edge before it must raise clk100, which rises on every other reference
# edge, so the second source's first edge or the one after closes the loop.
# The hold opens a quarter period before the first compared edge, after
# closure, so the free lines never see the preset.
t_d1=$(calc "${probe_edges[-1]} * $f_probe / 6.4e9")
delay=$(calc "$t_r1 % $TREF")
clock_parity=$(calc "int(${clock_edges[-1]} // $TREF) % 2")
skip=$(calc "($clock_parity - $NPULSE) % 2")
count=$(calc "max(1, ceil(($HOLD + 0.1e-9 + $delay + ($skip + 1) * $TREF + $PHASE0 - $t_d1) / $TREF))")
first_ref=$(calc "$t_d1 + $count * $TREF - $PHASE0")
source_edge=$(calc "$first_ref - $delay - ($skip + 1) * $TREF")
topen=$(calc "$first_ref - $TREF / 4")
stop=$(calc "$first_ref + ($CYCLES + 0.1) * $TREF")
[ "$(calc "int($source_edge > $HOLD)")" = 1 ] || { echo "error: reference delay $delay too long" >&2; exit 1; }

controller . "$CODE" "$(( ${#clock_edges[@]} + 1 ))"
wrapper tran loop_tran.sp "$(held_params "$VD_LOCK" "$topen")" \
  ".param tshift=$source_edge tstop=$stop" "$(control tran.dat)"
timed_spice tran.sp cpu_tran_s

# Closure must fall after the feedback edge before the first compared edge,
# which the detectors must not see, and before the hold opens.
t_close_tran=$({ "$MEAS" edges tran.dat "v(pfd_rst)" "$LEVEL" fall --from 0 2> /dev/null || true; } | sed -n 1p)
need "$t_close_tran" "closure in the transistor run"
t_d1_before=$("$MEAS" edges tran.dat "v(xcore.xloop.d1)" "$LEVEL" rise --from "$(calc "$first_ref - 1.5 * $TREF")" --to "$(calc "$first_ref - $TREF / 2")" | tail -n 1)
need "$t_d1_before" "feedback edge before closure"
echo "tran_close_ns = $(calc "$t_close_tran * 1e9")"
[ "$(calc "int($t_d1_before < $t_close_tran < $topen)")" = 1 ] ||
  { echo "error: closure at $t_close_tran s outside $t_d1_before to $topen s" >&2; exit 1; }

# divider period over the last held period, for the drift below
mapfile -t fb_edges < <(edges tran.dat "v(xcore.xloop.d1)")
[ "${#fb_edges[@]}" -ge 2 ] || { echo "error: fewer than two held feedback edges" >&2; exit 1; }
period=$(calc "${fb_edges[-1]} - ${fb_edges[-2]}")

"$MEAS" lock tran.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$LEVEL" \
  --from "$topen" --cycles "$CYCLES" > tran_lock.txt
tr_difference=$(figure edge_difference tran_lock.txt)
tr_first=$(figure phase_error_first tran_lock.txt)
tr_last=$(figure phase_error_last tran_lock.txt)
need "$tr_difference" "transistor edge difference"
need "$tr_last" "transistor phase error"

# correction: the error moves toward zero and C1 charges the way it asks
C1="v(xcore.xloop.xlf.zp)-v(xcore.xloop.xlf.zn)"
held_from=$(calc "$topen - $TREF")
end_from=$(calc "$topen + ($CYCLES - 1) * $TREF")
c1_before=$(mean_of tran.dat "$C1" "$held_from" 1)
c1_end=$(mean_of tran.dat "$C1" "$end_from" 1)
c1_step=$(calc "$c1_end - $c1_before")
vd_before=$(mean_of tran.dat "v(vcpo)-v(vcno)" "$held_from" 1)
vd_end=$(mean_of tran.dat "v(vcpo)-v(vcno)" "$end_from" 1)

# Noise of both figures. The oscillator's remaining frequency offset moves
# the error between the first and last quarter means (eight periods apart)
# by 8 x (period - TREF), from the last held period. The lines are free
# from topen, and the change of C1 over the eighth of a period either side
# of it, before any pump pulse, is taken over the ten periods.
drift=$(calc "8 * ($period - $TREF)")
eighth=$(calc "$TREF / 8")
c1_free=$(mean_of tran.dat "$C1" "$topen" 1 "$eighth")
c1_held=$(mean_of tran.dat "$C1" "$(calc "$topen - $eighth")" 1 "$eighth")
c1_drift=$(calc "$CYCLES * 8 * abs($c1_free - $c1_held)")

supply=$("$MEAS" charge tran.dat "i(vdd)" "$TREF" --from "$topen" --cycles "$CYCLES" | sed -n 's/^mean = //p')
need "$supply" "supply charge"
power=$(calc "-$supply / $TREF * $VDD * 1e3")

echo "tran_edge_difference = $tr_difference"
echo "tran_phase_error_first_ps = $(calc "$tr_first * 1e12")"
echo "tran_phase_error_last_ps = $(calc "$tr_last * 1e12")"
echo "tran_hold_drift_ps = $(calc "$drift * 1e12")"
echo "tran_c1_step_mv = $(calc "$c1_step * 1e3")"
echo "tran_c1_noise_mv = $(calc "$c1_drift * 1e3")"
echo "tran_vd_step_mv = $(calc "($vd_end - $vd_before) * 1e3")"
echo "power_mw = $power"

# Thresholds: the first error at least three times the hold's drift and at
# least 10 ps, its fall toward zero larger than three times the drift, and
# the C1 step of the first error's sign and three times its own noise. Both
# pumps act on every compared edge in either mode, so closing in in-phase
# mode leaves the charge a period and these thresholds as they were.
tran_locked=$(calc "int($tr_difference == 0 and abs($tr_last) < $LOCK_LIMIT and abs($tr_first) >= max(3 * abs($drift), 10e-12) and copysign(1, $tr_first) * ($tr_first - $tr_last) > 3 * abs($drift) and $tr_first * $c1_step > 0 and abs($c1_step) > max(3 * $c1_drift, 0.1e-3))")
echo "tran_locked = $tran_locked"

# ----------------------------------------------------------------------------
# Settling run figures
# ----------------------------------------------------------------------------
if ! wait "$background"; then
  cat background.txt >&2
  echo "error: the settling run or the block fits failed" >&2
  exit 1
fi
trap cpu_report EXIT
cat background.txt
cpu_fits=$(sed -n 's/^cpu_fits_s = //p' background.txt)
need "$cpu_fits" "CPU of the block fits"
echo "cpu_params_s = $(calc "$cpu_osc + $cpu_fits")"

tail_figures settle settle/settle.dat "v(xloop.r1)" "v(xloop.d1)" "$stop_settle"
settle_locked=$TAIL_LOCKED

echo "locked = $(calc "int($settle_locked == 1 and $tran_locked == 1)")"

# ----------------------------------------------------------------------------
# Model agreement on the settling run's phase step
# ----------------------------------------------------------------------------
agreement_figures settle settle/settle.dat "v(xloop.r1)" "v(xloop.d1)" "$stop_settle" ""
echo "cpu_total_s = $(cpu_since 0)"
echo "wall_s = $(( $(date +%s) - begin ))"
