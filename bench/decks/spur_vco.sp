* ----------------------------------------------------------------------------
* spur_vco.sp      Oscillator with its first divider for the gain
* ----------------------------------------------------------------------------
* The wrapper holds vcp, vcn and the code bits b0 to b2.

Vdd     vdd     0 {vdd}
.include osc_fixture.sp
xosc    vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture

.ic v(tp)={vdd/2+0.05} v(tn)={vdd/2-0.05}
