* ----------------------------------------------------------------------------
* spur_pump.sp      Reference path, phase detectors and pumps on held lines
* ----------------------------------------------------------------------------
* The wrapper deck drives refin, div, divb, inphase and prst, and holds vcp
* and vcn with its sources Vhp and Vhn.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias   vdd 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
Ven     en  0 {vdd}

* divider and buffer mirror diodes stand in for the unused consumers
XMl1    ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl2    ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3    ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl4    ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

Cwvcm   vcm     0 20f
Cwthp   thp     0 16f
Cwthn   thn     0 16f

* ----------------------------------------------------------------------------
* Reference, mux and phase detectors
* ----------------------------------------------------------------------------
xref    vdd 0 refin ref refb clk100 ref_buf
xmux    vdd 0 ref refb div divb inphase r1 d1 r2 d2 pfd_mux
xpfd1   vdd 0 r1 d1 prst up1 dn1 pfd
xpfd2   vdd 0 r2 d2 prst up2 dn2 pfd

Cwref   ref     0 20f
Cwrefb  refb    0 20f
Cc100   clk100  0 25f
Cwr1    r1      0 6f
Cwd1    d1      0 6f
Cwr2    r2      0 6f
Cwd2    d2      0 6f
Cwup1   up1     0 10f
Cwdn1   dn1     0 10f
Cwup2   up2     0 10f
Cwdn2   dn2     0 10f

* ----------------------------------------------------------------------------
* Pumps on held lines
* ----------------------------------------------------------------------------
* The lines are held by ideal sources, so each source current is the pump's
* short-circuit output current. The filter and its wire loads enter only
* through the transfer from the .ac deck.
xcp     vdd 0 up1 dn1 up2 dn2 vcp vcn vcm ib_cp en cp_pre cp_dual
Vpre    cp_pre  0 0
