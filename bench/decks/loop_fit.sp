* ----------------------------------------------------------------------------
* loop_fit.sp      Oscillator points for the loop's band and fit
* ----------------------------------------------------------------------------
* The wrapper deck sets the band bit and line sources and tstop before
* including this body. The oscillator carries its first divider as load.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias, with the other consumers' mirror inputs as loads
xbias vdd vss vdd ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn
+ bias
xldcp ib_cp   ib_cp   vss vss sg13_lv_nmos w=2u l=1u
xldd2 ib_div2 ib_div2 vss vss sg13_lv_nmos w=2u l=1u
xldb1 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=1u
xldb2 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=1u

* oscillator and first divider, with their wire loads
xcoil tp tn vss coil
xvco  vdd vss tp tn vcpo vcno vbp vbn b0 b1 b2 lc_vco
xdiv1 vdd vss tp tn d1p d1n ib_div1 cml_div2 scale=1
cwtp  tp  vss 10f
cwtn  tn  vss 10f
cwd1p d1p vss 30f
cwd1n d1n vss 30f

.ic v(tp)={vdd/2+0.2} v(tn)={vdd/2-0.2}
.options klu method=trap reltol=1e-4 abstol=1e-12
.tran 2p {tstop} 0 3p
.control
run
set wr_singlescale
set wr_vecnames
wrdata fit.dat v(tp) v(tn)
.endc
