* ----------------------------------------------------------------------------
* pll_core.sp      PLL top level with estimated wire loads
* ----------------------------------------------------------------------------
* Included by the decks, never listed as a cell. Wire loads are 0.2 fF/um of
* estimated route, named Cw*, and sit on the driven end of each net. The
* settling bench replaces pll_clock with a behavioural model, so the loop
* half and the clock half are separate subcircuits.

* ----------------------------------------------------------------------------
* Loop half: bias, reference, phase detectors, pumps, filter, comparators
* ----------------------------------------------------------------------------
.subckt pll_loop vdd vss refin clk100 div divb inphase en cp_en preset pfd_rst
+ strobe cmp_hi cmp_lo vcp vcn vcpo vcno vbp vbn ib_div1 ib_div2 ib_buf1
+ ib_buf2 div_rst_n div_start_n vdc0 vdc1 vdc2 vdc3

* bias
xbias vdd vss en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias

Cwvcm   vcm    vss 20f    ; 100 um to the pump and comparators
Cwthp   thp    vss 16f    ; 80 um to the comparators
Cwthn   thn    vss 16f
Cwvbp   vbp    vss 10f    ; 50 um to the varactor bias
Cwvbn   vbn    vss 10f

* reference, mux and phase detectors
xref  vdd vss refin ref refb clk100 div_rst_n div_start_n ref_buf
xmux  vdd vss ref refb div divb inphase r1 d1 r2 d2 pfd_mux
xpfd1 vdd vss r1 d1 pfd_rst up1 dn1 pfd
xpfd2 vdd vss r2 d2 pfd_rst up2 dn2 pfd

Cwref   ref    vss 20f    ; 100 um to the mux, equal on both phases
Cwdst   div_start_n vss 40f  ; 200 um to the static divider
Cwrefb  refb   vss 20f
Cwr1    r1     vss 6f     ; 30 um, mux to phase detectors
Cwd1    d1     vss 6f
Cwr2    r2     vss 6f
Cwd2    d2     vss 6f
Cwup1   up1    vss 10f    ; 50 um to the pump switches
Cwdn1   dn1    vss 10f
Cwup2   up2    vss 10f
Cwdn2   dn2    vss 10f

* pumps, filter and drift comparators
xpre   vdd vss vdc0 vdc1 vdc2 vdc3 prep pren vd_preset
xcp    vdd vss up1 dn1 up2 dn2 vcp vcn vcm ib_cp cp_en preset prep pren cp_dual
xlf    vcp vcn vcpo vcno vss loop_filter
xcmphi vdd vss vcp vcn thp thn strobe cmp_hi drift_comp
xcmplo vdd vss vcp vcn thn thp strobe cmp_lo drift_comp

Cwprep  prep   vss 10f    ; 50 um, preset levels to the pump
Cwpren  pren   vss 10f
Cwvcp   vcp    vss 20f    ; 100 um, pump to filter
Cwvcn   vcn    vss 20f
Cwvcpo  vcpo   vss 40f    ; 200 um, filter to varactors
Cwvcno  vcno   vss 40f

.ends pll_loop

* ----------------------------------------------------------------------------
* Clock half: coil, oscillator and divider chain
* ----------------------------------------------------------------------------
.subckt pll_clock vdd vss vcpo vcno vbp vbn b0 b1 b2 ib_div1 ib_div2 ib_buf1
+ ib_buf2 div_rst_n clkout div divb fb_clk

* oscillator
xcoil  tp tn vss coil
xvco   vdd vss tp tn vcpo vcno vbp vbn b0 b1 b2 lc_vco

* divider chain
xfront vdd vss tp tn ib_div1 ib_div2 ib_buf1 d2p d2n clkout clock_front
xbuf2  vdd vss d2p d2n c16 ib_buf2 cml2cmos scale=0.25
xtspc  vdd vss c16 c08 tspc_div2
xsdiv  vdd vss c08 div_rst_n div divb fb_clk static_div

Cwc16   c16    vss 6f     ; 30 um to the TSPC stage
Cwc08   c08    vss 6f     ; 30 um to the static divider
Cwdiv   div    vss 20f    ; 100 um to the mux, equal on both phases
Cwdivb  divb   vss 20f
Cwfb    fb_clk vss 40f    ; 200 um to the logic

.ends pll_clock

* ----------------------------------------------------------------------------
* Tank load: first divider, second divider and spine buffer
* ----------------------------------------------------------------------------
* The model's oscillator fits load the tank with this same subcircuit
* (bench/decks/osc_core_fixture.sp).
.subckt clock_front vdd vss tp tn ib_div1 ib_div2 ib_buf1 d2p d2n clkout

xdiv1 vdd vss tp tn d1p d1n ib_div1 cml_div2 scale=1
xdiv2 vdd vss d1p d1n d2p d2n ib_div2 cml_div2 scale=0.8
xbuf1 vdd vss d1p d1n clkout ib_buf1 cml2cmos scale=1

Cwtp    tp     vss 10f    ; 50 um from the tank to the first divider
Cwtn    tn     vss 10f
Cwd1p   d1p    vss 8f     ; 40 um to the second divider and spine buffer
Cwd1n   d1n    vss 8f
Cwd2p   d2p    vss 6f     ; 30 um to the 1.6 GHz buffer
Cwd2n   d2n    vss 6f

.ends clock_front

* ----------------------------------------------------------------------------
* Whole core
* ----------------------------------------------------------------------------
.subckt pll_core vdd vss refin clkout clk100 fb_clk b0 b1 b2 inphase en cp_en
+ preset pfd_rst div_rst_n strobe cmp_hi cmp_lo vcp vcn vcpo vcno vdc0 vdc1
+ vdc2 vdc3

xloop  vdd vss refin clk100 div divb inphase en cp_en preset pfd_rst strobe
+ cmp_hi cmp_lo vcp vcn vcpo vcno vbp vbn ib_div1 ib_div2 ib_buf1 ib_buf2
+ div_rst_n div_start_n vdc0 vdc1 vdc2 vdc3 pll_loop
xclock vdd vss vcpo vcno vbp vbn b0 b1 b2 ib_div1 ib_div2 ib_buf1 ib_buf2
+ div_start_n clkout div divb fb_clk pll_clock

.ends pll_core
