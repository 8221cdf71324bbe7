* ----------------------------------------------------------------------------
* pump_bias.sp      Bias block with stand-in consumers for pump benches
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
