#!/bin/bash
# ----------------------------------------------------------------------------
# loop_full.sh      Whole transistor loop settling under the controller
# ----------------------------------------------------------------------------
# Not part of sign-off: the run takes over an hour. Run by `make loop-full`.
source bench/lib.sh
source "$ROOT/bench/loop_common.sh"

MODEL=$ROOT/build/bin/pll_model
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }
begin=$(date +%s)

# LOOP_FULL_RUN shortens the run after closure for a check of the bench
run_time=${LOOP_FULL_RUN:-$SETTLE_RUN}
stop_full=$(calc "$CLOSE + $run_time")
HELD_TIME=40e-9
HELD_WINDOW=5e-9

# CPU seconds of one command and its children
timed() {   # figure command...
  (
    name=$1
    shift
    "$@" || exit 1
    awk -v tick="$(getconf CLK_TCK)" -v name="$name" \
      '{ printf "%s = %.1f\n", name, ($16 + $17) / tick }' "/proc/$BASHPID/stat"
  )
}

# ----------------------------------------------------------------------------
# Oscillator table, as in the loop bench
# ----------------------------------------------------------------------------
fit_table() {
  source "$ROOT/bench/fit.sh"
  MODEL_TEMPS=("$CORNER_TEMP")
  OSC_JOBS=3
  params_head
  fit_osc "$CORNER_TEMP"
}
timed cpu_osc_s fit_table > fits.txt || { echo "error: oscillator fit for the model failed" >&2; exit 1; }
grep '^cpu_osc_s' fits.txt
table_fit

# ----------------------------------------------------------------------------
# Preset level and the core's own oscillator
# ----------------------------------------------------------------------------
# The whole deck's operating point under the controller's preset gives the
# common level of the held runs. It is read at time 0, because the tank's
# kick moves the lines by about 27 mV within the first step. Three held
# runs of the whole deck then read the core's frequency at the table's VD
# points, each from its own start, in the last HELD_WINDOW of HELD_TIME.
full_deck() {   # name tstop
  wrapper "$1" loop_full.sp ".param b0v=$B0 b1v=$B1 b2v=$B2 tstop=$2" \
    "$(mask_params 0)" ".include $ROOT/bench/decks/ctrl.sp"
}
controller . "$CODE" "$SETTLE_EDGE"
full_deck full 0.1e-9
spice full.sp || exit 1
VCM0=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  NR == 2 && column["v(vcpo)"] && column["v(vcno)"] { print ($column["v(vcpo)"] + $column["v(vcno)"]) / 2; exit }' full.dat)
need "$VCM0" "preset level"
echo "full_vcm_preset_v = $VCM0"

held_run() {   # index vd
  local folder=held$1
  mkdir -p "$folder"
  cp .spiceinit "$folder/"
  controller "$folder" "$CODE" 64
  (
    cd "$folder" || exit 1
    wrapper held loop_tran.sp \
      ".param b0v=$B0 b1v=$B1 b2v=$B2 vcp0=$(calc "$VCM0 + $2 / 2") vcn0=$(calc "$VCM0 - $2 / 2")" \
      ".param npulse=$(calc "int($HELD_TIME / $TREF) + 1") topen=1 tshift=1 nshift=1 tstep=1 tstop=$HELD_TIME" \
      "$(mask_params 0)" ".include $ROOT/bench/decks/ctrl.sp" \
      ".control" "set xtrtol=7" "run" "set wr_singlescale" "set wr_vecnames" \
      "wrdata held.dat v(xcore.xclock.tp) v(xcore.xclock.tn)" ".endc"
    spice held.sp
  )
}
running=()
held_vd=(-"$FIT_STEP" 0 "$FIT_STEP")
for index in 0 1 2; do
  timed "cpu_held${index}_s" held_run "$index" "${held_vd[index]}" > "held$index.txt" &
  running+=($!)
done
wait_runs "held run of the whole deck failed" "${running[@]}"
cat held0.txt held1.txt held2.txt

held_f=()
for index in 0 1 2; do
  f=$("$MEAS" freq "held$index/held.dat" "v(xcore.xclock.tp)-v(xcore.xclock.tn)" 0 \
    --from "$(calc "$HELD_TIME - $HELD_WINDOW")" --to "$HELD_TIME")
  need "$f" "core frequency at VD = ${held_vd[index]}"
  held_f+=("$f")
done
full_f0=${held_f[1]}
full_kvco=$(calc "(${held_f[2]} - ${held_f[0]}) / (2 * $FIT_STEP)")
full_k2=$(calc "(${held_f[2]} + ${held_f[0]} - 2 * ${held_f[1]}) / (2 * $FIT_STEP ** 2)")
echo "full_f0_ghz = $(calc "$full_f0 / 1e9")"
echo "full_kvco_mhz_per_v = $(calc "$full_kvco / 1e6")"
echo "full_k2_mhz_per_v2 = $(calc "$full_k2 / 1e6")"
echo "full_f0_offset_mhz = $(calc "($full_f0 - $F0) / 1e6")"
echo "full_kvco_offset_pct = $(calc "100 * ($full_kvco - $KVCO) / $KVCO")"

# ----------------------------------------------------------------------------
# Whole run, with the other block fits beside it
# ----------------------------------------------------------------------------
# The controller is resumed in SETTLE as in the loop bench's settling run,
# holds the divider in reset for one clk period and closes the loop in
# in-phase mode on clk100 edge SETTLE_EDGE as it releases it. The transistor
# divider makes its own closure error.
full_deck full "$stop_full"
other_fits > fits_other.txt 2>&1 &
fits=$!
timed cpu_full_s spice full.sp || exit 1
wait "$fits" || { cat fits_other.txt >&2; echo "error: block fits for the model failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Figures of the whole run and the model from its closure state
# ----------------------------------------------------------------------------
tail_figures full full.dat "v(xcore.xloop.r1)" "v(xcore.xloop.d1)" "$stop_full"

# VD over the period before closure, which starts the model, then the mean
# VD and error over 40 ns windows from closure
echo "full_vd_close_mv = $(calc "$(mean_of full.dat "v(vcpo)-v(vcno)" "$(calc "$t_close - $TREF")" 1) * 1e3")"
window=40e-9
start=$t_close
while [ "$(calc "int($start + $window <= $stop_full - $TREF)")" = 1 ]; do
  label=$(calc "int(round(($start - $t_close) * 1e9))")
  vd=$(mean_of full.dat "v(vcpo)-v(vcno)" "$start" 1 "$window")
  error=$(awk -v a="$start" -v b="$(calc "$start + $window")" \
    'NF == 2 && $1 ~ /^[0-9]/ && $1 >= a && $1 < b { s += $2; n++ } END { if (n) print s / n }' full_all.txt)
  need "$error" "mean error from $start"
  echo "full_vd_${label}ns_mv = $(calc "$vd * 1e3")"
  echo "full_error_${label}ns_ps = $(calc "$error * 1e12")"
  start=$(calc "$start + $window")
done

# last, because pll_model agree fails on a step that the error never falls from
agreement_figures full full.dat "v(xcore.xloop.r1)" "v(xcore.xloop.d1)" "$stop_full" full_
echo "wall_s = $(( $(date +%s) - begin ))"
