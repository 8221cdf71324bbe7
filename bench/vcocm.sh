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
read -r code f_pick < <(awk -v a="$(figure f_c0 band.log)" -v b="$(figure f_c7 band.log)" 'BEGIN {
  best = 1e99
  for (k = 0; k < 8; k++) {
    f = 1 / sqrt(1 / a^2 + (1 / b^2 - 1 / a^2) * k / 7)
    e = (f > 6.4e9 ? f - 6.4e9 : 6.4e9 - f)
    if (e < best) { best = e; code = k; pick = f }
  }
  print code, pick }')

# ----------------------------------------------------------------------------
# Steps at that code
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

# Base points 0 and 3 bracket the common steps 1 and 2, and each shift is
# taken from the base interpolated to the segment's mid-time. The
# differential step 4 is taken from base point 3.
for k in 0 1 2 3 4; do
  echo "f$k $(figure f$k vcocm.log) $(figure tm$k vcocm.log)"
done | awk -v code="$code" -v pick="$f_pick" '
  { f[NR - 1] = $2; t[NR - 1] = $3 }
  function base(k) { return f[0] + (f[3] - f[0]) * (t[k] - t[0]) / (t[3] - t[0]) }
  function abs(x) { return x < 0 ? -x : x }
  END {
    cp = (f[1] - base(1)) / 1e6
    cn = (f[2] - base(2)) / 1e6
    dm = (f[4] - f[3]) / 1e6
    worst = abs(cp) > abs(cn) ? abs(cp) : abs(cn)
    printf "code = %d\n", code
    printf "f_predicted_ghz = %.5f\n", pick / 1e9
    printf "f_base_ghz = %.5f\n", f[0] / 1e9
    printf "base_drift_mhz = %.4f\n", (f[3] - f[0]) / 1e6
    printf "cm_shift_p_mhz = %.4f\n", cp
    printf "cm_shift_n_mhz = %.4f\n", cn
    printf "dm_shift_mhz = %.4f\n", dm
    printf "cm_ratio = %.4f\n", worst / abs(dm)
  }'
