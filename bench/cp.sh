#!/bin/bash
# ----------------------------------------------------------------------------
# cp.sh      Dual pump currents, common-mode error and pulse moments
# ----------------------------------------------------------------------------
source bench/lib.sh

# The drawn pump's own configuration lists cp_dual alone, so its bench
# "pump" brings the bias and phase detector schematics as its fixture.
mode=${1:-full}
case $mode in
  full) fixture="" ;;
  pump) fixture=$(printf '.include %s\n' $ROOT/spice/{bias,skew_dff,pfd}.sp) ;;
  *)    echo "error: cp.sh takes full or pump" >&2; exit 1 ;;
esac

points="m035:-0.35 0:0 p035:0.35"
pulse=140       # ps flat top of a lone pulse, 170 ps between half levels
edge=30         # ps

# ----------------------------------------------------------------------------
# Common circuit
# ----------------------------------------------------------------------------
# The lines are held at DC from the start, so the loop filter would carry
# no current and is left out.
circuit() {
  header
  cat <<EOD
$fixture
.options method=trap reltol=1e-4
Vdd    vdd   0 {vdd}
Vddcp  vddcp 0 {vdd}
Vpre   preset 0 0
xcp    vddcp 0 up1 dn1 up2 dn2 vcp vcn vcm ib_cp en preset vcm vcm cp_dual
Cwvcp  vcp   0 20f
Cwvcn  vcn   0 20f
EOD
}

# pwl of a clock that rises at each listed time (ns) and stays high 2 ns
clock() {
  awk -v e=$edge 'BEGIN {
    printf "0 0"
    for (i = 1; i < ARGC; i++) {
      t = ARGV[i] * 1000
      printf " %dp 0 %dp {vdd} %dp {vdd} %dp 0", t, t + e, t + 2000, t + 2000 + e
    }
  }' "$@"
}

# ----------------------------------------------------------------------------
# Lock deck
# ----------------------------------------------------------------------------
# The bias and detectors are the spur bench's fixture. Both detectors fire
# as in lock, the second half a period later, so every pulse has the loop's
# width and edges. The common charge of the last lock period is read. Then
# each switch is held on for 3 ns by a leading input, and its current is
# read over the flat top less the idle current before it.
lock_deck() {   # vd offset
  circuit
  cat <<EOD
.include $ROOT/bench/decks/spur_pump.sp
Vprst1 prst1 0 pwl(0 {vdd} 500p {vdd} 530p 0)
Vprst2 prst2 0 pwl(0 {vdd} 500p {vdd} 530p 0)
Vhp    vcp   0 dc {vdd/2+$2+$1/2}
Vhn    vcn   0 dc {vdd/2+$2-$1/2}
Vr1    r1s   0 pwl($(clock 2 7 12 17 25 38))
Vd1    d1s   0 pwl($(clock 2 7 12 17 28 35))
Vr2    r2s   0 pwl($(clock 4.5 9.5 14.5 19.5 45 58))
Vd2    d2s   0 pwl($(clock 4.5 9.5 14.5 19.5 48 55))
Rr1    r1s   r1 50
Rd1    d1s   d1 50
Rr2    r2s   r2 50
Rd2    d2s   d2 50
.tran 5p 60n 0 20p
.meas tran q_p       integ i(Vhp) from=17n to=22n
.meas tran q_n       integ i(Vhn) from=17n to=22n
.meas tran idd       avg i(Vddcp) from=17n to=22n
.meas tran vcm_level avg v(vcm) from=17n to=22n
.meas tran up_rise   when v(up1)='vdd/2' rise=4
.meas tran up_fall   when v(up1)='vdd/2' fall=4
.meas tran base1     avg i(Vhp) from=23n to=24.8n
.meas tran on_up1    avg i(Vhp) from=26.5n to=27.8n
.meas tran on_dn1    avg i(Vhp) from=36.5n to=37.8n
.meas tran base2     avg i(Vhn) from=43n to=44.8n
.meas tran on_up2    avg i(Vhn) from=46.5n to=47.8n
.meas tran on_dn2    avg i(Vhn) from=56.5n to=57.8n
.end
EOD
}

