* ----------------------------------------------------------------------------
* model_edge.sp      Reference buffer and last divider stage into the mux
* ----------------------------------------------------------------------------
* The wrapper deck drives refin, clk and rst_n, or holds the inputs of the
* two output stages for the noise runs.

vdd   vdd     0 {vdd}
vinph inphase 0 {vdd}
vprst prst    0 {vdd}

xref  vdd 0 refin ref refb clk100 rst_n dstart ref_buf
xsdiv vdd 0 clk rst_n div divb fb_clk static_div
Cc100 clk100 0 25f
Cdst  dstart 0 40f
Cwfb  fb_clk 0 40f
Cwref  ref  0 20f
Cwrefb refb 0 20f
Cwdiv  div  0 20f
Cwdivb divb 0 20f

* mux and phase detectors as the load
xmux  vdd 0 ref refb div divb inphase r1 d1 r2 d2 pfd_mux
xpfd1 vdd 0 r1 d1 prst up1 dn1 pfd
xpfd2 vdd 0 r2 d2 prst up2 dn2 pfd
Cwr1  r1  0 6f
Cwd1  d1  0 6f
Cwr2  r2  0 6f
Cwd2  d2  0 6f
Cwup1 up1 0 10f
Cwdn1 dn1 0 10f
Cwup2 up2 0 10f
Cwdn2 dn2 0 10f
