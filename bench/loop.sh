#!/bin/bash
# ----------------------------------------------------------------------------
# loop.sh      Closed loop: settling run and transistor run
# ----------------------------------------------------------------------------
source bench/lib.sh

VDD=$SIGNOFF_VDD
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TREF=5e-9
SEGMENT=4e-9
SETTLE=1.5e-9
FIT_VD=0.2
PHASE0=50e-12
SETTLE_PHASE=0.2
SWITCH=320e-9
STOP_SETTLE=620e-9
CLOSE=20e-9
LOCK_LIMIT=250e-12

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

# bits CODE: held band bit voltages
bits() {
  local code=$1
  echo "$(( code & 1 )) $(( (code >> 1) & 1 )) $(( (code >> 2) & 1 ))" |
    awk -v v="$VDD" '{ printf "%g %g %g", $1 * v, $2 * v, $3 * v }'
}

# ----------------------------------------------------------------------------
# Band choice: eight codes at VD = 0
# ----------------------------------------------------------------------------
# Stands in for the logic's band search, which holds both lines at VDD/2 and
# keeps the code nearest 6.4 GHz.
pwl_b=("" "" "")
for bit in 0 1 2; do
  list="0 0"
  for code in 0 1 2 3 4 5 6 7; do
    level=$(( (code >> bit) & 1 ))
    start=$(calc "$code * $SEGMENT + 1e-12")
    end=$(calc "($code + 1) * $SEGMENT")
    list="$list $start $(calc "$level * $VDD") $end $(calc "$level * $VDD")"
  done
  pwl_b[$bit]=$list
done
wrapper band loop_fit.sp \
  ".param tstop=$(calc "8 * $SEGMENT")" \
  "vb0 b0 0 pwl(${pwl_b[0]})" "vb1 b1 0 pwl(${pwl_b[1]})" "vb2 b2 0 pwl(${pwl_b[2]})" \
  "vvcp vcpo 0 $(calc "$VDD / 2")" "vvcn vcno 0 $(calc "$VDD / 2")"
spice band.sp
mv fit.dat band.dat

best_code=-1
best_error=1e99
for code in 0 1 2 3 4 5 6 7; do
  from=$(calc "$code * $SEGMENT + $SETTLE")
  to=$(calc "($code + 1) * $SEGMENT")
  f=$("$MEAS" freq band.dat "v(tp)-v(tn)" 0 --from "$from" --to "$to")
  need "$f" "band $code"
  echo "band_c${code}_ghz = $(calc "$f / 1e9")"
  error=$(calc "abs($f - 6.4e9)")
  if [ "$(calc "int($error < $best_error)")" = 1 ]; then
    best_error=$error
    best_code=$code
  fi
done
echo "code = $best_code"
read -r B0 B1 B2 <<< "$(bits "$best_code")"

# ----------------------------------------------------------------------------
# Oscillator fit at the chosen code
# ----------------------------------------------------------------------------
vcp_pwl="0 $(calc "$VDD / 2 - $FIT_VD / 2")"
vcn_pwl="0 $(calc "$VDD / 2 + $FIT_VD / 2")"
index=0
for vd in -$FIT_VD 0 $FIT_VD; do
  start=$(calc "$index * $SEGMENT + 1e-12")
  end=$(calc "($index + 1) * $SEGMENT")
  vcp_pwl="$vcp_pwl $start $(calc "$VDD / 2 + $vd / 2") $end $(calc "$VDD / 2 + $vd / 2")"
  vcn_pwl="$vcn_pwl $start $(calc "$VDD / 2 - $vd / 2") $end $(calc "$VDD / 2 - $vd / 2")"
  index=$(( index + 1 ))
done
wrapper fit loop_fit.sp \
  ".param tstop=$(calc "3 * $SEGMENT")" \
  "vb0 b0 0 $B0" "vb1 b1 0 $B1" "vb2 b2 0 $B2" \
  "vvcp vcpo 0 pwl($vcp_pwl)" "vvcn vcno 0 pwl($vcn_pwl)"
spice fit.sp

points=()
for index in 0 1 2; do
  from=$(calc "$index * $SEGMENT + $SETTLE")
  to=$(calc "($index + 1) * $SEGMENT")
  f=$("$MEAS" freq fit.dat "v(tp)-v(tn)" 0 --from "$from" --to "$to")
  need "$f" "fit point $index"
  points+=("$f")
done
F0=${points[1]}
KVCO=$(calc "(${points[2]} - ${points[0]}) / (2 * $FIT_VD)")
K2=$(calc "(${points[2]} + ${points[0]} - 2 * ${points[1]}) / (2 * $FIT_VD ** 2)")
echo "fit_f0_ghz = $(calc "$F0 / 1e9")"
echo "fit_kvco_mhz_per_v = $(calc "$KVCO / 1e6")"
echo "fit_k2_mhz_per_v2 = $(calc "$K2 / 1e6")"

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