# ----------------------------------------------------------------------------
# Moment deck
# ----------------------------------------------------------------------------
# Each switch fires alone, 10 ns apart, from a source behind 50 Ohm in place
# of its detector, on lines held at the settled common mode. Then the
# source and sink of each pump fire together, as the same detector output
# would drive them.
lone() {   # start-ns: pwl of one pulse
  awk -v t="$1" -v e=$edge -v w=$pulse 'BEGIN {
    t *= 1000; printf "0 0 %dp 0 %dp {vdd} %dp {vdd} %dp 0", t, t + e, t + e + w, t + 2 * e + w }'
}

moment_deck() {   # vd offset name
  circuit
  cat <<EOD
.include $ROOT/bench/decks/pump_bias.sp
Cwup1  up1   0 10f
Cwdn1  dn1   0 10f
Cwup2  up2   0 10f
Cwdn2  dn2   0 10f
Vhp    vcp   0 dc {vdd/2+$2+$1/2}
Vhn    vcn   0 dc {vdd/2+$2-$1/2}
Vup1   up1s  0 pwl($(lone 2) $(lone 42 | cut -d' ' -f3-))
Vdn1   dn1s  0 pwl($(lone 12) $(lone 42 | cut -d' ' -f3-))
Vup2   up2s  0 pwl($(lone 22) $(lone 52 | cut -d' ' -f3-))
Vdn2   dn2s  0 pwl($(lone 32) $(lone 52 | cut -d' ' -f3-))
Rup1   up1s  up1 50
Rdn1   dn1s  dn1 50
Rup2   up2s  up2 50
Rdn2   dn2s  dn2 50
.options reltol=1e-5
.tran 1p 61n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata $3.dat i(Vhp) i(Vhn)
.endc
.end
EOD
}

