#!/bin/bash
# ----------------------------------------------------------------------------
# loop.sh      Closed loop: settling run and transistor run
# ----------------------------------------------------------------------------
source bench/lib.sh
source "$ROOT/bench/loop_common.sh"

cpu_ticks() { awk '{ print $16 + $17 }' /proc/$$/stat; }
cpu_since() { calc "($(cpu_ticks) - $1) / $(getconf CLK_TCK)"; }
mean_of() {   # file signal from cycles
  local sum
  sum=$("$MEAS" charge "$1" "$2" "$TREF" --from "$3" --cycles "$4" | sed -n 's/^mean = //p')
  need "$sum" "mean of $2 from $3"
  calc "$sum / $TREF"
}
echo "cpu_fit_s = $(cpu_since 0)"

# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, loop half on transistors
# ----------------------------------------------------------------------------
# Closes in in-phase mode with a phase error, then switches to differential
# mode with the pumps held off for two reference periods around the change.
start=$(cpu_ticks)
wrapper settle loop_settle.sp \
  ".param f0=$F0 kvco=$KVCO k2=$K2 phase0=$SETTLE_PHASE" \
  ".param b0v=$B0 b1v=$B1 b2v=$B2 tref=0 tclose=$CLOSE tswitch=$SWITCH" \
  ".param tstop=$STOP_SETTLE"
spice settle.sp
echo "cpu_settle_s = $(cpu_since "$start")"

# in-phase: the step response over the last 20 periods before the switch
inphase_cycles=20
from_inphase=$(calc "$SWITCH - ($inphase_cycles + 4) * $TREF")
"$MEAS" lock settle.dat --ref "v(xloop.r1)" --fb "v(xloop.d1)" --level "$LEVEL" \
  --from "$from_inphase" --cycles "$inphase_cycles" > settle_inphase.txt
inphase_difference=$(figure edge_difference settle_inphase.txt)
inphase_first=$(figure phase_error_first settle_inphase.txt)
inphase_error=$(figure phase_error_last settle_inphase.txt)
need "$inphase_difference" "in-phase edge difference"
need "$inphase_error" "in-phase phase error"

# differential: the periods after the pump hold-off
window_cycles=8
from=$(calc "$STOP_SETTLE - ($window_cycles + 1.5) * $TREF")
"$MEAS" lock settle.dat --ref "v(xloop.r1)" --fb "v(xloop.d1)" --level "$LEVEL" \
  --from "$from" --cycles "$window_cycles" > settle_lock.txt
edge_difference=$(figure edge_difference settle_lock.txt)
error_first=$(figure phase_error_first settle_lock.txt)
error_last=$(figure phase_error_last settle_lock.txt)
need "$edge_difference" "settling edge difference"
need "$error_last" "settling phase error"
error_worst=$(awk 'NF == 2 && $1 ~ /^[0-9.e+-]+$/ { e = $2 < 0 ? -$2 : $2; if (e > w) w = e } END { print w + 0 }' settle_lock.txt)

vcp_end=$(mean_of settle.dat "v(vcpo)" "$from" "$window_cycles")
vcn_end=$(mean_of settle.dat "v(vcno)" "$from" "$window_cycles")

echo "settle_inphase_edge_difference = $inphase_difference"
echo "settle_inphase_phase_error_first_ps = $(calc "$inphase_first * 1e12")"
echo "settle_inphase_phase_error_ps = $(calc "$inphase_error * 1e12")"
echo "settle_edge_difference = $edge_difference"
echo "settle_phase_error_first_ps = $(calc "$error_first * 1e12")"
echo "settle_phase_error_last_ps = $(calc "$error_last * 1e12")"
echo "settle_phase_error_worst_ps = $(calc "$error_worst * 1e12")"
echo "settle_vd_v = $(calc "$vcp_end - $vcn_end")"
echo "settle_vcm_v = $(calc "($vcp_end + $vcn_end) / 2")"

# Lock: no slip in either mode, the step response still falling at the end
# of in-phase mode and inside 5% of a reference period there, and every
# differential edge inside the same limit. The pole-zero doublet leaves a
# slow tail, so the error is not yet zero.
settle_locked=$(calc "int($inphase_difference == 0 and $edge_difference == 0 and abs($inphase_error) < abs($inphase_first) and abs($inphase_error) < $LOCK_LIMIT and $error_worst < $LOCK_LIMIT)")
echo "settle_locked = $settle_locked"

# ----------------------------------------------------------------------------
# Transistor run: whole deck held, then released in lock for ten periods
# ----------------------------------------------------------------------------
# Two passes of the whole deck from rest, with the tank kicked by 0.1 V, the
# static divider leaving reset at 0.3 ns and the shared phase detector reset
# asserted. Bench switches hold the line pins until one period before HOLD.
# The probe measures the oscillator and the divider's phase at HOLD. The
# last pass holds the corrected VD, moves the reference edges after HOLD so
# that feedback is PHASE0 late at the first compared edge, and releases the
# phase detectors a quarter period before it.

