* ----------------------------------------------------------------------------
* loop_settle.sp      Closed-loop settling under the controller
* ----------------------------------------------------------------------------
* The wrapper deck sets f0, kvco, k2, tfirst and tstop and the band code
* (b0v, b1v, b2v), and includes ctrl.sp before this body.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm source with 30 ps edges at 50.0% duty
vrefin refsrc 0 pulse(0 {vdd} 0 30p 30p {2.5n-30p} 5n)
rrefin refsrc refin 50

* enable at the IP's edge, controller reset pin unused by the resumed build
vrst rstsrc 0 {vdd}
ven  ensrc  0 {vdd}
rrst rstsrc rst_n 1k
ren  ensrc  en    1k
cwrst rst_n 0 40f

* controller outputs, 200 um of route each
cwb0   b0        0 40f
cwb1   b1        0 40f
cwb2   b2        0 40f
cwinph inphase   0 40f
cwcpen cp_en     0 40f
cwpre  preset    0 40f
cwdrst div_rst_n 0 40f
cwstb  strobe    0 40f
cwprst pfd_rst   0 40f
cwvdc0 vdc0      0 40f
cwvdc1 vdc1      0 40f
cwvdc2 vdc2      0 40f
cwvdc3 vdc3      0 40f

* loop half on transistors
xloop vdd vss refin clk100 div divb inphase en cp_en preset pfd_rst strobe
+ cmp_hi cmp_lo vcp vcn vcpo vcno vbp vbn ib_div1 ib_div2 ib_buf1 ib_buf2
+ div_rst_n div_start_n vdc0 vdc1 vdc2 vdc3 pll_loop

* behavioural oscillator and divider chain, with the chain's bias loads
xosc vdd vss vcpo vcno div_start_n div divb fb_clk vco_div_behav f0={f0}
+ kvco={kvco} k2={k2} tfirst={tfirst}
xld1 ib_div1 ib_div1 vss vss sg13_lv_nmos w=2u l=1u
xld2 ib_div2 ib_div2 vss vss sg13_lv_nmos w=2u l=1u
xld3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=1u
xld4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=1u
cvbp vbp vss 200f
cvbn vbn vss 200f

.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 5p {tstop} 0 50p
.control
* Any XSPICE device lowers trtol to 1 for the whole circuit, which costs
* about 40% more time steps. The default of 7 is kept, as in the runs
* without the controller.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xloop.r1) v(xloop.d1) v(vcpo) v(vcno) v(vcp) v(vcn)
+ i(vdd) v(cmp_hi) v(cmp_lo) v(pfd_rst) v(inphase) v(cp_en) v(ctrl_lock)
+ v(b0) v(b1) v(b2) v(div_start_n) v(xloop.xlf.zp) v(xloop.xlf.zn)
.endc
