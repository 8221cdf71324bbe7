* ----------------------------------------------------------------------------
* loop_fit.sp      Oscillator points for the loop's band and fit
* ----------------------------------------------------------------------------
* The wrapper deck sets the band bit and line sources and tstop before
* including this body.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* oscillator, bias and first divider
.include osc_fixture.sp
xosc vdd vss vcpo vcno b0 b1 b2 tp tn osc_fixture

.ic v(tp)={vdd/2+0.2} v(tn)={vdd/2-0.2}
.options klu method=trap reltol=1e-4 abstol=1e-12
.tran 2p {tstop} 0 3p
.control
run
set wr_singlescale
set wr_vecnames
wrdata fit.dat v(tp) v(tn)
.endc
