* ----------------------------------------------------------------------------
* model_pump.sp      Pump on-currents and common-mode loop on held lines
* ----------------------------------------------------------------------------
* The wrapper deck drives the switch sources Vup1s to Vdn2s and the line
* sources Vhp and Vhn.

vdd   vdd   0 {vdd}
vddcp vddcp 0 {vdd}
ven   en    0 {vdd}
vpre  preset 0 0

* bias, other consumers as mirror diodes
xbias vdd 0 en ibias ib1 ib2 ib3 ib4 vcm vbp vbn thp thn bias
XMl1  ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1      ; divider tail mirror input
XMl2  ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3  ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1      ; buffer tail mirror input
XMl4  ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Cwvcm vcm 0 20f

* pumps, switch inputs through 50 Ohm and their route
xcp   vddcp 0 up1 dn1 up2 dn2 vcp vcn vcm ibias en preset vcm vcm cp_dual
Rup1  up1s up1 50
Rdn1  dn1s dn1 50
Rup2  up2s up2 50
Rdn2  dn2s dn2 50
Cwup1 up1 0 10f
Cwdn1 dn1 0 10f
Cwup2 up2 0 10f
Cwdn2 dn2 0 10f

.options method=trap reltol=1e-4
* A 20 ps step limit ended the slow run at 105 C with a timestep too small
* at tstop, after a change in the bias block.
.tran 5p {tstop} 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.dat i(vhp) i(vhn)
.endc
