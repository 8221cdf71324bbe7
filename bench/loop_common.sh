# ----------------------------------------------------------------------------
# loop_common.sh      Settings and helpers of the closed-loop runs
# ----------------------------------------------------------------------------
# Sourced by loop.sh and loop_full.sh after bench/lib.sh.

VDD=$SIGNOFF_VDD
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LEVEL=$(python3 -c "print($VDD / 2)")

# timing, s
TREF=5e-9
SEGMENT=4e-9
SETTLE=1.5e-9
HOLD=38.75e-9

# Controller in the settling run: resumed in SETTLE so that it closes on
# rising clk100 edge SETTLE_EDGE, expected at CLOSE, and declares lock 32
# clk periods later at the shortest window (LOCKWIN = 1). clk100 rises just
# after the reference edges at multiples of 10 ns. Three edges before
# closure fill the feedback count's synchroniser, so the lock detector sees
# a true count from the start.
SETTLE_EDGE=4
CLOSE=30.5e-9
SETTLE_RUN=600e-9
DIFF_CYCLES=8
TAIL_CYCLES=20

# loop figures
FIT_VD=0.2
PHASE0=150e-12
LOCK_LIMIT=250e-12

# A tail is settled when its error spreads by at most SETTLED_SPREAD and C1
# moves by at most SETTLED_C1. At the highest Kvco, 440 MHz/V, 0.2 mV on C1
# moves the error by about 1.4 ps over the tail's 100 ns.
SETTLED_SPREAD=2e-12
SETTLED_C1=0.2e-3

calc() { python3 -c "from math import *; print($1)"; }
figure() { sed -n "s/^$1 = //p" "$2"; }
need() { [ -n "$1" ] || { echo "error: $2 was not measured" >&2; exit 1; }; }

# wrapper NAME BODY LINES...: deck with the corner, the cells and the top level
wrapper() {
  local name=$1 body=$2; shift 2
  {
    echo "* $name"
    header
    echo ".include $STDCELL"
    echo ".include $ROOT/spice/pll_core.sp"
    echo ".include $ROOT/bench/models/vco_div_behav.sp"
    printf '%s\n' "$@"
    echo ".include $ROOT/bench/decks/$body"
    echo ".end"
  } > "$name.sp"
}

# vd_mask RESIDUAL: the preset code k that the controller gives for a
# residual count at the reset gain of 21, as four bits. The decks' operating
# point holds it (bench/decks/ctrl.sp), and the lines' VD before closure
# shows whether the controller drove the same code.
vd_mask() {
  python3 -c "r = $1; m = (abs(r) * 21 + 32) // 64; k = -m if r > 0 else m; print(max(-7, min(7, k)) & 15)"
}

# mask_params MASK: the deck's operating-point levels of the code bits
mask_params() {
  echo ".param vdm0=$(( $1 & 1 )) vdm1=$(( $1 >> 1 & 1 )) vdm2=$(( $1 >> 2 & 1 )) vdm3=$(( $1 >> 3 & 1 ))"
}