# The settling run's VD still carries the doublet's tail, so the probe holds
# the VD where the fitted oscillator gives 6.4 GHz. The common mode is that of
# the settling run's end, or the preset's if that run did not lock. VD is
# then moved by the fitted slope, because the fit's own load differs from
# the core's.
vd_linear=$(calc "(6.4e9 - $F0) / $KVCO")
VD_FIT=$(calc "(6.4e9 - $F0 - $K2 * $vd_linear ** 2) / $KVCO")
preset_from=$(calc "$CLOSE - $TREF")
vcm_preset=$(calc "($(mean_of settle.dat "v(vcpo)" "$preset_from" 1) + $(mean_of settle.dat "v(vcno)" "$preset_from" 1)) / 2")
VCM0=$(calc "($vcp_end + $vcn_end) / 2 if $settle_locked == 1 else $vcm_preset")

CYCLES=10
NPULSE=$(calc "int($HOLD / $TREF) + 1")
TOPEN=$(calc "$HOLD - $TREF")
VECTORS="v(xcore.xloop.r1) v(xcore.xloop.d1) v(vcpo) v(vcno) v(xcore.xloop.xlf.zp) v(xcore.xloop.xlf.zn) i(vdd)"
edges() { "$MEAS" edges "$1" "$2" "$LEVEL" rise --from "$(calc "$HOLD - 2.5 * $TREF")" --to "$HOLD"; }
held_params() {   # vd
  echo ".param b0v=$B0 b1v=$B1 b2v=$B2 vcp0=$(calc "$VCM0 + $1 / 2") vcn0=$(calc "$VCM0 - $1 / 2")"
  echo ".param npulse=$NPULSE topen=$TOPEN"
}

start=$(cpu_ticks)
wrapper probe loop_tran.sp "$(held_params "$VD_FIT")" \
  ".param tshift=1 trel=1 tstop=$HOLD" \
  ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata probe.dat $VECTORS" ".endc"
spice probe.sp
echo "cpu_probe_s = $(cpu_since "$start")"

mapfile -t probe_edges < <(edges probe.dat "v(xcore.xloop.d1)")
t_r1=$(edges probe.dat "v(xcore.xloop.r1)" | tail -n 1)
[ "${#probe_edges[@]}" -ge 2 ] || { echo "error: fewer than two feedback edges in the probe" >&2; exit 1; }
need "$t_r1" "reference edge"
f_probe=$(calc "32 / (${probe_edges[-1]} - ${probe_edges[-2]})")
VD_LOCK=$(calc "$VD_FIT + (6.4e9 - $f_probe) / ($KVCO + 2 * $K2 * $VD_FIT)")
echo "tran_probe_ghz = $(calc "$f_probe / 1e9")"
echo "tran_vcm_hold_v = $VCM0"
echo "tran_vd_fit_v = $VD_FIT"
echo "tran_vd_hold_v = $VD_LOCK"

# At the corrected VD the divider runs at 6.4 GHz / 32 from the start, so its
# last edge before HOLD comes earlier in proportion. The first compared
# reference edge comes PHASE0 before a later predicted edge, at least half a
# period after HOLD.
t_d1=$(calc "${probe_edges[-1]} * $f_probe / 6.4e9")
delay=$(calc "$t_r1 % $TREF")
count=$(calc "max(1, ceil(($HOLD + 0.1e-9 + $TREF / 2 + $PHASE0 - $t_d1) / $TREF))")
first_ref=$(calc "$t_d1 + $count * $TREF - $PHASE0")
release=$(calc "$first_ref - $TREF / 4")
source_edge=$(calc "$first_ref - $delay")
stop=$(calc "$first_ref + ($CYCLES + 0.1) * $TREF")
[ "$(calc "int($source_edge > $HOLD)")" = 1 ] || { echo "error: reference delay $delay too long" >&2; exit 1; }

start=$(cpu_ticks)
wrapper tran loop_tran.sp "$(held_params "$VD_LOCK")" \
  ".param tshift=$source_edge trel=$release tstop=$stop" \
  ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata tran.dat $VECTORS" ".endc"
spice tran.sp
echo "cpu_tran_s = $(cpu_since "$start")"

# divider period over the last held period, for the drift below
mapfile -t fb_edges < <(edges tran.dat "v(xcore.xloop.d1)")
[ "${#fb_edges[@]}" -ge 2 ] || { echo "error: fewer than two held feedback edges" >&2; exit 1; }
period=$(calc "${fb_edges[-1]} - ${fb_edges[-2]}")

"$MEAS" lock tran.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$LEVEL" \
  --from "$release" --cycles "$CYCLES" > tran_lock.txt
tr_difference=$(figure edge_difference tran_lock.txt)
tr_first=$(figure phase_error_first tran_lock.txt)
tr_last=$(figure phase_error_last tran_lock.txt)
need "$tr_difference" "transistor edge difference"
need "$tr_last" "transistor phase error"

