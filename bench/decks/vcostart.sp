* ----------------------------------------------------------------------------
* vcostart.sp      Start-up conductance and amplitude at code 7
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcp   vcp  0 {vdd/2}
vcn   vcn  0 {vdd/2}
vb0   b0   0 {vdd}
vb1   b1   0 {vdd}
vb2   b2   0 {vdd}

.include osc_fixture.sp
xosc  vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture

* test current for the admittance, zero in the transient
iac   tn tp dc 0 ac 1

* A 2 mV kick starts the growth, so the rise comes from the core and not
* from the start state.
ikick tn tp pwl(0 0 10p 100u 20p 0)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=trap reltol=1e-4
.control
op
let gmn = @n.xosc.xvco.xmn1.nsg13_lv_nmos[gm]
let gmp = @n.xosc.xvco.xmp1.nsg13_lv_pmos[gm]
let g_neg = (gmn + gmp)/2
print g_neg v(xosc.vbn) v(xosc.vbp) v(xosc.vcm) v(xosc.thp) v(xosc.thn)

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
