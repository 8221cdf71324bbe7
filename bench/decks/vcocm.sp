* ----------------------------------------------------------------------------
* vcocm.sp      Common and differential steps at one code
* ----------------------------------------------------------------------------
* The wrapper sets the code bits (bit0 to bit2, in V) and the settling scale.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The varactor bias nodes charge through 5 kOhm and the coupling
* capacitors while the tank swing builds up, and a start of 16 ns left the
* base drifting by 5 MHz across the run, so the start waits 48 ns. Every
* common segment waits 16 ns.
.param t_start   = {48n*settle_scale}
.param t_common  = {16n*settle_scale}
.param t_double  = {17.5n*settle_scale}
.param t_diff    = {6n*settle_scale}
.param t_window  = 3n                                  $ holds 16 cycles down to 5.7 GHz
.param t1 = {t_start+t_window}
.param t2 = {t1+t_common+t_window}
.param t3 = {t2+t_double+t_window}
.param t4 = {t3+t_common+t_window}
.csparam t_start  = {t_start}
.csparam t_common = {t_common}
.csparam t_double = {t_double}
.csparam t_diff   = {t_diff}
.csparam t_window = {t_window}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Segments: base, +50 mV common, -50 mV common, base, +50 mV on VD. The
* base is taken between the two base points by interpolation in time.
.param vm = {vdd/2}
vdd   vdd  0 {vdd}
vb0   b0   0 {bit0}
vb1   b1   0 {bit1}
vb2   b2   0 {bit2}
vcp   vcp  0 pwl(0 {vm} {t1} {vm} {t1+50p} {vm+50m} {t2} {vm+50m} {t2+50p} {vm-50m}
+ {t3} {vm-50m} {t3+50p} {vm} {t4} {vm} {t4+50p} {vm+25m})
vcn   vcn  0 pwl(0 {vm} {t1} {vm} {t1+50p} {vm+50m} {t2} {vm+50m} {t2+50p} {vm-50m}
+ {t3} {vm-50m} {t3+50p} {vm} {t4} {vm} {t4+50p} {vm-25m})

.include osc_fixture.sp
xosc  vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture

.ic v(tp)={vdd/2+0.05} v(tn)={vdd/2-0.05}
.options method=trap reltol=1e-4 trtol=20

* ----------------------------------------------------------------------------
* Frequency of each segment
* ----------------------------------------------------------------------------
.control
let t_stop = t_start + 5*t_window + 2*t_common + t_double + t_diff
tran 3.125p $&t_stop 0 3.125p
let vdf = v(tp)-v(tn)

let from = t_start
meas tran ta0 when vdf=0 rise=1 td=$&from
meas tran tp0 trig vdf val=0 rise=1 td=$&from targ vdf val=0 rise=17 td=$&from
let from = from + t_window + t_common
meas tran ta1 when vdf=0 rise=1 td=$&from
meas tran tp1 trig vdf val=0 rise=1 td=$&from targ vdf val=0 rise=17 td=$&from
let from = from + t_window + t_double
meas tran ta2 when vdf=0 rise=1 td=$&from
meas tran tp2 trig vdf val=0 rise=1 td=$&from targ vdf val=0 rise=17 td=$&from
let from = from + t_window + t_common
meas tran ta3 when vdf=0 rise=1 td=$&from
meas tran tp3 trig vdf val=0 rise=1 td=$&from targ vdf val=0 rise=17 td=$&from
let from = from + t_window + t_diff
meas tran ta4 when vdf=0 rise=1 td=$&from
meas tran tp4 trig vdf val=0 rise=1 td=$&from targ vdf val=0 rise=17 td=$&from

let f0 = 16/tp0
let f1 = 16/tp1
let f2 = 16/tp2
let f3 = 16/tp3
let f4 = 16/tp4
let tm0 = ta0+tp0/2
let tm1 = ta1+tp1/2
let tm2 = ta2+tp2/2
let tm3 = ta3+tp3/2
let tm4 = ta4+tp4/2
print f0 f1 f2 f3 f4
print tm0 tm1 tm2 tm3 tm4
.endc
