* ----------------------------------------------------------------------------
* spur_vco.sp      Oscillator with its first divider for the gain
* ----------------------------------------------------------------------------
* The wrapper holds vcp, vcn and the code bits b0 to b2.

xcoil   tp tn 0 coil
xvco    vddc 0 tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
xdiv    vdda 0 tp tn op on ib_div1 cml_div2
Cop     op      0 10f
Con     on      0 10f
Vddc    vddc    0 {vdd}
Vdda    vdda    0 {vdd}

* bias, unused outputs into stand-in mirror diodes
xbias   vdda 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
Ven     en      0 {vdd}
XMd1    ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u
XMd2    ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u
XMd3    ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u
XMd4    ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u

.ic v(tp)={vdd/2+0.05} v(tn)={vdd/2-0.05}
