#!/bin/bash
# ----------------------------------------------------------------------------
# vco.sh      Oscillator bands, overlap, Kvco and core power
# ----------------------------------------------------------------------------
source bench/lib.sh

# Every code is visited in one transient, with the control points about
# VDD/2 snaking so that the control lines never jump across the window.
points=(-0.35 0 0.35)
t_start=30       # ns, start-up and three bias time constants
t_settle=8       # ns, the varactor bias nodes settle with a 10 ns constant
t_window=2       # ns, holds the timed cycles
cycles=10        # whole tank cycles timed at each point

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# Segment s holds code code_of[s] at control point vd_of[s]. Segment 0
# starts after the start-up time, every later one after a change.
codes=() vds=()
for code in 0 1 2 3 4 5 6 7; do
  if (( code % 2 == 0 )); then order=(0 1 2); else order=(2 1 0); fi
  for i in "${order[@]}"; do codes+=($code); vds+=(${points[i]}); done
done
n=${#codes[@]}
seg=$(( t_settle + t_window ))
t_stop=$(( t_start + t_window + (n - 1) * seg ))

# Breakpoints of a stepped source: value of segment 0, then a 50 ps edge at
# the start of each later segment.
stepped() {
  local expr=$1 out="" value
  for (( s = 0; s < n; s++ )); do
    value=$(expr_for "$expr" $s)
    if (( s == 0 )); then
      out="0 {$value}"
    else
      local t=$(( t_start + t_window + (s - 1) * seg ))
      out+=" ${t}n {$previous} ${t}.05n {$value}"
    fi
    previous=$value
  done
  echo "$out"
}

expr_for() {
  local code=${codes[$2]} vd=${vds[$2]}
  case $1 in
    vcp) echo "vdd_core/2+($vd)/2" ;;
    vcn) echo "vdd_core/2-($vd)/2" ;;
    b0)  echo "vdd_core*$(( code & 1 ))" ;;
    b1)  echo "vdd_core*$(( (code >> 1) & 1 ))" ;;
    b2)  echo "vdd_core*$(( (code >> 2) & 1 ))" ;;
  esac
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
{
  echo "* vco bench, all codes"
  header
  cat <<'DECK'
.param vdd_core={vdd}
vddc  vddc 0 {vdd_core}
vdda  vdda 0 {vdd_core}
ven   en   0 {vdd_core}
DECK
  for source in vcp vcn b0 b1 b2; do
    echo "v$source $source 0 pwl($(stepped $source))"
  done
  cat <<DECK

* oscillator, coil and first divider
xcoil tp tn 0 coil
xvco  vddc 0 tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
xdiv  vdda 0 tp tn op on ib_div1 cml_div2
cop   op 0 10f
con   on 0 10f

* bias block, unused outputs into stand-in mirror diodes
xbias vdda 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
xd1   ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u
xd2   ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u
xd3   ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u
xd4   ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u

.ic v(tp)={vdd_core/2+0.05} v(tn)={vdd_core/2-0.05}
.options method=trap reltol=1e-4
.control
tran 3.125p ${t_stop}n 0 3.125p
let vdf = v(tp)-v(tn)
DECK
  for (( s = 0; s < n; s++ )); do
    t_from=$(( t_start + t_window + (s - 1) * seg + t_settle ))
    (( s == 0 )) && t_from=$t_start
    echo "meas tran ta$s when vdf=0 rise=1 td=${t_from}n"
    echo "meas tran tb$s when vdf=0 rise=$(( cycles + 1 )) td=${t_from}n"
    echo "meas tran ic$s avg i(vddc) from=ta$s to=tb$s"
    echo "meas tran vc$s avg v(vddc) from=ta$s to=tb$s"
    echo "let f$s = $cycles/(tb$s-ta$s)"
    echo "let p$s = -ic$s*vc$s"
    echo "print f$s p$s"
  done
  echo ".endc"
  echo ".end"
} > vco.sp

spice vco.sp

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Band k spans f(k, -0.35 V) to f(k, +0.35 V), and the frequency falls as
# the code rises. The overlap of bands k and k+1 is the top of the lower band
# less the bottom of the upper one, f(k+1, +0.35) - f(k, -0.35), in percent
# of the step between their centres, f(k, 0) - f(k+1, 0). A negative value
# is a gap. Kvco at each point is the slope of the parabola through the
# three points of its code.
for (( s = 0; s < n; s++ )); do echo "map $s ${codes[s]} ${vds[s]}"; done > vco.map
awk '
  $1 == "map" { code[$2] = $3; vd[$2] = $4; next }
  $2 == "=" && $1 ~ /^[fp][0-9]+$/ {
    s = substr($1, 2) + 0; c = code[s]
    key = (vd[s] < 0 ? "m" : (vd[s] > 0 ? "p" : "z"))
    if (substr($1, 1, 1) == "f") f[c, key] = $3; else if (key == "z") pw[c] = $3
  }
  END {
    low = 1e99; high = -1e99; kmin = 1e99; kmax = -1e99; omin = 1e99; pmax = 0
    for (c = 0; c < 8; c++) {
      fm = f[c, "m"]; f0 = f[c, "z"]; fp = f[c, "p"]
      if (fm == "" || f0 == "" || fp == "") { print "error: missing point of code " c > "/dev/stderr"; exit 1 }
      if (fm < low)  low = fm
      if (fp > high) high = fp
      k["m035"] = (-3 * fm + 4 * f0 - fp) / 0.7e6
      k["0"]    = (fp - fm) / 0.7e6
      k["p035"] = (fm - 4 * f0 + 3 * fp) / 0.7e6
      for (s in k) {
        printf "kvco_c%d_mhz_per_v_%s = %.1f\n", c, s, k[s]
        if (k[s] < kmin) kmin = k[s]
        if (k[s] > kmax) kmax = k[s]
      }
      printf "f_c%d_ghz = %.4f\n", c, f0 / 1e9
      if (pw[c] > pmax) pmax = pw[c]
    }
    for (c = 0; c < 7; c++) {
      step = f[c, "z"] - f[c + 1, "z"]
      o = 100 * (f[c + 1, "p"] - f[c, "m"]) / step
      printf "step_c%d_mhz = %.1f\n", c, step / 1e6
      if (o < omin) omin = o
    }
    printf "band_low_ghz = %.4f\n", low / 1e9
    printf "band_high_ghz = %.4f\n", high / 1e9
    printf "overlap_pct = %.1f\n", omin
    printf "kvco_min_mhz_per_v = %.1f\n", kmin
    printf "kvco_max_mhz_per_v = %.1f\n", kmax
    printf "power_mw = %.3f\n", pmax * 1e3
  }' vco.map vco.log
