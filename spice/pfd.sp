* ----------------------------------------------------------------------------
* pfd.sp      Tri-state PFD with shared reset
* ----------------------------------------------------------------------------

.subckt pfd vdd vss r d rst up dn

* edge flip-flops
XUP     vdd vss r vdd reset vss up qb_up skew_dff
XDN     vdd vss d vdd reset vss dn qb_dn skew_dff

* coincidence
* The series pair is split into two halves of opposite order, so up and dn
* see the same gate and the same stack position.
XMAN1   both_n up     xn1  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; fast fall, no added delay
XMAN2   xn1    dn     vss  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; fast fall, no added delay
XMAN3   both_n dn     xn2  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; mirror half
XMAN4   xn2    up     vss  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; mirror half
XMAP1   both_n up     vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   ; restores between cycles
XMAP2   both_n dn     vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   ; restores between cycles

* shared reset input
XMIN    rst_n  rst    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static
XMIP    rst_n  rst    vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; static

* reset driver, either coincidence or the shared input
* The flip-flops' own reset path gives most of the delay, so no delay chain
* is placed here.
XMRN1   reset  both_n xr   vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; releases reset within 30 ps
XMRN2   xr     rst_n  vss  vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; releases reset within 30 ps
XMRP1   reset  both_n vdd  vdd sg13_lv_pmos w=8.0u l=0.13u ng=4   ; two flip-flop reset pins and route
XMRP2   reset  rst_n  vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   ; static hold at loop closure

.ends pfd
