#!/bin/bash
# ----------------------------------------------------------------------------
# vcostart.sh      Oscillator start-up margin and amplitude
# ----------------------------------------------------------------------------
source bench/lib.sh

# Small-signal negative conductance of the core, (gmn + gmp)/2, over the
# 2.49 mS that the coil alone needs at 6.4 GHz (Rs = 4.02 ohm, Q = 10).
# loss_margin is the same conductance over the whole small-signal tank loss,
# found from the real part of the tank admittance at 6.4 GHz.
g_coil=2.49e-3

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
{
  echo "* vcostart bench, code 7"
  header
  cat <<'DECK'
.param vdd_core={vdd}
vddc  vddc 0 {vdd_core}
vdda  vdda 0 {vdd_core}
ven   en   0 {vdd_core}
vcp   vcp  0 {vdd_core/2}
vcn   vcn  0 {vdd_core/2}
vb0   b0   0 {vdd_core}
vb1   b1   0 {vdd_core}
vb2   b2   0 {vdd_core}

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

* test current for the admittance, zero in the transient
iac   tn tp dc 0 ac 1

* about 2 mV kick, so the growth comes from the core and not the start state
ikick tn tp pwl(0 0 10p 100u 20p 0)
.options method=trap reltol=1e-4
.control
op
let gmn = @n.xvco.xmn1.nsg13_lv_nmos[gm]
let gmp = @n.xvco.xmp1.nsg13_lv_pmos[gm]
let g_neg = (gmn + gmp)/2
print g_neg v(vbn) v(vbp) v(vcm) v(thp) v(thn)
ac lin 1 6.4e9 6.4e9
let g_total = real(1/(v(tp)-v(tn)))
let g_loss = g_total + op1.g_neg
print g_loss
tran 3.125p 40n 0 3.125p
let vdf = v(tp)-v(tn)
meas tran amp max vdf from=36n to=40n
meas tran t_half when vdf=0.5 rise=1
print amp t_half
.endc
.end
DECK
} > vcostart.sp

spice vcostart.sp

awk -v g=$g_coil '$2 == "=" { v[$1] = $3 }
  END {
    printf "startup_margin = %.3f\n", v["g_neg"] / g
    printf "loss_margin = %.3f\n", v["g_neg"] / v["g_loss"]
    printf "tank_loss_ms = %.3f\n", v["g_loss"] * 1e3
    printf "amplitude_v = %.3f\n", v["amp"]
    printf "t_half_amplitude_ns = %.2f\n", v["t_half"] * 1e9
    printf "vbn_v = %.4f\n", v["v(vbn)"]
    printf "vbp_v = %.4f\n", v["v(vbp)"]
    printf "vcm_v = %.4f\n", v["v(vcm)"]
    printf "thp_v = %.4f\n", v["v(thp)"]
    printf "thn_v = %.4f\n", v["v(thn)"]
  }' vcostart.log
