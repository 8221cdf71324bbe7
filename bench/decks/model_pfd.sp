* ----------------------------------------------------------------------------
* model_pfd.sp      Phase detectors and pumps on held lines
* ----------------------------------------------------------------------------
* The wrapper deck drives refs, refbs, divs and divbs, the sources behind
* 50 Ohm at the mux inputs.

vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vinph inphase 0 {vdd}
vprst prst  0 0
vpre  preset 0 0
Vhp   vcp   0 {vdd/2}
Vhn   vcn   0 {vdd/2}

* bias, other consumers as mirror diodes
xbias vdd 0 en ibias ib1 ib2 ib3 ib4 vcm vbp vbn thp thn bias
XMl1  ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1      ; divider tail mirror input
XMl2  ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3  ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1      ; buffer tail mirror input
XMl4  ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Cwvcm vcm 0 20f

* mux inputs through 50 Ohm
Rref  refs  ref  50
Rrefb refbs refb 50
Rdiv  divs  div  50
Rdivb divbs divb 50
Cwref  ref  0 20f
Cwrefb refb 0 20f
Cwdiv  div  0 20f
Cwdivb divb 0 20f

* mux, detectors and pumps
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
xcp   vdd 0 up1 dn1 up2 dn2 vcp vcn vcm ibias en preset vcm vcm cp_dual

.options method=trap reltol=1e-4
.tran 2p {tstop} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd.dat v(ref) v(up1) v(dn1) i(vhp)
.endc
