* ----------------------------------------------------------------------------
* loop_align.sp      Divider phase after reset, for the transistor run
* ----------------------------------------------------------------------------
* Same clock half, reference buffer, filter and start as loop_tran.sp,
* without the phase detectors and pumps, whose reset holds them idle over
* this time. The lines float on the filter as they do there, because the
* oscillator's start disturbs them and moves the divider's phase.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm source with 30 ps edges at 50.0% duty
vrefin refsrc 0 pulse(0 {vdd} 0 30p 30p {2.5n-30p} 5n)
rrefin refsrc refin 50

* held register values, as logic outputs
vb0   b0src   0 {b0v}
vb1   b1src   0 {b1v}
vb2   b2src   0 {b2v}
vdrst drstsrc 0 pwl(0 0 200p 0 300p {vdd})
rb0   b0src   b0      1k
rb1   b1src   b1      1k
rb2   b2src   b2      1k
rdrst drstsrc div_rst_n 1k

* bias, reference buffer and clock half
xbias vdd vss vdd ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn
+ bias
xldcp ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u
xref  vdd vss refin ref refb clk100 ref_buf
xclock vdd vss vcpo vcno vbp vbn b0 b1 b2 ib_div1 ib_div2 ib_buf1 ib_buf2
+ div_rst_n clkout div divb fb_clk pll_clock
xlf vcp vcn vcpo vcno vss loop_filter
cwvcp  vcp  vss 20f
cwvcn  vcn  vss 20f
cwvcpo vcpo vss 40f
cwvcno vcno vss 40f

* loads as in the transistor run
cwref ref  vss 20f
cwrfb refb vss 20f
xmuxl vdd vss ref refb div divb vss r1 d1 r2 d2 pfd_mux
vload vddl 0 {vdd}
cwsp  clkout vss 100f
xsb1  sb1 clkout vddl vss sg13g2_buf_8
xsb2  sb2 clkout vddl vss sg13g2_buf_8
xsb3  sb3 clkout vddl vss sg13g2_buf_8
xsb4  sb4 clkout vddl vss sg13g2_buf_8

.ic v(vcp)={vcp0} v(vcn)={vcn0} v(vcpo)={vcp0} v(vcno)={vcn0}
+ v(xclock.tp)={vdd/2+0.05} v(xclock.tn)={vdd/2-0.05}
.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 2p {tstop} 0 3p
.control
run
set wr_singlescale
set wr_vecnames
wrdata align.dat v(r1) v(d1)
.endc
