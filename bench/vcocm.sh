#!/bin/bash
# ----------------------------------------------------------------------------
# vcocm.sh      Common-mode rejection of the varactors
# ----------------------------------------------------------------------------
source bench/lib.sh

DECKS=$ROOT/bench/decks
scale=${VCOCM_SETTLE_SCALE:-1}

figure() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$2" ||
  { echo "error: $1 missing in $2" >&2; return 1; }; }

# ----------------------------------------------------------------------------
# Band code
# ----------------------------------------------------------------------------
# The bank is binary weighted, so 1/f^2 is linear in the code. Codes 0 and
# 7 at VD = 0 give the line, and the code nearest 6.4 GHz is kept, as the
# band search would keep it.
{ echo "* vcocm bench, band count"; header; echo ".include $DECKS/vcocm_band.sp"; echo ".end"; } > band.sp
spice band.sp
f_c0=$(figure f_c0 band.log)
f_c7=$(figure f_c7 band.log)
read -r code f_pick < <(awk -v a="$f_c0" -v b="$f_c7" 'BEGIN {
  best = 1e99
  for (k = 0; k < 8; k++) {
    f = 1 / sqrt(1 / a^2 + (1 / b^2 - 1 / a^2) * k / 7)
    e = (f > 6.4e9 ? f - 6.4e9 : 6.4e9 - f)
    if (e < best) { best = e; code = k; pick = f }
  }
  print code, pick }')

# ----------------------------------------------------------------------------
# Runs at that code
# ----------------------------------------------------------------------------
{
  echo "* vcocm bench, code $code"
  header
  echo ".param settle_scale=$scale"
  echo ".param bit0={vdd*$(( code & 1 ))} bit1={vdd*$(( (code >> 1) & 1 ))} bit2={vdd*$(( (code >> 2) & 1 ))}"
  echo ".include $DECKS/vcocm.sp"
  echo ".end"
} > vcocm.sp
spice vcocm.sp

# Every shift is taken between runs at the same time after start-up. The
# change of each shift from the previous window to the last one shows how
# far the runs are from settled.
for name in f_base f_base_early f_cmp f_cmp_early f_cmn f_cmn_early f_dm f_dm_early; do
  value=$(figure $name vcocm.log)
  echo "$name $value"
done | awk -v code="$code" -v pick="$f_pick" '
  { f[$1] = $2 }
  function abs(x) { return x < 0 ? -x : x }
  function shift(run, when) { return (f["f_" run when] - f["f_base" when]) / 1e6 }
  END {
    cp = shift("cmp", "")
    cn = shift("cmn", "")
    dm = shift("dm", "")
    worst = abs(cp) > abs(cn) ? abs(cp) : abs(cn)
    printf "code = %d\n", code
    printf "f_predicted_ghz = %.5f\n", pick / 1e9
    printf "f_base_ghz = %.5f\n", f["f_base"] / 1e9
    printf "base_drift_mhz = %.4f\n", (f["f_base"] - f["f_base_early"]) / 1e6
    printf "cm_settle_p_mhz = %.4f\n", cp - shift("cmp", "_early")
    printf "cm_settle_n_mhz = %.4f\n", cn - shift("cmn", "_early")
    printf "dm_settle_mhz = %.4f\n", dm - shift("dm", "_early")
    printf "cm_shift_p_mhz = %.4f\n", cp
    printf "cm_shift_n_mhz = %.4f\n", cn
    printf "dm_shift_mhz = %.4f\n", dm
    printf "cm_ratio = %.4f\n", worst / abs(dm)
  }'
