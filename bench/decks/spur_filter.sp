* ----------------------------------------------------------------------------
* spur_filter.sp      Line transfer from pump current to VD
* ----------------------------------------------------------------------------
* The wrapper sets vd and the pump link, 1 mOhm or 1 GOhm for the filter
* alone.

xlf     vcp vcn vcpo vcno 0 loop_filter

* wire loads
Cwvcp   vcp     0 20f
Cwvcn   vcn     0 20f
Cwvcpo  vcpo    0 40f
Cwvcno  vcno    0 40f

* floating test current into vcp and out of vcn
Iac     vcn     vcp dc 0 ac 1

* The pump currents are read on held lines, so the pump's own output
* admittance belongs to this transfer. The pump sits idle on its bias with
* the lines held at DC through 1 H, which is open at 200 MHz.
Vdd     vdd     0 {vdd}
Ven     en      0 {vdd}
Voff    off     0 0
Vpre    cp_pre  0 0
xbias   vdd 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
XMl1    ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl2    ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3    ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl4    ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Cwvcm   vcm     0 20f
xcp     vdd 0 off off off off pvcp pvcn vcm ib_cp en cp_pre cp_dual
Rpp     pvcp    vcp {link}
Rpn     pvcn    vcn {link}
Vhp     hp      0 {vdd/2+vd/2}
Vhn     hn      0 {vdd/2-vd/2}
Lhp     hp      vcp 1
Lhn     hn      vcn 1
