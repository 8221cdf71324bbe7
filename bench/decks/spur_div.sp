* ----------------------------------------------------------------------------
* spur_div.sp      Static divider from the 800 MHz clock
* ----------------------------------------------------------------------------
* The wrapper drives c08s and rst_n.

Rc08    c08s    c08 50
Cwc08   c08     0 6f
xsdiv   vdd 0 c08 rst_n div divb fb_clk static_div

Cwdiv   div     0 20f
Cwdivb  divb    0 20f
Cwfb    fb_clk  0 40f
