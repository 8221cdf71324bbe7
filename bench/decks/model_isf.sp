* ----------------------------------------------------------------------------
* model_isf.sp      Oscillator with small charge kicks across the tank
* ----------------------------------------------------------------------------
* The wrapper deck sets the band bits, tstop and the kick source Ikick from
* tn into tp. The reference run has the same breakpoints at zero current.

vdd  vdd 0 {vdd}
vcp  vcp 0 {vdd/2}
vcn  vcn 0 {vdd/2}
xosc vdd 0 vcp vcn b0 b1 b2 tp tn osc_core_fixture

.ic v(tp)={vdd/2+0.05} v(tn)={vdd/2-0.05}
.options method=trap reltol=1e-3
.tran 3.125p {tstop} 0 3.125p
.control
run
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(tp) v(tn)
.endc
