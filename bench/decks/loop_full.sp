* ----------------------------------------------------------------------------
* loop_full.sp      Whole transistor loop closed by the controller
* ----------------------------------------------------------------------------
* The wrapper deck sets the band code (b0v, b1v, b2v) and tstop, and includes
* ctrl.sp before this body.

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

* core
xcore vdd vss refin clkout clk100 fb_clk b0 b1 b2 inphase en cp_en preset
+ pfd_rst div_rst_n strobe cmp_hi cmp_lo vcp vcn vcpo vcno vdc0 vdc1 vdc2
+ vdc3 pll_core

* spine: 500 um of route and four clock buffers, on their own supply
vload vddl 0 {vdd}
cwsp  clkout vss 100f
xsb1  sb1 clkout vddl vss sg13g2_buf_8
xsb2  sb2 clkout vddl vss sg13g2_buf_8
xsb3  sb3 clkout vddl vss sg13g2_buf_8
xsb4  sb4 clkout vddl vss sg13g2_buf_8
csb1  sb1 vss 20f
csb2  sb2 vss 20f
csb3  sb3 vss 20f
csb4  sb4 vss 20f

* logic inputs
xfb   fbl fb_clk vddl vss sg13g2_buf_1
xc100 c100l clk100 vddl vss sg13g2_buf_1

* tank kicked to start
.ic v(xcore.xclock.tp)={vdd/2+0.05} v(xcore.xclock.tn)={vdd/2-0.05}
.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 2p {tstop} 0 3p
.control
* The controller's XSPICE device would lower trtol to 1 (loop_settle.sp).
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata full.dat v(xcore.xloop.r1) v(xcore.xloop.d1) v(vcpo) v(vcno) v(vcp)
+ v(vcn) i(vdd) v(cmp_hi) v(cmp_lo) v(pfd_rst) v(inphase) v(cp_en)
+ v(ctrl_lock) v(b0) v(b1) v(b2) v(xcore.xloop.xlf.zp) v(xcore.xloop.xlf.zn)
.endc