# correction: the error moves toward zero and C1 charges the way it asks
c1_before=$(mean_of tran.dat "v(xcore.xloop.xlf.zp)-v(xcore.xloop.xlf.zn)" "$TOPEN" 1)
c1_end=$(mean_of tran.dat "v(xcore.xloop.xlf.zp)-v(xcore.xloop.xlf.zn)" "$(calc "$release + ($CYCLES - 1) * $TREF")" 1)
c1_step=$(calc "$c1_end - $c1_before")
vd_before=$(mean_of tran.dat "v(vcpo)-v(vcno)" "$TOPEN" 1)
vd_end=$(mean_of tran.dat "v(vcpo)-v(vcno)" "$(calc "$release + ($CYCLES - 1) * $TREF")" 1)

# Noise of both figures, from the last held period. The
# oscillator's remaining frequency offset moves the error between the first
# and last quarter means (eight periods apart) by 8 x (period - TREF), and C1
# drifts by its last-period change over each of the ten periods.
drift=$(calc "8 * ($period - $TREF)")
c1_drift=$(calc "$CYCLES * abs($c1_before - $(mean_of tran.dat "v(xcore.xloop.xlf.zp)-v(xcore.xloop.xlf.zn)" "$(calc "$TOPEN - $TREF")" 1))")

supply=$("$MEAS" charge tran.dat "i(vdd)" "$TREF" --from "$release" --cycles "$CYCLES" | sed -n 's/^mean = //p')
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
# the C1 step of the first error's sign and three times its own noise.
tran_locked=$(calc "int($tr_difference == 0 and abs($tr_last) < $LOCK_LIMIT and abs($tr_first) >= max(3 * abs($drift), 10e-12) and copysign(1, $tr_first) * ($tr_first - $tr_last) > 3 * abs($drift) and $tr_first * $c1_step > 0 and abs($c1_step) > max(3 * $c1_drift, 0.1e-3))")
echo "tran_locked = $tran_locked"
echo "locked = $(calc "int($settle_locked == 1 and $tran_locked == 1)")"

# ----------------------------------------------------------------------------
# Model agreement on the settling run's phase step
# ----------------------------------------------------------------------------
# The block fits of the model bench write params.txt at this corner. They
# run in a subshell because fit.sh has its own helpers of the same names.
MODEL=$ROOT/build/bin/pll_model
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }
[ -f "$ROOT/bench/fit.sh" ] || { echo "error: bench/fit.sh is missing" >&2; exit 1; }

start=$(cpu_ticks)
(
  source "$ROOT/bench/fit.sh"
  params_head
  for temp in "${MODEL_TEMPS[@]}"; do
    fit_osc "$temp"
    fit_pump "$temp"
    fit_cmp "$temp"
  done
  fit_pfd
  choose_band
  fit_filter
  fit_noise_vd
  fit_timing
  fit_isf
  fit_tank_noise
) > fits.txt || { echo "error: block fits for the model failed" >&2; exit 1; }
echo "cpu_params_s = $(cpu_since "$start")"

# phase error at every reference edge of in-phase mode, with VD there
step_cycles=$(calc "int(($SWITCH - $CLOSE) / $TREF) - 2")
"$MEAS" lock settle.dat --ref "v(xloop.r1)" --fb "v(xloop.d1)" --level "$LEVEL" \
  --from "$CLOSE" --cycles "$step_cycles" > settle_step.txt
awk 'NR == FNR { if (NF == 2 && $1 ~ /^[0-9]/) { t[++n] = $1; e[n] = $2 } next }
     FNR == 1 { next }
     { while (k < n && t[k + 1] <= $1) { k++; vd = $4 - $5
         if (FNR > 2) vd = pvd + (vd - pvd) * (t[k] - pt) / ($1 - pt)
         printf "%.10g %.10g %.10g\n", t[k], e[k], vd }
       pt = $1; pvd = $4 - $5 }' settle_step.txt settle.dat > settle_step.dat
[ "$(wc -l < settle_step.dat)" -eq "$step_cycles" ] || { echo "error: settling records incomplete" >&2; exit 1; }
step=$(head -n 1 settle_step.dat | awk '{ print $2 }')
vd0=$(mean_of settle.dat "v(vcpo)-v(vcno)" "$(calc "$CLOSE - $TREF")" 1)

"$MODEL" step params.txt --code "$CODE" --vd0 "$vd0" --phase0 "$step" --close "$CLOSE" \
  --switch "$SWITCH" --stop "$STOP_SETTLE" --out model_step.dat > model_step.txt ||
  { cat model_step.txt >&2; echo "error: pll_model step failed" >&2; exit 1; }
"$MODEL" agree model_step.dat settle_step.dat --step "$step" > agree.txt ||
  { cat agree.txt >&2; echo "error: pll_model agree failed" >&2; exit 1; }
agreement=$(figure agreement_pct agree.txt)
need "$agreement" "model agreement"
echo "agreement_step_ps = $(calc "$step * 1e12")"
echo "agreement_rms_pct = $(figure agreement_rms_pct agree.txt)"
echo "agreement_fall_pct = $(figure agreement_fall_pct agree.txt)"
echo "agreement_pct = $agreement"
echo "cpu_total_s = $(cpu_since 0)"
