* ----------------------------------------------------------------------------
* loop_tran.sp      Whole transistor loop, held and released in lock
* ----------------------------------------------------------------------------
* The wrapper deck sets the band code (b0v, b1v, b2v), the held lines (vcp0,
* vcn0), npulse, tshift, nshift, tstep, topen and tstop, and includes ctrl.sp
* before this body.

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm source with 30 ps edges at 50.0% duty
* The first source stops after npulse periods and the second takes over at
* tshift. The held part is then the same in both passes, and only the phase
* after the hold moves. The second stops after nshift periods and the third
* takes over at tstep, which steps the reference's phase.
vrefa refsrc  refmid  pulse(0 {vdd} 0 30p 30p {2.5n-30p} 5n {npulse})
vrefb refmid  refstep pulse(0 {vdd} {tshift} 30p 30p {2.5n-30p} 5n {nshift})
vrefc refstep 0       pulse(0 {vdd} {tstep} 30p 30p {2.5n-30p} 5n)
rrefin refsrc refin 50

* enable at the IP's edge, controller reset pin unused by the resumed build
ven  ensrc  0 {vdd}
vrst rstsrc 0 {vdd}
ren  ensrc  en    1k
rrst rstsrc rst_n 1k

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

* divider reset
* This run starts in lock, so the divider is released once at the start and
* the controller's reset before closure is left off the core.
vdrst  drstsrc 0 pwl(0 0 200p 0 300p {vdd})
rdrst  drstsrc div_rst_core 1k
cwdrc  div_rst_core 0 40f

* core
xcore vdd vss refin clkout clk100 fb_clk b0 b1 b2 inphase en cp_en preset
+ pfd_rst div_rst_core strobe cmp_hi cmp_lo vcp vcn vcpo vcno vdc0 vdc1 vdc2
+ vdc3 pll_core

* spine: 500 um of route and four clock buffers, on their own supply so that
* the core's power is measured alone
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

* line hold
* The oscillator's start pulls charge through the varactor bias resistors.
* Bench sources hold the line pins at the settled values through switches
* until topen, so that this charge does not stay on C1. The pump outputs are
* held as well, because the controller presets them to vcm until closure,
* and the hold opens only after closure, so the free lines never see the
* preset.
vholdp holdp 0 {vcp0}
vholdn holdn 0 {vcn0}
vhold  hold  0 pwl(0 {vdd} {topen} {vdd} {topen+100p} 0)
shp    vcpo  holdp hold 0 linehold
shn    vcno  holdn hold 0 linehold
shpi   vcp   holdp hold 0 linehold
shni   vcn   holdn hold 0 linehold
.model linehold sw vt={vdd/2} vh=0 ron=10 roff=1e12

* lines preset in lock, tank kicked to start
.ic v(vcp)={vcp0} v(vcn)={vcn0} v(vcpo)={vcp0} v(vcno)={vcn0}
+ v(xcore.xclock.tp)={vdd/2+0.05} v(xcore.xclock.tn)={vdd/2-0.05}

.options klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 2p {tstop} 0 3p
