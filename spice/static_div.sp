* ----------------------------------------------------------------------------
* static_div.sp      Static divide-by-4 with matched div, divb and fb_clk
* ----------------------------------------------------------------------------

.subckt static_div vdd vss clk rst_n div divb fb_clk

* reset release taken on an 800 MHz edge
* A release that lands on a clock edge would otherwise leave the 400 MHz
* stage and the matched stages to start a period apart. The first div edge
* then comes on the second 800 MHz edge after the release.
XSYNC   rsync rsyncn clk vdd rst_n vdd vss sg13g2_dfrbp_1

* 800 to 400 MHz
XFF400  c400q c400n clk c400n rsync vdd vss sg13g2_dfrbp_1

* 400 MHz clock driver
* The matched stages share this net. Its edge must stay near 25 ps, because
* the threshold mismatch of their clocked devices turns into skew at the
* edge rate.
XMC1N   c400a c400q vss vss sg13_lv_nmos w=2.0u  l=0.13u ng=1    ; fan-out of five into the second stage
XMC1P   c400a c400q vdd vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2    ; fan-out of five into the second stage
XMC2N   c400  c400a vss vss sg13_lv_nmos w=10.0u l=0.13u ng=5    ; about 150 fF of matched clock pins
XMC2P   c400  c400a vdd vdd sg13_lv_pmos w=20.0u l=0.13u ng=10   ; about 150 fF of matched clock pins

* reset to the matched stages
XMRN    rst   rsync vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1    ; not timing critical
XMRP    rst   rsync vdd vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1    ; not timing critical

* matched stages, 200 MHz
* div and divb toggle on the same 400 MHz edges from opposite start states,
* so each rising edge comes from the same clock-to-q path. The fourth stage
* is a load only. It keeps two rising and two falling stages on every c400
* edge, because alternate edges would otherwise see different clock loads.
XDIV    vdd vss c400 divfb  rst vss div    divfb  skew_dff
XDIVB   vdd vss c400 divbfb vss rst divb   divbfb skew_dff
XFB     vdd vss c400 fbfb   rst vss fb_clk fbfb   skew_dff
XFBB    vdd vss c400 fbbfb  vss rst fbb    fbbfb  skew_dff

* dummy output load
XCFBB   fbb   vss   cap_cmim w=4.0u l=4.0u                       ; about the 25 fF of the fb_clk pin and route

.ends static_div
