* ----------------------------------------------------------------------------
* loop_full.sp      Whole transistor loop from preset, settling run
* ----------------------------------------------------------------------------
* The wrapper deck sets the held band bits, tclose, tswitch and tstop. The
* phase error at closure is whatever the divider's start leaves.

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
ven   ensrc   0 {vdd}
vstb  stbsrc  0 0
vinph inphsrc 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+100p} 0)
vcpen cpensrc 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd} {tswitch-5n} {vdd}
+ {tswitch-5n+100p} 0 {tswitch+5n} 0 {tswitch+5n+100p} {vdd})
vpre  presrc  0 pwl(0 {vdd} {tclose} {vdd} {tclose+100p} 0)
vprst prstsrc 0 pwl(0 {vdd} {tclose} {vdd} {tclose+100p} 0)
vdrst drstsrc 0 pwl(0 0 200p 0 300p {vdd})
rb0   b0src   b0      1k
rb1   b1src   b1      1k
rb2   b2src   b2      1k
ren   ensrc   en      1k
rstb  stbsrc  strobe  1k
rinph inphsrc inphase 1k
rcpen cpensrc cp_en   1k
rpre  presrc  preset  1k
rprst prstsrc pfd_rst 1k
rdrst drstsrc div_rst_n 1k

* core
xcore vdd vss refin clkout clk100 fb_clk b0 b1 b2 inphase en cp_en preset
+ pfd_rst div_rst_n strobe cmp_hi cmp_lo vcp vcn vcpo vcno pll_core

* spine and logic loads on their own supply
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
xfb   fbl fb_clk vddl vss sg13g2_buf_1
xc100 c100l clk100 vddl vss sg13g2_buf_1

.ic v(xcore.xclock.tp)={vdd/2+0.05} v(xcore.xclock.tn)={vdd/2-0.05}
.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 2p {tstop} 0 3p
.control
run
set wr_singlescale
set wr_vecnames
wrdata full.dat v(xcore.xloop.r1) v(xcore.xloop.d1) v(vcpo) v(vcno) v(vcp)
+ v(vcn) i(vdd)
.endc
