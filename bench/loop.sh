#!/bin/bash
# ----------------------------------------------------------------------------
# loop.sh      Closed loop: settling run and transistor run
# ----------------------------------------------------------------------------
source bench/lib.sh
source "$ROOT/bench/loop_common.sh"

# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, loop half on transistors
# ----------------------------------------------------------------------------
# Closes in in-phase mode with a phase error, then switches to differential
# mode with the pumps held off for two reference periods around the change.
wrapper settle loop_settle.sp \
  ".param f0=$F0 kvco=$KVCO k2=$K2 phase0=$SETTLE_PHASE" \
  ".param b0v=$B0 b1v=$B1 b2v=$B2 tref=0 tclose=$CLOSE tswitch=$SWITCH" \
  ".param tstop=$STOP_SETTLE"
spice settle.sp

window_cycles=40
from=$(calc "$STOP_SETTLE - ($window_cycles + 2) * $TREF")
"$MEAS" lock settle.dat --ref "v(xloop.r1)" --fb "v(xloop.d1)" --level "$(calc "$VDD / 2")" \
  --from "$from" --cycles "$window_cycles" > settle_lock.txt
edge_difference=$(figure edge_difference settle_lock.txt)
error_first=$(figure phase_error_first settle_lock.txt)
error_last=$(figure phase_error_last settle_lock.txt)
need "$edge_difference" "settling edge difference"
need "$error_last" "settling phase error"
inphase_cycles=20
from_inphase=$(calc "$SWITCH - ($inphase_cycles + 4) * $TREF")
"$MEAS" lock settle.dat --ref "v(xloop.r1)" --fb "v(xloop.d1)" --level "$(calc "$VDD / 2")" \
  --from "$from_inphase" --cycles "$inphase_cycles" > settle_inphase.txt
inphase_difference=$(figure edge_difference settle_inphase.txt)
inphase_error=$(figure phase_error_last settle_inphase.txt)
need "$inphase_difference" "in-phase edge difference"
# average line voltages over the window, from their integral per period
average() {
  local sum
  sum=$("$MEAS" charge settle.dat "$1" "$TREF" --from "$from" --cycles "$window_cycles" |
        sed -n 's/^mean = //p')
  need "$sum" "average of $1"
  calc "$sum / $TREF"
}
VCP0=$(average "v(vcpo)")
VCN0=$(average "v(vcno)")

echo "settle_inphase_edge_difference = $inphase_difference"
echo "settle_inphase_phase_error_ps = $(calc "$inphase_error * 1e12")"
echo "settle_edge_difference = $edge_difference"
echo "settle_phase_error_first_ps = $(calc "$error_first * 1e12")"
echo "settle_phase_error_last_ps = $(calc "$error_last * 1e12")"
echo "settle_vd_v = $(calc "$VCP0 - $VCN0")"
echo "settle_vcm_v = $(calc "($VCP0 + $VCN0) / 2")"

# Lock: no slip in either mode, the phase error inside 5% of a reference
# period at the end of each mode, and still falling in differential mode.
# The pole-zero doublet leaves a slow tail, so the error is not yet zero.
settle_locked=$(calc "int($inphase_difference == 0 and $edge_difference == 0 and abs($inphase_error) < $LOCK_LIMIT and abs($error_last) < $LOCK_LIMIT and abs($error_last) <= abs($error_first))")
echo "settle_locked = $settle_locked"

# ----------------------------------------------------------------------------
# Transistor run: whole deck started in lock, ten reference cycles
# ----------------------------------------------------------------------------
# The first pass runs the clock half from the same start and finds where the
# divider's edges fall. The second moves the reference so that feedback is
# PHASE0 late at the first compared edge, then releases the phase detectors.
START=12e-9
CYCLES=10
wrapper align loop_align.sp \
  ".param b0v=$B0 b1v=$B1 b2v=$B2 vcp0=$VCP0 vcn0=$VCN0 tstop=$START"
spice align.sp
level=$(calc "$VDD / 2")
t_r1=$("$MEAS" edges align.dat "v(r1)" "$level" rise --from "$(calc "$START - 2.2 * $TREF")" | tail -n 1)
t_d1=$("$MEAS" edges align.dat "v(d1)" "$level" rise --from "$(calc "$START - 2.2 * $TREF")" | tail -n 1)
need "$t_r1" "reference edge"
need "$t_d1" "feedback edge"

# reference source delay, so that r1 rises PHASE0 ahead of d1
shift=$(calc "(($t_d1 - $t_r1 - $PHASE0) % $TREF)")
first_ref=$(calc "$t_r1 + $shift + $TREF")
release=$(calc "$first_ref - $TREF / 4")
stop=$(calc "$first_ref + ($CYCLES + 0.5) * $TREF")
wrapper tran loop_tran.sp \
  ".param b0v=$B0 b1v=$B1 b2v=$B2 inph=0 vcp0=$VCP0 vcn0=$VCN0" \
  ".param tref=$shift trel=$release tstop=$stop"
begin=$(date +%s)
spice tran.sp
end=$(date +%s)

"$MEAS" lock tran.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$level" \
  --from "$release" --cycles "$CYCLES" > tran_lock.txt
tr_difference=$(figure edge_difference tran_lock.txt)
tr_first=$(figure phase_error_first tran_lock.txt)
tr_last=$(figure phase_error_last tran_lock.txt)
tr_sign=$(figure correction_sign tran_lock.txt)
need "$tr_difference" "transistor edge difference"
need "$tr_sign" "transistor correction sign"

# VD must move the way the first error asks: up while feedback is late
vd_start=$("$MEAS" charge tran.dat "v(vcpo)-v(vcno)" "$TREF" --from "$release" --cycles 1 | sed -n 's/^mean = //p')
vd_end=$("$MEAS" charge tran.dat "v(vcpo)-v(vcno)" "$TREF" --from "$(calc "$release + ($CYCLES - 1) * $TREF")" --cycles 1 | sed -n 's/^mean = //p')
need "$vd_start" "VD at the start"
need "$vd_end" "VD at the end"
vd_step=$(calc "($vd_end - $vd_start) / $TREF")

supply=$("$MEAS" charge tran.dat "i(vdd)" "$TREF" --from "$release" --cycles "$CYCLES" | sed -n 's/^mean = //p')
need "$supply" "supply charge"
power=$(calc "-$supply / $TREF * $VDD * 1e3")

echo "tran_edge_difference = $tr_difference"
echo "tran_phase_error_first_ps = $(calc "$tr_first * 1e12")"
echo "tran_phase_error_last_ps = $(calc "$tr_last * 1e12")"
echo "tran_correction_sign = $tr_sign"
echo "tran_vd_step_mv = $(calc "$vd_step * 1e3")"
echo "tran_cpu_s = $(( end - begin ))"
echo "power_mw = $power"

tran_locked=$(calc "int($tr_difference == 0 and $tr_first * $vd_step > 0 and abs($tr_last) < $LOCK_LIMIT)")
echo "tran_locked = $tran_locked"
echo "locked = $(calc "int($settle_locked == 1 and $tran_locked == 1)")"
