* ----------------------------------------------------------------------------
* spur_cp_split.sp      Each pump on its own copy of the bias
* ----------------------------------------------------------------------------
* Two cp_dual copies with two bias blocks. xcp drives vcp from up1 and dn1,
* xcq drives vcn from up2 and dn2, and each idle half sits on a dummy line
* that follows the held line it stands for. Used for the spur budget only.

xcp     vdd 0 up1 dn1 0 0 vcp vcnx vcm ib_cp en cp_pre vcm vcm cp_dual
xcq     vdd 0 0 0 up2 dn2 vcpx vcn vcmq ib_cq en cp_pre vcmq vcmq cp_dual
Vpre    cp_pre  0 0

* dummy lines at the held voltages
Evcnx   vcnx    0 vcn 0 1
Evcpx   vcpx    0 vcp 0 1

* second bias, unused outputs into stand-in mirror diodes
xbiasq  vdd 0 en ib_cq ib_q1 ib_q2 ib_q3 ib_q4 vcmq vbpq vbnq thpq thnq bias
XMq1    ib_q1   ib_q1   0 0 sg13_lv_nmos w=4u l=0.5u ng=1   ; stand-in consumer diode
XMq2    ib_q2   ib_q2   0 0 sg13_lv_nmos w=4u l=0.5u ng=1   ; stand-in consumer diode
XMq3    ib_q3   ib_q3   0 0 sg13_lv_nmos w=4u l=0.5u ng=1   ; stand-in consumer diode
XMq4    ib_q4   ib_q4   0 0 sg13_lv_nmos w=4u l=0.5u ng=1   ; stand-in consumer diode
Cwvcmq  vcmq    0 20f
Cwthpq  thpq    0 16f
Cwthnq  thnq    0 16f
