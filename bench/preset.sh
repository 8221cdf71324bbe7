#!/bin/bash
# ----------------------------------------------------------------------------
# preset.sh      Preset levels of vd_preset and line settling
# ----------------------------------------------------------------------------
source bench/lib.sh

t_code=1e-6       # s
run_stop=16       # us

# deck NAME FROM TO LINES...: the fixture with the code stepping at t_code
deck() {
  local name=$1 from=$2 to=$3
  shift 3
  {
    echo "* preset bench, $name"
    header
    echo ".param code_from=$from code_to=$to t_code=$t_code"
    echo ".include $ROOT/bench/decks/preset.sp"
    echo ".options method=trap reltol=1e-4"
    printf '%s\n' "$@"
    echo ".end"
  } > $name.sp
}

value() {   # log name
  awk -v n="$2" '$1 == n && $2 == "=" && NF >= 3 { print $3; found = 1 } END { exit !found }' "$1" ||
    { echo "error: $2 missing from $1" >&2; exit 1; }
}

# ----------------------------------------------------------------------------
# Levels at every code
# ----------------------------------------------------------------------------
deck dc 0 0 \
  ".control" \
  "foreach k -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7" \
  "  alterparam code_from = \$k" \
  "  alterparam code_to = \$k" \
  "  reset" \
  "  op" \
  "  let p = v(prep)" \
  "  let n = v(pren)" \
  "  let m = v(vcm)" \
  "  let s = -i(vddp)" \
  "  echo \"level \$k \$&p \$&n \$&m \$&s\"" \
  "end" \
  ".endc"
spice dc.sp

awk -v vdd="$SIGNOFF_VDD" '$1 == "level" && NF == 6 {
    k = $2; vd = $3 - $4; rows++
    if (k != 0) { slope += vd / k; count++ }
    e = (vd - k * vdd / 48) * 1e3; if (e * e > worst * worst) worst = e
    c = (($3 + $4) / 2 - $5) * 1e3; if (c * c > centre * centre) centre = c
    if (rows > 1) { step = (vd - last) * 1e3; if (rows == 2 || step < least) least = step }
    last = vd
    if (k == 0) current = $6
  }
  END {
    if (rows != 16) { print "error: " rows " of 16 codes in dc.log" > "/dev/stderr"; exit 1 }
    printf "step_mv = %.4f\n", slope / count * 1e3
    printf "step_error_mv = %.4f\n", worst
    printf "centre_error_mv = %.4f\n", centre
    printf "least_step_mv = %.4f\n", least
    printf "monotonic = %d\n", (least > 0)
    printf "string_ua = %.3f\n", current * 1e6
  }' dc.log

# ----------------------------------------------------------------------------
# Line settling after a code step
# ----------------------------------------------------------------------------
# The settled level is the mean over the last microsecond, and the run fails
# if it moved by more than 50 uV from the microsecond before, on the lines or
# on the filter's inner nodes.
for step in up:7 down:-7; do
  name=${step%%:*}
  deck $name 0 ${step#*:} \
    ".tran 2n ${run_stop}u 0 10n" \
    ".control" \
    "run" \
    "let line = v(vcp) - v(vcn)" \
    "let inner = v(xlf.zp) - v(xlf.zn)" \
    "meas tran line_end avg line from=$((run_stop - 1))u to=${run_stop}u" \
    "meas tran line_before avg line from=$((run_stop - 2))u to=$((run_stop - 1))u" \
    "meas tran inner_end avg inner from=$((run_stop - 1))u to=${run_stop}u" \
    "meas tran inner_before avg inner from=$((run_stop - 2))u to=$((run_stop - 1))u" \
    "let line_error = abs(line - line_end)" \
    "let inner_error = abs(inner - inner_end)" \
    "meas tran line_at when line_error=1m cross=last" \
    "meas tran inner_at when inner_error=1m cross=last" \
    ".endc"
done
spice up.sp & up=$!
spice down.sp & down=$!
wait_runs "a settling run failed" $up $down

for name in up down; do
  end=$(value $name.log line_end)
  for node in line inner; do
    last=$(value $name.log ${node}_end)
    before=$(value $name.log ${node}_before)
    awk -v a=$last -v b=$before 'BEGIN { exit !(a - b < 50e-6 && b - a < 50e-6) }' ||
      { echo "error: the $node voltage still moves at the end of the $name run" >&2; exit 1; }
  done
  line_at=$(value $name.log line_at)
  inner_at=$(value $name.log inner_at)
  awk -v n=$name -v t0=$t_code -v e=$end -v l=$line_at -v i=$inner_at 'BEGIN {
    printf "settle_%s_us = %.3f\n", n, (l - t0) * 1e6
    printf "settle_%s_inner_us = %.3f\n", n, (i - t0) * 1e6
    printf "vd_%s_mv = %.3f\n", n, e * 1e3
  }'
done
