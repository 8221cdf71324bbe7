* ----------------------------------------------------------------------------
* vco.sp      Oscillator body for the band and Kvco bench
* ----------------------------------------------------------------------------
* The wrapper adds the stepped sources vcp, vcn, b0, b1 and b2, sources
* vco_settle.sp and adds the measurements.

vdd   vdd  0 {vdd}

.include osc_fixture.sp
xosc  vdd 0 vcp vcn b0 b1 b2 tp tn osc_fixture

.include vco_ic.sp
.options method=trap reltol=1e-4 trtol=20
