#!/bin/bash
# ----------------------------------------------------------------------------
# cmp.sh      Drift comparator trip points and current
# ----------------------------------------------------------------------------
source bench/lib.sh

strobe_period=640n
iterations=10

# ----------------------------------------------------------------------------
# Bias source
# ----------------------------------------------------------------------------
# The bias block sets the thresholds. Its current outputs go into diode
# loads like those of their consumers.
bias_lines() {
  cat <<EOD
xbias vdd 0 en ib0 ib1 ib2 ib3 ib4 vcm vbp vbn thp thn bias
XMl0 ib0 ib0 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
EOD
}

# ----------------------------------------------------------------------------
# Trial deck
# ----------------------------------------------------------------------------
# Each instance has its own pair of lines, held at VDD/2 +- VD/2. Three
# strobes pass at the logic rate, and the decision after the third is read.
trial_deck() {   # vd_high vd_low
  header
  cat <<EOD
.options method=trap reltol=1e-4
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
ven  en   0 {vdd}
$(bias_lines)
Cwthp thp 0 16f
Cwthn thn 0 16f

Vph vph 0 {vdd/2+$1/2}
Vnh vnh 0 {vdd/2-$1/2}
Vpl vpl 0 {vdd/2+$2/2}
Vnl vnl 0 {vdd/2-$2/2}

Vst  sts 0 pulse(0 {vdd} 200n 30p 30p 320n $strobe_period)
Rst  sts strobe 50
Cwst strobe 0 10f

xhigh vddc 0 vph vnh thp thn strobe outh drift_comp
xlow  vddc 0 vpl vnl thn thp strobe outl drift_comp
Cwoh outh 0 10f
Cwol outl 0 10f

.tran 20p 1.8u 0 1n
.meas tran high  find v(outh) at=1.75u
.meas tran low   find v(outl) at=1.75u
.meas tran idd   avg i(vddc) from=0.84u to=1.48u
.end
EOD
}

value() {   # log name
  awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1"
}

# ----------------------------------------------------------------------------
# Binary search
# ----------------------------------------------------------------------------
# The high instance is searched over 0.2 to 0.5 V and the low instance over
# -0.5 to -0.2 V at once, 0.3 mV after ten trials.
high_lo=0.2;  high_hi=0.5
low_lo=-0.5;  low_hi=-0.2
for ((k = 0; k < iterations; k++)); do
  high_mid=$(awk -v a=$high_lo -v b=$high_hi 'BEGIN { printf "%.6f", (a + b) / 2 }')
  low_mid=$(awk -v a=$low_lo -v b=$low_hi 'BEGIN { printf "%.6f", (a + b) / 2 }')
  trial_deck "$high_mid" "$low_mid" > trial_$k.sp
  spice trial_$k.sp
  high=$(value trial_$k.log high)
  low=$(value trial_$k.log low)
  idd=$(value trial_$k.log idd)

  # out high means VD lies above the instance's threshold
  if awk -v v="$high" -v s="$SIGNOFF_VDD" 'BEGIN { exit !(v > s / 2) }'; then
    high_hi=$high_mid
  else
    high_lo=$high_mid
  fi
  if awk -v v="$low" -v s="$SIGNOFF_VDD" 'BEGIN { exit !(v > s / 2) }'; then
    low_hi=$low_mid
  else
    low_lo=$low_mid
  fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# A search that ends on an edge of its range found no trip point.
awk -v a=$high_lo -v b=$high_hi -v c=$low_lo -v d=$low_hi -v i="$idd" 'BEGIN {
  if (a <= 0.2 || b >= 0.5 || c <= -0.5 || d >= -0.2) {
    print "error: a trip point lies outside the search range" > "/dev/stderr"
    exit 1
  }
  printf "trip_hi_v = %.4f\n", (a + b) / 2
  printf "trip_lo_v = %.4f\n", (c + d) / 2
  printf "current_ua = %.4f\n", -i / 2 * 1e6
}'