# ----------------------------------------------------------------------------
# Common-mode step deck
# ----------------------------------------------------------------------------
# The lines rest at VD = 0 and the settled common mode, then both step by
# 50 mV. The averaging node gives the feedback's recovery time.
step_deck() {   # offset
  circuit
  cat <<EOD
.param vd=0 cm={vdd/2+$1}
.include $ROOT/bench/decks/cp_cm_step.sp
EOD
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
  lock_deck "$vd" $lo > lock_${tag}_0.sp; spice lock_${tag}_0.sp; q_lo=$(common_charge lock_${tag}_0.log)
  lock_deck "$vd" $hi > lock_${tag}_1.sp; spice lock_${tag}_1.sp; q_hi=$(common_charge lock_${tag}_1.log)
  for ((k = 2; k < 12; k++)); do
    offset=$(awk -v a=$lo -v b=$hi -v qa=$q_lo -v qb=$q_hi 'BEGIN {
      if (qa > 0 && qb > 0)      x = b + 4 * (b - a)
      else if (qa < 0 && qb < 0) x = a - 4 * (b - a)
      else                       x = a - qa * (b - a) / (qb - qa)
      if (x > 0.3) x = 0.3
      if (x < -0.3) x = -0.3
      printf "%.6f", x
    }')
    lock_deck "$vd" $offset > lock_${tag}_$k.sp
    spice lock_${tag}_$k.sp
    q=$(common_charge lock_${tag}_$k.log)
    settled=$offset
    last_log=lock_${tag}_$k.log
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

# The three searches, each followed by its moment deck, run side by side,
# because sign-off reruns this bench under a fault after every other row
# has ended.
searches=()
for point in $points; do
  (
    tag=${point%%:*} vd=${point#*:}
    settle $tag $vd
    moment_deck $vd $settled moment_$tag > moment_$tag.sp
    spice moment_$tag.sp
    echo "$settled $last_log" > settled_$tag.txt
  ) &
  searches+=($!)
done
wait_runs "a common-mode search failed" "${searches[@]}"

read -r settled _ < settled_0.txt
step_deck $settled > cm_step.sp
spice cm_step.sp

# Charge and first moment of each lone pulse about the centre of its input,
# then the moment of each pump's joint pulse, with its net charge taken out
# as a scaled sink pulse as the common-mode feedback does, over the source
# pulse's charge.
moments() {   # tag
  awk -v e=$edge -v w=$pulse 'NR > 1 { t[n] = $1; line[2, n] = $2; line[3, n] = $3; n++ }
    END {
      split("up1 dn1 up2 dn2 pn1 pn2", name, " "); split("2 12 22 32 42 52", ts, " ")
      split("2 2 3 3 2 3", column, " ")
      for (k = 1; k <= 6; k++) {
        c = column[k]; t0 = ts[k] * 1e-9; centre = t0 + (2 * e + w) / 2 * 1e-12
        base = 0; count = 0
        for (i = 0; i < n; i++) if (t[i] > t0 - 1.5e-9 && t[i] < t0 - 0.2e-9) { base += line[c, i]; count++ }
        base /= count
        charge = 0; moment = 0
        for (i = 1; i < n; i++) {
          if (t[i - 1] < t0 - 0.2e-9 || t[i] > t0 + 8e-9) continue
          a = line[c, i - 1] - base; b = line[c, i] - base; dt = t[i] - t[i - 1]
          ta = t[i - 1] - centre; tb = t[i] - centre
          charge += (a + b) / 2 * dt
          moment += (ta * a + tb * b) / 2 * dt
        }
        if (k <= 4) { q[k] = charge; m[k] = moment / charge; printf "%s %.6g %.6g\n", name[k], charge * 1e15, m[k] * 1e12 }
        else {
          source = (k == 5) ? q[1] : q[4]; sink = (k == 5) ? m[2] : m[3]
          printf "%s %.6g %.6g\n", name[k], charge * 1e15, (moment - charge * sink) / source * 1e12
        }
      }
    }' moment_$1.dat
}

declare -A current cm residual charge moment
for point in $points; do
  tag=${point%%:*}
  read -r settled log < settled_$tag.txt
  cm[$tag]=$(awk -v e=$settled -v v="$(value $log vcm_level)" -v s="$SIGNOFF_VDD" 'BEGIN { printf "%.6f", e + s / 2 - v }')
  if [ "$tag" = 0 ]; then
    idd=$(value $log idd)
    width=$(awk -v r="$(value $log up_rise)" -v f="$(value $log up_fall)" 'BEGIN { printf "%.1f", (f - r) * 1e12 }')
  fi
  residual[$tag]=$(awk -v q="$(common_charge $log)" 'BEGIN { printf "%.4f", q * 1e15 }')
  b1=$(value $log base1); b2=$(value $log base2)
  current[up1_$tag]=$(awk -v a="$(value $log on_up1)" -v b="$b1" 'BEGIN { printf "%.4f", (a - b) * 1e6 }')
  current[dn1_$tag]=$(awk -v a="$(value $log on_dn1)" -v b="$b1" 'BEGIN { printf "%.4f", (b - a) * 1e6 }')
  current[up2_$tag]=$(awk -v a="$(value $log on_up2)" -v b="$b2" 'BEGIN { printf "%.4f", (b - a) * 1e6 }')
  current[dn2_$tag]=$(awk -v a="$(value $log on_dn2)" -v b="$b2" 'BEGIN { printf "%.4f", (a - b) * 1e6 }')
  while read -r pump q m; do
    charge[${pump}_$tag]=$q moment[${pump}_$tag]=$m
  done < <(moments $tag)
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

echo "pulse_ps = $width"

# The mean over the last 8 us must have stopped moving, or the recovery
# time is not read from a settled level.
drift=$(value cm_step.log sense_drift_mv)
awk -v d="$drift" 'BEGIN { exit !(d < 1 && d > -1) }' ||
  { echo "error: the averaging node still moves by $drift mV at the end of the step run" >&2; exit 1; }
for name in recovery_ns at_once_mv sense_step_mv sense_drift_mv; do
  awk -v n="cm_$name" -v v="$(value cm_step.log $name)" 'BEGIN { printf "%s = %.3f\n", n, v }'
done
awk -v i="$idd" -v v="$SIGNOFF_VDD" 'BEGIN { printf "power_uw = %.2f\n", -i * v * 1e6 }'

# Lone pulses: source up1 and sink dn1 on vcp, sink up2 and source dn2 on
# vcn. The joint pulses give each pump's source-less-sink residue on its own
# line, and in differential mode VD carries the sum of the two.
for tag in m035 0 p035; do
  for pump in up1 dn1 up2 dn2; do
    echo "q_${pump}_fc_${tag} = ${charge[${pump}_$tag]}"
    echo "t_${pump}_ps_${tag} = ${moment[${pump}_$tag]}"
  done
  for pump in 1 2; do
    echo "pn_charge${pump}_fc_${tag} = ${charge[pn${pump}_$tag]}"
    echo "pn_skew${pump}_ps_${tag} = ${moment[pn${pump}_$tag]}"
  done
done
