#!/bin/bash
# ----------------------------------------------------------------------------
# model.sh      Block fits at the corner, then the loop model
# ----------------------------------------------------------------------------
source bench/lib.sh
source "$ROOT/bench/fit.sh"

params_head

# oscillator, pumps and comparators at both temperature ends
for temp in "${MODEL_TEMPS[@]}"; do
  timed osc_$(temp_tag "$temp") fit_osc "$temp"
  timed pump_$(temp_tag "$temp") fit_pump "$temp"
  timed cmp_$(temp_tag "$temp") fit_cmp "$temp"
done

# corner temperature only
timed pfd fit_pfd
choose_band
timed filter fit_filter
timed noise_vd fit_noise_vd
timed timing fit_timing
timed isf fit_isf
timed tank_noise fit_tank_noise

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
MODEL=$ROOT/build/bin/pll_model
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model); params.txt is written" >&2; exit 1; }
"$MODEL" figures params.txt > model.out || { cat model.out >&2; echo "error: pll_model failed" >&2; exit 1; }
cat model.out
