* ----------------------------------------------------------------------------
* logic_cosim.sp      Controller cosimulation driving the PFD mux
* ----------------------------------------------------------------------------
* The wrapper deck sets the band code (b0v, b1v, b2v) and includes ctrl.sp.

* supply
vdd vdd 0 {vdd}

* clocks in lock, 30 ps edges through 1 kOhm
vclk  clksrc  0 pulse(0 {vdd} 2.5n 30p 30p {5n-30p} 10n)
vfb   fbsrc   0 pulse(0 {vdd} 2.5n 30p 30p {2.5n-30p} 5n)

* The mux inputs start toggling four reference periods before lock, because
* the mux transistors take most of the run time and only the mode switch is
* checked on them.
vref  refsrc  0 pulse(0 {vdd} 432.5n 30p 30p {2.5n-30p} 5n)
vrefb refbsrc 0 pulse({vdd} 0 432.5n 30p 30p {2.5n-30p} 5n)
vdiv  divsrc  0 pulse(0 {vdd} 432.5n 30p 30p {2.5n-30p} 5n)
vdivb divbsrc 0 pulse({vdd} 0 432.5n 30p 30p {2.5n-30p} 5n)
rclk  clksrc  clk100 1k
rfb   fbsrc   fb_clk 1k
rref  refsrc  ref    1k
rrefb refbsrc refb   1k
rdiv  divsrc  div    1k
rdivb divbsrc divb   1k

* reset and comparators
vrst  rst_n  0 pwl(0 0 13n 0 13.1n {vdd})
vhi   cmp_hi 0 0
vlo   cmp_lo 0 0

* logic outputs, 200 um of route each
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

* mux, loaded as by the phase detectors
xmux vdd 0 ref refb div divb inphase r1 d1 r2 d2 pfd_mux
cr1  r1 0 6f
cd1  d1 0 6f
cr2  r2 0 6f
cd2  d2 0 6f

.options klu method=trap
.tran 10p 520n 0 500p
.meas tran t_close  when v(pfd_rst)={vdd/2}   fall=1
.meas tran t_lock   when v(ctrl_lock)={vdd/2} rise=1
.meas tran t_cpoff  when v(cp_en)={vdd/2}     fall=1
.meas tran t_switch when v(inphase)={vdd/2}   fall=1
.meas tran t_cpon   when v(cp_en)={vdd/2}     rise=2
.meas tran t_r2     when v(r2)={vdd/2}        rise=last
.meas tran t_refb   when v(refb)={vdd/2}      rise=last
.meas tran v_b0     find v(b0) at=510n
.meas tran v_b1     find v(b1) at=510n
.meas tran v_b2     find v(b2) at=510n
