#!/bin/bash
# ----------------------------------------------------------------------------
# logic.sh      Reset test, cosimulation fixture and logic bench
# ----------------------------------------------------------------------------
source bench/lib.sh

PARAMS=$ROOT/tests/cases/model_tt.params
BIAS_SETTLE=$ROOT/tests/cases/bias_settle_slow_cold.txt
LOGIC_BENCH=$ROOT/build/bin/logic_bench
VDD=$SIGNOFF_VDD
CODE=5

fail() { echo "error: $1" >&2; [ -f "${2:-}" ] && tail -n 20 "$2" >&2; exit 1; }
compile() { iverilog -g2012 -Wall -Wno-timescale -s "$1" -o "$1.vvp" "$2" "$ROOT"/rtl/*.sv \
              > "$1.build.log" 2>&1 || fail "$1 does not compile" "$1.build.log"; }

# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------
# The testbench stops with an error on an unknown output, so its exit code
# is not read. The count it prints is the figure.
compile reset_tb "$ROOT/rtl/tests/reset_tb.sv"
vvp -n reset_tb.vvp > reset.log 2>&1 || true
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' reset.log)
[ -n "$unknowns" ] || fail "the reset test printed no count" reset.log
echo "reset_unknowns = $unknowns"

# ----------------------------------------------------------------------------
# Cosimulation fixture of the loop decks, driving pfd_mux
# ----------------------------------------------------------------------------
compile ctrl_cosim "$ROOT/bench/cosim/ctrl_cosim.sv"
{
  echo "* controller cosimulation"
  header
  echo ".param b0v=$(( CODE & 1 ))*$VDD b1v=$(( CODE >> 1 & 1 ))*$VDD b2v=$(( CODE >> 2 & 1 ))*$VDD"
  echo ".param vdm0=0 vdm1=0 vdm2=0 vdm3=0"
  echo ".include $ROOT/bench/decks/ctrl.sp"
  echo ".include $ROOT/bench/decks/logic_cosim.sp"
  echo ".end"
} > cosim.sp
spice cosim.sp

awk -v vdd="$VDD" -v code=$CODE '
  $2 == "=" && $1 ~ /^(t_|v_b)/ { m[$1] = $3 }
  END {
    if (length(m) != 10) { print "error: cosimulation measures missing" > "/dev/stderr"; exit 1 }
    band = (m["v_b0"] > vdd / 2) + 2 * (m["v_b1"] > vdd / 2) + 4 * (m["v_b2"] > vdd / 2)
    if (band != code) { print "error: the controller drove band " band > "/dev/stderr"; exit 1 }
    printf "cosim_close_ns = %.3f\n", m["t_close"] * 1e9
    printf "cosim_lock_ns = %.3f\n", (m["t_lock"] - m["t_close"]) * 1e9
    printf "cosim_hold_ns = %.3f\n", (m["t_cpon"] - m["t_cpoff"]) * 1e9
    printf "cosim_switch_ns = %.3f\n", (m["t_switch"] - m["t_cpoff"]) * 1e9
    printf "cosim_mux_delay_ps = %.1f\n", (m["t_r2"] - m["t_refb"]) * 1e12
  }' cosim.log

# ----------------------------------------------------------------------------
# Logic bench around the phase-domain model
# ----------------------------------------------------------------------------
# The bench exits 1 when a check fails. Its counts are the figures, so only
# a run that printed none, or failed with none failed, stops here.
[ -x "$LOGIC_BENCH" ] || fail "$LOGIC_BENCH is not built (make model)"
[ -f "$PARAMS" ] || fail "the model parameters $PARAMS are missing"
settle_us=$(sed -n 's/^settle_diff_us = \([0-9][0-9.]*\)$/\1/p' "$BIAS_SETTLE" 2>/dev/null)
[ -n "$settle_us" ] || fail "no bias settling time in $BIAS_SETTLE"
status=0
"$LOGIC_BENCH" "$PARAMS" "$settle_us" > logic_bench.log 2>&1 || status=$?
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' logic_bench.log)
flagged=$(sed -n 's/^cal_fail_flagged = \([01]\)$/\1/p' logic_bench.log)
[ -n "$failures" ] && [ -n "$flagged" ] || fail "the logic bench printed no result" logic_bench.log
[ "$status" -eq 0 ] || [ "$failures" -gt 0 ] || fail "the logic bench exited $status" logic_bench.log

sed -n 's/^check \([A-Za-z0-9_]*\) = \([01]\)$/check_\1 = \2/p' logic_bench.log
echo "failures = $failures"
echo "cal_fail_flagged = $flagged"
