* ----------------------------------------------------------------------------
* model_osc.sp      Oscillator frequency over codes and control points
* ----------------------------------------------------------------------------
* The wrapper deck sets the stepped line and band bit sources and tstop.

vdd  vdd 0 {vdd}
xosc vdd 0 vcp vcn b0 b1 b2 tp tn osc_core_fixture

.include vco_ic.sp

* Fixed steps of 50 a cycle. A tighter reltol only adds steps between the
* step limits, at twice the run time.
.options method=trap reltol=1e-3
.csparam tstop = {tstop}
.control
source vco_settle.sp
tran 3.125p $&tstop 0 3.125p
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(tp) v(tn)
.endc
