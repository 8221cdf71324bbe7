#!/bin/bash
# ----------------------------------------------------------------------------
# loop_full.sh      Whole transistor loop settling from preset
# ----------------------------------------------------------------------------
# Not part of sign-off: one corner takes hours. Run by `make loop-full`.
source bench/lib.sh
source "$ROOT/bench/loop_common.sh"
band_and_fit

# The whole run keeps its long schedule, because nothing else bounds its
# length and the pole-zero doublet's tail needs the time to show.
CLOSE=20e-9
SWITCH=320e-9
STOP_SETTLE=620e-9

wrapper full loop_full.sp \
  ".param b0v=$B0 b1v=$B1 b2v=$B2 tclose=$CLOSE tswitch=$SWITCH tstop=$STOP_SETTLE"
begin=$(date +%s)
spice full.sp
end=$(date +%s)

window_cycles=40
inphase_cycles=20
from=$(calc "$STOP_SETTLE - ($window_cycles + 2) * $TREF")
from_inphase=$(calc "$SWITCH - ($inphase_cycles + 4) * $TREF")
"$MEAS" lock full.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$LEVEL" \
  --from "$from" --cycles "$window_cycles" > full_lock.txt
"$MEAS" lock full.dat --ref "v(xcore.xloop.r1)" --fb "v(xcore.xloop.d1)" --level "$LEVEL" \
  --from "$from_inphase" --cycles "$inphase_cycles" > full_inphase.txt
difference=$(figure edge_difference full_lock.txt)
error_first=$(figure phase_error_first full_lock.txt)
error_last=$(figure phase_error_last full_lock.txt)
inphase_difference=$(figure edge_difference full_inphase.txt)
inphase_error=$(figure phase_error_last full_inphase.txt)
need "$difference" "edge difference"
need "$inphase_difference" "in-phase edge difference"

echo "full_inphase_edge_difference = $inphase_difference"
echo "full_inphase_phase_error_ps = $(calc "$inphase_error * 1e12")"
echo "full_edge_difference = $difference"
echo "full_phase_error_first_ps = $(calc "$error_first * 1e12")"
echo "full_phase_error_last_ps = $(calc "$error_last * 1e12")"
echo "full_cpu_s = $(( end - begin ))"
echo "full_locked = $(calc "int($inphase_difference == 0 and $difference == 0 and abs($inphase_error) < $LOCK_LIMIT and abs($error_last) < $LOCK_LIMIT and abs($error_last) <= abs($error_first))")"