# controller FOLDER CODE EDGE [LOCKED [RESIDUAL]]: resumed controller build
# for one run folder, closing on clk100 edge EDGE, in lock when LOCKED is 1,
# with the band search's residual count RESIDUAL
controller() {
  local folder=$1 code=$2 edge=$3 locked=${4:-0} residual=${5:-0}
  iverilog -g2012 -Wall -Wno-timescale -s ctrl_resume \
    -P ctrl_resume.BAND="$code" -P ctrl_resume.CLOSE_EDGE="$edge" -P ctrl_resume.LOCKED="$locked" \
    -P ctrl_resume.RESIDUAL="$residual" -P ctrl_resume.VD_MASK="$(vd_mask "$residual")" \
    -o "$folder/ctrl_cosim.vvp" "$ROOT/bench/cosim/ctrl_resume.sv" "$ROOT"/rtl/*.sv \
    > "$folder/ctrl_resume.build.log" 2>&1 ||
    { tail -n 20 "$folder/ctrl_resume.build.log" >&2; echo "error: the controller does not compile" >&2; exit 1; }
}

# bits CODE: held band bit voltages
bits() {
  local code=$1
  echo "$(( code & 1 )) $(( (code >> 1) & 1 )) $(( (code >> 2) & 1 ))" |
    awk -v v="$VDD" '{ printf "%g %g %g", $1 * v, $2 * v, $3 * v }'
}

mean_of() {   # file signal from cycles [width]
  local sum width=${5:-$TREF}
  sum=$("$MEAS" charge "$1" "$2" "$width" --from "$3" --cycles "$4" | sed -n 's/^mean = //p')
  need "$sum" "mean of $2 from $3"
  calc "$sum / $width"
}

# controller event, nothing when missing
event() {   # file signal rise|fall from
  { "$MEAS" edges "$1" "$2" "$LEVEL" "$3" --from "$4" 2> /dev/null || true; } | sed -n 1p
}

# ----------------------------------------------------------------------------
# Band and oscillator from the oscillator table
# ----------------------------------------------------------------------------
# table_fit: the code nearest 6.4 GHz at VD = 0 in params.txt, and f0, Kvco
# and curvature there from the points either side
table_fit() {
  tag=t$(printf '%g' "$SIGNOFF_TEMP")
  awk -v tag="_$tag" '
    $1 == "vco_vd" { step = $6 - $5 }
    $1 ~ "^vco_f_c[0-7]" tag "$" && NF == 7 {
      code = substr($1, 8, 1); printf "band %d %s %s %s\n", code, $4, $5, $6 }
    END { printf "step %s\n", step }' params.txt > band.txt
  [ "$(grep -c '^band' band.txt)" -eq 8 ] || { echo "error: oscillator table incomplete" >&2; exit 1; }
  FIT_STEP=$(awk '$1 == "step" { print $2 }' band.txt)
  need "$FIT_STEP" "oscillator table step"
  best_error=1e99
  for code in 0 1 2 3 4 5 6 7; do
    read -r f_low f_mid f_high <<< "$(awk -v c="$code" '$1 == "band" && $2 == c { print $3, $4, $5 }' band.txt)"
    need "$f_mid" "band $code"
    echo "band_c${code}_ghz = $(calc "$f_mid / 1e9")"
    if [ "$(calc "int(abs($f_mid - 6.4e9) < $best_error)")" = 1 ]; then
      best_error=$(calc "abs($f_mid - 6.4e9)")
      CODE=$code
      F0=$f_mid
      KVCO=$(calc "($f_high - $f_low) / (2 * $FIT_STEP)")
      K2=$(calc "($f_high + $f_low - 2 * $f_mid) / (2 * $FIT_STEP ** 2)")
    fi
  done
  read -r B0 B1 B2 <<< "$(bits "$CODE")"
  echo "code = $CODE"
  echo "fit_f0_ghz = $(calc "$F0 / 1e9")"
  echo "fit_kvco_mhz_per_v = $(calc "$KVCO / 1e6")"
  echo "fit_k2_mhz_per_v2 = $(calc "$K2 / 1e6")"
}

# other_fits: the block fits after the oscillator table (pumps, comparators,
# phase detectors, band choice and filter), as params.txt lines. fit.sh runs
# in a subshell because it has helpers of the same names.
other_fits() {
  (
    source "$ROOT/bench/fit.sh"
    MODEL_TEMPS=("$CORNER_TEMP")
    fit_pump "$CORNER_TEMP"
    fit_cmp "$CORNER_TEMP"
    fit_pfd
    while read -r _ code _ f_mid _; do OSC_CENTER[$code]=$f_mid; done < <(grep '^band' band.txt)
    choose_band
    fit_filter
  )
}

# ----------------------------------------------------------------------------
# Settling figures and lock
# ----------------------------------------------------------------------------
# tail_figures PREFIX DATA REF FB STOP: controller events, closure error,
# hump, mode-change error and tail of a run closed by the controller, with
# figures named PREFIX_*. Sets t_close, switch_at and TAIL_LOCKED.
tail_figures() {
  local prefix=$1 data=$2 ref=$3 fb=$4 stop=$5 bit name value
  t_close=$(event "$data" "v(pfd_rst)" fall 0)
  need "$t_close" "closure (pfd_rst release)"
  t_lock=$(event "$data" "v(ctrl_lock)" rise "$t_close")
  t_off=$(event "$data" "v(cp_en)" fall "$t_close")
  t_switch=$(event "$data" "v(inphase)" fall "$t_close")
  t_on=""
  lock_drop=""
  if [ -n "$t_switch" ]; then t_on=$(event "$data" "v(cp_en)" rise "$t_switch"); fi
  if [ -n "$t_lock" ]; then lock_drop=$(event "$data" "v(ctrl_lock)" fall "$t_lock"); fi

  events_seen=1
  echo "${prefix}_close_ns = $(calc "$t_close * 1e9")"
  for name in lock off switch on; do
    value=t_$name
    if [ -n "${!value}" ]; then
      echo "${prefix}_${name}_ns = $(calc "${!value} * 1e9")"
    else
      echo "warning: no $name event in the $prefix run" >&2
      events_seen=0
    fi
  done
  if [ -n "$lock_drop" ]; then
    echo "${prefix}_lock_drop_ns = $(calc "$lock_drop * 1e9")"
    events_seen=0
  fi
  echo "${prefix}_events_seen = $events_seen"

  # band driven by the controller at the end
  band_driven=0
  for bit in 0 1 2; do
    level=$(mean_of "$data" "v(b$bit)" "$(calc "$stop - 2 * $TREF")" 1)
    band_driven=$(( band_driven + $(calc "int($level > $VDD / 2)") * (1 << bit) ))
  done
  echo "${prefix}_band = $band_driven"

  # every compared edge from closure to the end of the run
  switch_at=${t_switch:-$stop}
  all_cycles=$(calc "int(($stop - $t_close) / $TREF) - 2")
  "$MEAS" lock "$data" --ref "$ref" --fb "$fb" --level "$LEVEL" \
    --from "$t_close" --cycles "$all_cycles" > ${prefix}_all.txt
  all_difference=$(figure edge_difference ${prefix}_all.txt)
  need "$all_difference" "settling edge difference"

  # error at the mode change, and the worst after the pumps return
  read -r switch_error diff_worst <<< "$(awk -v change="$switch_at" -v on="${t_on:-$stop}" '
    NF == 2 && $1 ~ /^[0-9]/ {
      if ($1 < change) before = $2
      if ($1 > on) { e = $2 < 0 ? -$2 : $2; if (e > worst) worst = e }
    }
    END { if (before != "") print before, worst + 0 }' ${prefix}_all.txt)"
  need "$diff_worst" "mode-change error"

  # The lock rule over every compared edge from closure: no slip, the hump
  # inside the bound, and a tail inside it that falls or is settled. C1's
  # change is taken between the periods before the tail's first and last
  # edges.
  read -r tail_start tail_end <<< "$(awk 'NF == 2 && $1 ~ /^[0-9]/ { t[++n] = $1 }
    END { if (n > '"$TAIL_CYCLES"') print t[n - '"$TAIL_CYCLES"' + 1], t[n] }' ${prefix}_all.txt)"
  need "$tail_end" "tail of the $prefix run"
  stem=${ref%"r1)"}
  c1="${stem}xlf.zp)-${stem}xlf.zn)"
  c1_first=$(mean_of "$data" "$c1" "$(calc "$tail_start - $TREF")" 1)
  c1_last=$(mean_of "$data" "$c1" "$(calc "$tail_end - $TREF")" 1)
  "$MEAS" judge ${prefix}_all.txt --bound "$LOCK_LIMIT" --tail "$TAIL_CYCLES" --period "$TREF" \
    --spread "$SETTLED_SPREAD" --c1-change "$(calc "$c1_last - $c1_first")" --c1-bound "$SETTLED_C1" \
    > ${prefix}_judge.txt || { echo "error: meas judge failed on the $prefix run" >&2; exit 1; }
  judged=$(figure locked ${prefix}_judge.txt)
  need "$judged" "lock rule of the $prefix run"
  from=$(calc "$tail_start - $TREF / 2")

  half=$(( TAIL_CYCLES / 2 ))
  vcp_end=$(mean_of "$data" "v(vcpo)" "$from" "$TAIL_CYCLES")
  vcn_end=$(mean_of "$data" "v(vcno)" "$from" "$TAIL_CYCLES")
  vd_early=$(mean_of "$data" "v(vcpo)-v(vcno)" "$from" "$half")
  vd_late=$(mean_of "$data" "v(vcpo)-v(vcno)" "$(calc "$from + $half * $TREF")" "$half")

  echo "${prefix}_edge_difference = $all_difference"
  sed -n -e 's/^first_error_ps = /'"$prefix"'_closure_error_ps = /p' \
    -e 's/^\(peak_error_ps\|peak_time_ns\|tail_[a-z_]*\) = /'"$prefix"'_\1 = /p' ${prefix}_judge.txt
  echo "${prefix}_switch_error_ps = $(calc "$switch_error * 1e12")"
  echo "${prefix}_phase_error_worst_ps = $(calc "$diff_worst * 1e12")"
  echo "${prefix}_c1_change_mv = $(calc "($c1_last - $c1_first) * 1e3")"
  echo "${prefix}_vd_v = $(calc "$vcp_end - $vcn_end")"
  echo "${prefix}_vd_move_mv = $(calc "($vd_late - $vd_early) * 1e3")"
  echo "${prefix}_vcm_v = $(calc "($vcp_end + $vcn_end) / 2")"
  echo "${prefix}_cm_error_mv = $(calc "(($vcp_end + $vcn_end) / 2 - $VCM0) * 1e3")"
  echo "${prefix}_cm_read_ns = $(calc "($from - $t_close) * 1e9")"

  # Lock: the controller closed, declared lock and kept it, and changed mode
  # between pump hold-off and release, on the chosen band, every
  # differential edge inside the bound, and the lock rule met.
  order=0
  if [ "$events_seen" = 1 ]; then
    order=$(calc "int($t_close < $t_lock and $t_off < $t_switch < $t_on < $from)")
  fi
  TAIL_LOCKED=$(calc "int($order == 1 and $band_driven == $CODE and $judged == 1 and $diff_worst < $LOCK_LIMIT)")
  echo "${prefix}_locked = $TAIL_LOCKED"
}

# records_with_vd LOCK DATA [FROM [OFFSET]]: the records of a meas lock output
# from FROM on, less OFFSET, each with VD interpolated from the run's data
# (vcpo and vcno in its third and fourth columns), as pll_model agree reads
# them
records_with_vd() {
  awk -v from="${3:-0}" -v e0="${4:-0}" '
    NR == FNR { if (NF == 2 && $1 ~ /^[0-9]/ && $1 >= from) { t[++n] = $1; e[n] = $2 - e0 } next }
    FNR == 1 { next }
    { while (k < n && t[k + 1] <= $1) { k++; vd = $4 - $5
        if (FNR > 2) vd = pvd + (vd - pvd) * (t[k] - pt) / ($1 - pt)
        printf "%.10g %.10g %.10g\n", t[k], e[k], vd }
      pt = $1; pvd = $4 - $5 }' "$1" "$2"
}

# ----------------------------------------------------------------------------
# Model agreement on a run's phase step
# ----------------------------------------------------------------------------
# agreement_figures RUN DATA REF FB STOP PREFIX: pll_model step from the
# run's closure state, compared by pll_model agree over in-phase mode.
# Needs params.txt, CODE, MODEL, t_close and switch_at.
agreement_figures() {
  local run=$1 data=$2 ref=$3 fb=$4 stop=$5 prefix=$6
  # phase error at every reference edge of in-phase mode, with VD there
  step_cycles=$(calc "int(($switch_at - $t_close) / $TREF) - 2")
  "$MEAS" lock "$data" --ref "$ref" --fb "$fb" --level "$LEVEL" \
    --from "$t_close" --cycles "$step_cycles" > ${run}_step.txt
  records_with_vd ${run}_step.txt "$data" > ${run}_step.dat
  [ "$(wc -l < ${run}_step.dat)" -eq "$step_cycles" ] || { echo "error: $run records incomplete" >&2; exit 1; }
  step=$(head -n 1 ${run}_step.dat | awk '{ print $2 }')
  vd0=$(mean_of "$data" "v(vcpo)-v(vcno)" "$(calc "$t_close - $TREF")" 1)

  "$MODEL" step params.txt --code "$CODE" --vd0 "$vd0" --phase0 "$step" --close "$t_close" \
    --switch "$switch_at" --stop "$stop" --out ${run}_model.dat > ${run}_model.txt ||
    { cat ${run}_model.txt >&2; echo "error: pll_model step failed" >&2; exit 1; }
  "$MODEL" agree ${run}_model.dat ${run}_step.dat --step "$step" > ${run}_agree.txt ||
    { cat ${run}_agree.txt >&2; echo "error: pll_model agree failed" >&2; exit 1; }
  agreement=$(figure agreement_pct ${run}_agree.txt)
  need "$agreement" "model agreement"
  echo "${prefix}agreement_step_ps = $(calc "$step * 1e12")"
  echo "${prefix}agreement_rms_pct = $(figure agreement_rms_pct ${run}_agree.txt)"
  echo "${prefix}agreement_fall_pct = $(figure agreement_fall_pct ${run}_agree.txt)"
  echo "${prefix}agreement_pct = $agreement"
}
