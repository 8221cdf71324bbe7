* ----------------------------------------------------------------------------
* vcocm_band.sp      Short count of codes 0 and 7 at VD = 0
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param t_start  = 8n           $ start-up at code 0
.param t_settle = 3n           $ after the change to code 7
.csparam t_start  = {t_start}
.csparam t_settle = {t_settle}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcp   vcp  0 {vdd/2}
vcn   vcn  0 {vdd/2}
vb0   b0   0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd})
vb1   b1   0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd})
vb2   b2   0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd})

.include osc_fixture.sp
xosc  vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture

.ic v(tp)={vdd/2+0.05} v(tn)={vdd/2-0.05}
.options method=trap reltol=1e-4 trtol=20

* ----------------------------------------------------------------------------
* Counts
* ----------------------------------------------------------------------------
.control
let t_stop = t_start + t_settle + 3.2n
tran 3.125p $&t_stop 0 3.125p
let vdf = v(tp)-v(tn)
let from0 = t_start - 3n
let from7 = t_start + t_settle
meas tran tp0 trig vdf val=0 rise=1 td=$&from0 targ vdf val=0 rise=17 td=$&from0
meas tran tp7 trig vdf val=0 rise=1 td=$&from7 targ vdf val=0 rise=17 td=$&from7
let f_c0 = 16/tp0
let f_c7 = 16/tp7
print f_c0 f_c7
.endc
