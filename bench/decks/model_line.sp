* ----------------------------------------------------------------------------
* model_line.sp      Loop half at rest with the oscillator as its load
* ----------------------------------------------------------------------------
* The wrapper deck drives refin, div and divb, and whatever holds the lines.
* The phase detectors are held in reset and the comparators are not strobed.

vdd    vdd     0 {vdd}
vinph  inphase 0 {vdd}
ven    en      0 {vdd}
vcpen  cp_en   0 {vdd}
vpre   preset  0 0
vprst  pfd_rst 0 {vdd}
vstr   strobe  0 0

xloop vdd 0 refin clk100 div divb inphase en cp_en preset pfd_rst strobe
+ cmp_hi cmp_lo vcp vcn vcpo vcno vbp vbn ib_div1 ib_div2 ib_buf1 ib_buf2
+ vdd div_start_n 0 0 0 0 pll_loop

* logic pins and the clock half's mirror inputs
Cclk  clk100 0 25f
Chi   cmp_hi 0 10f
Clo   cmp_lo 0 10f
XMl1  ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1     ; divider tail mirror input
XMl2  ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3  ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1     ; buffer tail mirror input
XMl4  ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* oscillator on the filter outputs, band set by the wrapper
xosc  vdd 0 vcpo vcno b0 b1 b2 tp tn osc_core_fixture
