* ----------------------------------------------------------------------------
* spur_chain.sp      Reference buffer and mux ahead of the detectors
* ----------------------------------------------------------------------------
* The wrapper drives refin, div, divb and inphase.

xref    vdd 0 refin ref refb clk100 vdd dstart ref_buf
xmux    vdd 0 ref refb div divb inphase r1 d1 r2 d2 pfd_mux

Cwref   ref     0 20f
Cwrefb  refb    0 20f
Cc100   clk100  0 25f
Cdstart dstart  0 40f
