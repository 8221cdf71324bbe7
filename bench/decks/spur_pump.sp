* ----------------------------------------------------------------------------
* spur_pump.sp      Bias and phase detectors ahead of the pumps
* ----------------------------------------------------------------------------
* The wrapper drives r1, d1, r2, d2 (from the mux or from sources), the
* detector resets prst1 and prst2, and includes one pump fixture.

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
* Phase detectors
* ----------------------------------------------------------------------------
xpfd1   vdd 0 r1 d1 prst1 up1 dn1 pfd
xpfd2   vdd 0 r2 d2 prst2 up2 dn2 pfd

Cwr1    r1      0 6f
Cwd1    d1      0 6f
Cwr2    r2      0 6f
Cwd2    d2      0 6f
Cwup1   up1     0 10f
Cwdn1   dn1     0 10f
Cwup2   up2     0 10f
Cwdn2   dn2     0 10f
