#!/bin/bash
# ----------------------------------------------------------------------------
# cp.sh      Dual pump currents, common-mode error and power
# ----------------------------------------------------------------------------
source bench/lib.sh

# The drawn pump's own configuration lists cp_dual alone, so its bench
# "pump" brings the bias schematic as part of the fixture.
mode=${1:-full}
case $mode in
  full) fixture="" ;;
  pump) fixture=".include $ROOT/spice/bias.sp" ;;
  *)    echo "error: cp.sh takes full or pump" >&2; exit 1 ;;
esac

points="m035:-0.35 0:0 p035:0.35"
period=5n

# ----------------------------------------------------------------------------
# Bias source
# ----------------------------------------------------------------------------
# The bias block feeds ibias and vcm. Its other current outputs go into
# diode loads like those of their consumers.
bias_lines() {
  cat <<EOD
xbias vdd 0 en ibias ib1 ib2 ib3 ib4 vcm vbp vbn thp thn bias
XMl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Cwvcm vcm 0 20f
EOD
}

# ----------------------------------------------------------------------------
# Common circuit
# ----------------------------------------------------------------------------
# Phase detector outputs arrive through 50 Ohm with 30 ps edges and the
# route load of the top level. The lines are held at DC from the start, so
# the loop filter would carry no current and is left out.
circuit() {
  header
  cat <<EOD
$fixture
.options method=trap reltol=1e-4
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
$(bias_lines)

xcp vddcp 0 up1 dn1 up2 dn2 vcp vcn vcm ibias en preset cp_dual
Cwvcp  vcp  0 20f
Cwvcn  vcn  0 20f

Rup1 up1s up1 50
Rdn1 dn1s dn1 50
Rup2 up2s up2 50
Rdn2 dn2s dn2 50
Cwup1 up1 0 10f
Cwdn1 dn1 0 10f
Cwup2 up2 0 10f
Cwdn2 dn2 0 10f
EOD
}

# ----------------------------------------------------------------------------
# Held-line deck
# ----------------------------------------------------------------------------
# Both lines are held at VDD/2 + offset +- VD/2. The phase detectors first fire
# as in lock, 150 ps overlap in differential mode, and the common charge of
# the last period is read. Each switch is then turned on alone for 3 ns and
# its current read over the flat top, less the idle current before it.
held_deck() {   # vd offset
  circuit
  cat <<EOD
Vhp vcp 0 dc {vdd/2+$2+$1/2}
Vhn vcn 0 dc {vdd/2+$2-$1/2}
Vup1 up1s 0 pwl(0 0 $(edges 2n 150p 4) $(edges 25n 3n 1))
Vdn1 dn1s 0 pwl(0 0 $(edges 2n 150p 4) $(edges 35n 3n 1))
Vup2 up2s 0 pwl(0 0 $(edges 4.5n 150p 4) $(edges 45n 3n 1))
Vdn2 dn2s 0 pwl(0 0 $(edges 4.5n 150p 4) $(edges 55n 3n 1))
.tran 5p 60n 0 20p
.meas tran q_p    integ i(Vhp) from=17n to=22n
.meas tran q_n    integ i(Vhn) from=17n to=22n
.meas tran idd    avg i(vddcp) from=17n to=22n
.meas tran vcm_level avg v(vcm) from=17n to=22n
.meas tran base1  avg i(Vhp) from=23n to=24.8n
.meas tran on_up1 avg i(Vhp) from=26.5n to=27.8n
.meas tran on_dn1 avg i(Vhp) from=36.5n to=37.8n
.meas tran base2  avg i(Vhn) from=43n to=44.8n
.meas tran on_up2 avg i(Vhn) from=46.5n to=47.8n
.meas tran on_dn2 avg i(Vhn) from=56.5n to=57.8n
.end
EOD
}

edges() {   # start width count: pwl corners of count pulses, one a period
  awk -v t0="${1%n}" -v w="$2" -v n="$3" -v p="${period%n}" 'BEGIN {
    w = (w ~ /p$/) ? substr(w, 1, length(w) - 1) / 1000 : substr(w, 1, length(w) - 1)
    for (k = 0; k < n; k++) {
      t = t0 + k * p
      printf "%.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0 ", t, t + 0.03, t + 0.03 + w, t + 0.06 + w
    }
  }'
}

