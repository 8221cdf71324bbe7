* ----------------------------------------------------------------------------
* div_release.sp      Static divider released near an 800 MHz edge
* ----------------------------------------------------------------------------
* The wrapper deck places one instance a release time, with its own rst_n
* source, all clocked by vc08.

vdd  vdd  0 {vdd}
vc08 c08s 0 pulse(0 {vdd} 760.5p 30p 30p 595p 1250p)

.subckt release_fixture vdd c08s rsts div
rc08  c08s  c08    50
cwc08 c08   0      6f
rrst  rsts  rst_n  1k                                    ; flip-flop output and 200 um of route
cwrst rst_n 0      40f
xsdiv vdd 0 c08 rst_n div divb fb_clk static_div
cwdiv  div    0 20f
cwdivb divb   0 20f
cwfb   fb_clk 0 40f
.ends release_fixture

.options method=trap reltol=1e-3 klu
.tran 2p 6n 0 5p
