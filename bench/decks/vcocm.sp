* ----------------------------------------------------------------------------
* vcocm.sp      Common and differential shifts at one code
* ----------------------------------------------------------------------------
* The wrapper sets the code bits (bit0 to bit2, in V) and the settling scale.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* A step of VCN kicks vbp through the B varactors, and vbp recovers over
* about 100 ns, so every operating point is a run of its own that starts
* from its own bias. vco_settle.sp then starts each run with the varactor
* nodes at the mean levels that the swing holds, and the shifts between runs
* are read 5 ns after that start.
.param t_start   = {5n*settle_scale}
.param t_window  = 3n                                  $ holds 16 cycles down to 5.7 GHz
.param common    = 0                                   $ set per run
.param diff      = 0                                   $ set per run
.csparam t_start  = {t_start}
.csparam t_window = {t_window}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
.param vm = {vdd/2}
vdd   vdd  0 {vdd}
vb0   b0   0 {bit0}
vb1   b1   0 {bit1}
vb2   b2   0 {bit2}
vcp   vcp  0 {vm+common+diff/2}
vcn   vcn  0 {vm+common-diff/2}

.include osc_fixture.sp
xosc  vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture
.include vco_ic.sp

.options method=trap reltol=1e-4 trtol=20

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Runs: base, +50 mV common, -50 mV common, +50 mV on VD. Each prints the
* frequency of its last window and of the window before it, so the wrapper
* can show how far each shift still moves.
.control
let stop  = t_start + t_window
let early = t_start - t_window

* base
source vco_settle.sp
tran 3.125p $&stop 0 3.125p
let vdf = v(tp)-v(tn)
meas tran tp_base trig vdf val=0 rise=1 td=$&t_start targ vdf val=0 rise=17 td=$&t_start
meas tran tp_base_early trig vdf val=0 rise=1 td=$&early targ vdf val=0 rise=17 td=$&early
let f_base = 16/tp_base
let f_base_early = 16/tp_base_early
print f_base f_base_early

* +50 mV common
alterparam common = 0.05
source vco_settle.sp
tran 3.125p $&stop 0 3.125p
let vdf = v(tp)-v(tn)
meas tran tp_cmp trig vdf val=0 rise=1 td=$&t_start targ vdf val=0 rise=17 td=$&t_start
meas tran tp_cmp_early trig vdf val=0 rise=1 td=$&early targ vdf val=0 rise=17 td=$&early
let f_cmp = 16/tp_cmp
let f_cmp_early = 16/tp_cmp_early
print f_cmp f_cmp_early

* -50 mV common
alterparam common = -0.05
source vco_settle.sp
tran 3.125p $&stop 0 3.125p
let vdf = v(tp)-v(tn)
meas tran tp_cmn trig vdf val=0 rise=1 td=$&t_start targ vdf val=0 rise=17 td=$&t_start
meas tran tp_cmn_early trig vdf val=0 rise=1 td=$&early targ vdf val=0 rise=17 td=$&early
let f_cmn = 16/tp_cmn
let f_cmn_early = 16/tp_cmn_early
print f_cmn f_cmn_early

* +50 mV on VD
alterparam common = 0
alterparam diff = 0.05
source vco_settle.sp
tran 3.125p $&stop 0 3.125p
let vdf = v(tp)-v(tn)
meas tran tp_dm trig vdf val=0 rise=1 td=$&t_start targ vdf val=0 rise=17 td=$&t_start
meas tran tp_dm_early trig vdf val=0 rise=1 td=$&early targ vdf val=0 rise=17 td=$&early
let f_dm = 16/tp_dm
let f_dm_early = 16/tp_dm_early
print f_dm f_dm_early
.endc
