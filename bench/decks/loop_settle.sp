* ----------------------------------------------------------------------------
* loop_settle.sp      Closed-loop settling, behavioural oscillator and divider
* ----------------------------------------------------------------------------
* The wrapper deck sets f0, kvco, k2, phase0, tclose, tswitch, tstop and the
* held band bits before including this body.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm source with 30 ps edges at 50.0% duty
vrefin refsrc 0 pulse(0 {vdd} {tref} 30p 30p {2.5n-30p} 5n)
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
rb0   b0src   b0      1k
rb1   b1src   b1      1k
rb2   b2src   b2      1k
ren   ensrc   en      1k
rstb  stbsrc  strobe  1k
rinph inphsrc inphase 1k
rcpen cpensrc cp_en   1k
rpre  presrc  preset  1k
rprst prstsrc pfd_rst 1k

* loop half on transistors
xloop vdd vss refin clk100 div divb inphase en cp_en preset pfd_rst strobe
+ cmp_hi cmp_lo vcp vcn vcpo vcno vbp vbn ib_div1 ib_div2 ib_buf1 ib_buf2
+ pll_loop

* behavioural oscillator and divider chain, with the chain's bias loads
xosc vdd vss vcpo vcno div divb fb_clk vco_div_behav f0={f0} kvco={kvco}
+ k2={k2} phase0={phase0}
xld1 ib_div1 ib_div1 vss vss sg13_lv_nmos w=2u l=1u
xld2 ib_div2 ib_div2 vss vss sg13_lv_nmos w=2u l=1u
xld3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=1u
xld4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=1u
cvbp vbp vss 200f
cvbn vbn vss 200f

.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 5p {tstop} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xloop.r1) v(xloop.d1) v(vcpo) v(vcno) v(vcp) v(vcn)
+ i(vdd) v(cmp_hi) v(cmp_lo)
.endc
