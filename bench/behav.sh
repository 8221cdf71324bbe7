#!/bin/bash
# ----------------------------------------------------------------------------
# behav.sh      Frequency check of the behavioural oscillator model
# ----------------------------------------------------------------------------
source bench/lib.sh

F0=6.4e9
KVCO=400e6
VD=0.1

# ----------------------------------------------------------------------------
# Deck, constant control voltage for 0.52 us
# ----------------------------------------------------------------------------
cat > behav.sp <<DECK
* behavioural oscillator at constant VD
$(header)
.include $ROOT/bench/models/vco_div_behav.sp
.options method=trap

vdd vdd 0 1.2
vcp vcp 0 {0.6 + $VD / 2}
vcn vcn 0 {0.6 - $VD / 2}
xosc vdd 0 vcp vcn vdd div divb fb_clk vco_div_behav f0=$F0 kvco=$KVCO k2=0 phase0=0.25

* loads: the phase detector mux, and 200 um of route to the logic
xmux vdd 0 0 vdd div divb 0 r1 d1 r2 d2 pfd_mux
cr1  r1     0 6f
cd1  d1     0 6f
cr2  r2     0 6f
cd2  d2     0 6f
cfb  fb_clk 0 40f

.tran 2p 0.52u 0 10p
* spans, because a measured time prints with seven digits
.meas tran span  trig v(div)  val=0.6 rise=10 targ v(div)  val=0.6 rise=100
.meas tran spanb trig v(divb) val=0.6 fall=10 targ v(divb) val=0.6 fall=100
.meas tran skew  trig v(div)  val=0.6 rise=10 targ v(divb) val=0.6 fall=10
.end
DECK

spice behav.sp

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
awk -v f0=$F0 -v kvco=$KVCO -v vd=$VD '
  $1 ~ /^(span|spanb|skew)$/ && $2 == "=" { t[$1] = $3 }
  END {
    if (length(t) != 3) { print "error: measures missing" > "/dev/stderr"; exit 1 }
    expected = (f0 + kvco * vd) / 32
    f = 90 / t["span"]
    fb = 90 / t["spanb"]
    err = f / expected - 1
    printf "behav_f_mhz = %.6f\n", f / 1e6
    printf "behav_expected_mhz = %.6f\n", expected / 1e6
    printf "behav_rel_error = %.3e\n", err
    printf "behav_skew_ps = %.4f\n", t["skew"] * 1e12
    if (err > 1e-5 || err < -1e-5 || (fb / expected - 1) > 1e-5 || (fb / expected - 1) < -1e-5) {
      print "error: model frequency off by more than 1e-5" > "/dev/stderr"; exit 1
    }
  }' behav.log