value() {   # log name
  awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The common-mode error is the line average, less vcm, at which the common
# charge of a lock period is zero. The offset from VDD/2 is bracketed from
# +-15 mV, the bracket is widened while both ends share a sign, and false
# position closes it until the charge is under 0.3 fC. The last run, at that
# offset, also gives the pump currents.
common_charge() {   # log
  awk -v a="$(value $1 q_p)" -v b="$(value $1 q_n)" 'BEGIN { printf "%.6e", a + b }'
}

settle() {   # tag vd: leaves the offset in settled and the last log in last_log
  local tag=$1 vd=$2 k=0
  local lo=-0.015 hi=0.015 q_lo q_hi offset q kept=none
  held_deck "$vd" $lo > held_${tag}_0.sp; spice held_${tag}_0.sp; q_lo=$(common_charge held_${tag}_0.log)
  held_deck "$vd" $hi > held_${tag}_1.sp; spice held_${tag}_1.sp; q_hi=$(common_charge held_${tag}_1.log)
  for ((k = 2; k < 12; k++)); do
    offset=$(awk -v a=$lo -v b=$hi -v qa=$q_lo -v qb=$q_hi 'BEGIN {
      if (qa > 0 && qb > 0)      x = b + 4 * (b - a)
      else if (qa < 0 && qb < 0) x = a - 4 * (b - a)
      else                       x = a - qa * (b - a) / (qb - qa)
      if (x > 0.3) x = 0.3
      if (x < -0.3) x = -0.3
      printf "%.6f", x
    }')
    held_deck "$vd" $offset > held_${tag}_$k.sp
    spice held_${tag}_$k.sp
    q=$(common_charge held_${tag}_$k.log)
    settled=$offset
    last_log=held_${tag}_$k.log
    if awk -v q=$q 'BEGIN { exit !(q < 3e-16 && q > -3e-16) }'; then
      return 0
    fi

    # keep a bracket once there is one, else move the end nearer the zero
    # the end kept twice in a row has its charge halved (Illinois step)
    read -r lo q_lo hi q_hi kept < <(awk -v a=$lo -v b=$hi -v qa=$q_lo -v qb=$q_hi -v x=$offset -v qx=$q -v last=$kept 'BEGIN {
      k = "none"
      if ((qa > 0) != (qb > 0)) {
        if ((qx > 0) == (qa > 0)) { a = x; qa = qx; k = "hi"; if (last == k) qb /= 2 }
        else                      { b = x; qb = qx; k = "lo"; if (last == k) qa /= 2 }
      } else if (x > b) { a = b; qa = qb; b = x; qb = qx }
      else              { b = a; qb = qa; a = x; qa = qx }
      print a, qa, b, qb, k
    }')
  done
  echo "error: common charge of point $tag did not settle" >&2
  return 1
}

# The three searches run side by side, because sign-off reruns this bench
# under a fault after every other row has ended.
searches=()
for point in $points; do
  (
    settle "${point%%:*}" "${point#*:}"
    echo "$settled $last_log" > "settled_${point%%:*}.txt"
  ) &
  searches+=($!)
done
wait_runs "a common-mode search failed" "${searches[@]}"

declare -A current cm residual
for point in $points; do
  tag=${point%%:*}
  read -r settled log < "settled_$tag.txt"
  cm[$tag]=$(awk -v e=$settled -v v="$(value $log vcm_level)" -v s="$SIGNOFF_VDD" 'BEGIN { printf "%.6f", e + s / 2 - v }')
  if [ "$tag" = 0 ]; then
    idd=$(value $log idd)
  fi
  residual[$tag]=$(awk -v q="$(common_charge $log)" 'BEGIN { printf "%.4f", q * 1e15 }')
  b1=$(value $log base1); b2=$(value $log base2)
  current[up1_$tag]=$(awk -v a="$(value $log on_up1)" -v b="$b1" 'BEGIN { printf "%.4f", (a - b) * 1e6 }')
  current[dn1_$tag]=$(awk -v a="$(value $log on_dn1)" -v b="$b1" 'BEGIN { printf "%.4f", (b - a) * 1e6 }')
  current[up2_$tag]=$(awk -v a="$(value $log on_up2)" -v b="$b2" 'BEGIN { printf "%.4f", (b - a) * 1e6 }')
  current[dn2_$tag]=$(awk -v a="$(value $log on_dn2)" -v b="$b2" 'BEGIN { printf "%.4f", (a - b) * 1e6 }')
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
for tag in m035 0 p035; do
  for pump in up1 dn1 up2 dn2; do
    echo "i_${pump}_ua_${tag} = ${current[${pump}_$tag]}"
  done
done

for tag in m035 0 p035; do
  echo "cm_charge_fc_${tag} = ${residual[$tag]}"
  echo "cm_${tag}_mv = $(awk -v e="${cm[$tag]}" 'BEGIN { printf "%.3f", e * 1e3 }')"
done

awk -v a="${cm[m035]}" -v b="${cm[0]}" -v c="${cm[p035]}" 'BEGIN {
  w = 0
  n = split(a " " b " " c, e, " ")
  for (i = 1; i <= n; i++) { x = e[i] < 0 ? -e[i] : e[i]; if (x > w) w = x }
  printf "cm_error_mv = %.3f\n", w * 1e3
}'

{
  for pump in up1 dn1 up2 dn2; do
    echo "$pump ${current[${pump}_m035]} ${current[${pump}_0]} ${current[${pump}_p035]}"
  done
} | awk '
  { center[$1] = $3
    for (i = 2; i <= 4; i += 2) { s = ($i - $3) / $3 * 100; s = s < 0 ? -s : s; if (s > shift) shift = s } }
  END {
    printf "current_shift_pct = %.3f\n", shift
    m1 = (center["up1"] - center["dn1"]) / ((center["up1"] + center["dn1"]) / 2) * 100
    m2 = (center["dn2"] - center["up2"]) / ((center["dn2"] + center["up2"]) / 2) * 100
    m1 = m1 < 0 ? -m1 : m1; m2 = m2 < 0 ? -m2 : m2
    printf "mismatch_pct = %.3f\n", (m1 > m2) ? m1 : m2
  }'

awk -v i="$idd" -v v="$SIGNOFF_VDD" 'BEGIN { printf "power_uw = %.2f\n", -i * v * 1e6 }'
