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
HOLD=18.75e-9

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

calc() { python3 -c "from math import *; print($1)"; }
figure() { sed -n "s/^$1 = //p" "$2"; }
need() { [ -n "$1" ] || { echo "error: $2 was not measured" >&2; exit 1; }; }

# hump RECORDS CLOSE: closure error, peak and the peak's time after CLOSE,
# from records of time and error. The peak is the largest error after the
# error first changes sign, which is the doublet's hump, and the closure
# error where it never does.
hump() {
  awk -v closed="$2" '
    NF >= 2 && $1 ~ /^[0-9]/ {
      if (n++ == 0) { first = $2; peak = $2; at = $1 }
      if (!crossed && $2 * first < 0) { crossed = 1; peak = 0 }
      if (crossed && ($2 < 0 ? -$2 : $2) > (peak < 0 ? -peak : peak)) { peak = $2; at = $1 }
    }
    END { if (n > 0) print first, peak, at - closed }' "$1"
}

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

# controller NAME CODE EDGE: resumed controller build for one run folder
controller() {
  local folder=$1 code=$2 edge=$3
  iverilog -g2012 -Wall -Wno-timescale -s ctrl_resume \
    -P ctrl_resume.BAND="$code" -P ctrl_resume.CLOSE_EDGE="$edge" \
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

# ----------------------------------------------------------------------------
# Band choice and oscillator fit of the whole run
# ----------------------------------------------------------------------------
# Eight codes at VD = 0 stand in for the logic's band search, which holds
# both lines at VDD/2 and keeps the code nearest 6.4 GHz. Three points at
# the chosen code then give f0, Kvco and the curvature.
band_and_fit() {
  local bit code level start end list index f vd
  local pwl_b=("" "" "")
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

  local best_code=-1 best_error=1e99 error
  for code in 0 1 2 3 4 5 6 7; do
    start=$(calc "$code * $SEGMENT + $SETTLE")
    end=$(calc "($code + 1) * $SEGMENT")
    f=$("$MEAS" freq band.dat "v(tp)-v(tn)" 0 --from "$start" --to "$end")
    need "$f" "band $code"
    echo "band_c${code}_ghz = $(calc "$f / 1e9")"
    error=$(calc "abs($f - 6.4e9)")
    if [ "$(calc "int($error < $best_error)")" = 1 ]; then
      best_error=$error
      best_code=$code
    fi
  done
  CODE=$best_code
  echo "code = $CODE"
  read -r B0 B1 B2 <<< "$(bits "$CODE")"

  local vcp_pwl vcn_pwl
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

  local points=()
  for index in 0 1 2; do
    start=$(calc "$index * $SEGMENT + $SETTLE")
    end=$(calc "($index + 1) * $SEGMENT")
    f=$("$MEAS" freq fit.dat "v(tp)-v(tn)" 0 --from "$start" --to "$end")
    need "$f" "fit point $index"
    points+=("$f")
  done
  F0=${points[1]}
  KVCO=$(calc "(${points[2]} - ${points[0]}) / (2 * $FIT_VD)")
  K2=$(calc "(${points[2]} + ${points[0]} - 2 * ${points[1]}) / (2 * $FIT_VD ** 2)")
  echo "fit_f0_ghz = $(calc "$F0 / 1e9")"
  echo "fit_kvco_mhz_per_v = $(calc "$KVCO / 1e6")"
  echo "fit_k2_mhz_per_v2 = $(calc "$K2 / 1e6")"
}
