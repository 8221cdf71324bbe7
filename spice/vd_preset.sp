* ----------------------------------------------------------------------------
* vd_preset.sp      Preset levels for VCP and VCN from the code k
* ----------------------------------------------------------------------------

.subckt vd_preset vdd vss c0 c1 c2 c3 prep pren

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* 96 equal units, 40 at each end and 16 taps apart in the middle, so tap j
* sits at VDD/2 + j*VDD/96. The ends are chains of the unit and not one
* 200 um resistor, because the contacts add about 5 % to a 5 um unit and a
* single long end would stretch every step by that much.
XRL1   vss   el1   vss  vd_preset_run
XRL2   el1   el2   vss  vd_preset_run
XRL3   el2   el3   vss  vd_preset_run
XRL4   el3   el4   vss  vd_preset_run
XRL5   el4   lo8   vss  vd_preset_run

XRS1   lo8   lo7   vss  rppd w=1u l=5u b=0                  ; unit, 1.35 kOhm at tt, 9.2 uA string at 1.2 V
XRS2   lo7   lo6   vss  rppd w=1u l=5u b=0
XRS3   lo6   lo5   vss  rppd w=1u l=5u b=0
XRS4   lo5   lo4   vss  rppd w=1u l=5u b=0
XRS5   lo4   lo3   vss  rppd w=1u l=5u b=0
XRS6   lo3   lo2   vss  rppd w=1u l=5u b=0
XRS7   lo2   lo1   vss  rppd w=1u l=5u b=0
XRS8   lo1   mid   vss  rppd w=1u l=5u b=0
XRS9   mid   hi1   vss  rppd w=1u l=5u b=0
XRS10  hi1   hi2   vss  rppd w=1u l=5u b=0
XRS11  hi2   hi3   vss  rppd w=1u l=5u b=0
XRS12  hi3   hi4   vss  rppd w=1u l=5u b=0
XRS13  hi4   hi5   vss  rppd w=1u l=5u b=0
XRS14  hi5   hi6   vss  rppd w=1u l=5u b=0
XRS15  hi6   hi7   vss  rppd w=1u l=5u b=0
XRS16  hi7   hi8   vss  rppd w=1u l=5u b=0

XRH1   hi8   eh1   vss  vd_preset_run
XRH2   eh1   eh2   vss  vd_preset_run
XRH3   eh2   eh3   vss  vd_preset_run
XRH4   eh3   eh4   vss  vd_preset_run
XRH5   eh4   vdd   vss  vd_preset_run

* ----------------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------------
XMa0n  sel0_n c0     vss  vss sg13_lv_nmos w=2u l=0.13u ng=1  ; 0.7 pF of leaf gates and route, 1.6 ns at tt
XMa0p  sel0_n c0     vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMb0n  sel0   sel0_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb0p  sel0   sel0_n vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

XMa1n  sel1_n c1     vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa1p  sel1_n c1     vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMb1n  sel1   sel1_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb1p  sel1   sel1_n vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

XMa2n  sel2_n c2     vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa2p  sel2_n c2     vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMb2n  sel2   sel2_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb2p  sel2   sel2_n vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

XMa3n  sel3_n c3     vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa3p  sel3_n c3     vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMb3n  sel3   sel3_n vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb3p  sel3   sel3_n vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

* select routes, 300 um along both trees
Cwsel0  sel0   vss 60f
Cwsel0n sel0_n vss 60f
Cwsel1  sel1   vss 60f
Cwsel1n sel1_n vss 60f
Cwsel2  sel2   vss 60f
Cwsel2n sel2_n vss 60f
Cwsel3  sel3   vss 60f
Cwsel3n sel3_n vss 60f

* ----------------------------------------------------------------------------
* prep tree, leaf i on tap i - 8
* ----------------------------------------------------------------------------
* The leaf index is the offset-binary code {~c3, c2, c1, c0}, so the last
* level passes pc1 while c3 is low.
Xp0_0    pa0   lo8   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_1    pa0   lo7   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_2    pa1   lo6   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_3    pa1   lo5   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_4    pa2   lo4   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_5    pa2   lo3   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_6    pa3   lo2   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_7    pa3   lo1   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_8    pa4   mid   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_9    pa4   hi1   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_10   pa5   hi2   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_11   pa5   hi3   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_12   pa6   hi4   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_13   pa6   hi5   sel0    sel0_n  vdd vss vd_preset_tg
Xp0_14   pa7   hi6   sel0_n  sel0    vdd vss vd_preset_tg
Xp0_15   pa7   hi7   sel0    sel0_n  vdd vss vd_preset_tg

Xp1_0    pb0   pa0   sel1_n  sel1    vdd vss vd_preset_tg
Xp1_1    pb0   pa1   sel1    sel1_n  vdd vss vd_preset_tg
Xp1_2    pb1   pa2   sel1_n  sel1    vdd vss vd_preset_tg
Xp1_3    pb1   pa3   sel1    sel1_n  vdd vss vd_preset_tg
Xp1_4    pb2   pa4   sel1_n  sel1    vdd vss vd_preset_tg
Xp1_5    pb2   pa5   sel1    sel1_n  vdd vss vd_preset_tg
Xp1_6    pb3   pa6   sel1_n  sel1    vdd vss vd_preset_tg
Xp1_7    pb3   pa7   sel1    sel1_n  vdd vss vd_preset_tg

Xp2_0    pc0   pb0   sel2_n  sel2    vdd vss vd_preset_tg
Xp2_1    pc0   pb1   sel2    sel2_n  vdd vss vd_preset_tg
Xp2_2    pc1   pb2   sel2_n  sel2    vdd vss vd_preset_tg
Xp2_3    pc1   pb3   sel2    sel2_n  vdd vss vd_preset_tg

Xp3_0    prep  pc0   sel3    sel3_n  vdd vss vd_preset_tg
Xp3_1    prep  pc1   sel3_n  sel3    vdd vss vd_preset_tg

* ----------------------------------------------------------------------------
* pren tree, leaf i on tap 8 - i
* ----------------------------------------------------------------------------
Xn0_0    na0   hi8   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_1    na0   hi7   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_2    na1   hi6   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_3    na1   hi5   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_4    na2   hi4   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_5    na2   hi3   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_6    na3   hi2   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_7    na3   hi1   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_8    na4   mid   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_9    na4   lo1   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_10   na5   lo2   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_11   na5   lo3   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_12   na6   lo4   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_13   na6   lo5   sel0    sel0_n  vdd vss vd_preset_tg
Xn0_14   na7   lo6   sel0_n  sel0    vdd vss vd_preset_tg
Xn0_15   na7   lo7   sel0    sel0_n  vdd vss vd_preset_tg

Xn1_0    nb0   na0   sel1_n  sel1    vdd vss vd_preset_tg
Xn1_1    nb0   na1   sel1    sel1_n  vdd vss vd_preset_tg
Xn1_2    nb1   na2   sel1_n  sel1    vdd vss vd_preset_tg
Xn1_3    nb1   na3   sel1    sel1_n  vdd vss vd_preset_tg
Xn1_4    nb2   na4   sel1_n  sel1    vdd vss vd_preset_tg
Xn1_5    nb2   na5   sel1    sel1_n  vdd vss vd_preset_tg
Xn1_6    nb3   na6   sel1_n  sel1    vdd vss vd_preset_tg
Xn1_7    nb3   na7   sel1    sel1_n  vdd vss vd_preset_tg

Xn2_0    nc0   nb0   sel2_n  sel2    vdd vss vd_preset_tg
Xn2_1    nc0   nb1   sel2    sel2_n  vdd vss vd_preset_tg
Xn2_2    nc1   nb2   sel2_n  sel2    vdd vss vd_preset_tg
Xn2_3    nc1   nb3   sel2    sel2_n  vdd vss vd_preset_tg

Xn3_0    pren  nc0   sel3    sel3_n  vdd vss vd_preset_tg
Xn3_1    pren  nc1   sel3_n  sel3    vdd vss vd_preset_tg

.ends vd_preset

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
* Four gates in series feed each line through the pump's preset switch. At
* ss, 1.14 V and -40 C both devices sit near threshold around VDD/2, so
* they are wide. Gates of 16 um settled a step to k = 7 there 0.4 us later.
* Keep the PMOS in 4 um fingers. The kit's model gave it as one 24 um
* finger 23 times the resistance at 0.65 V, ss and -40 C.
.subckt vd_preset_tg x y sel sel_n vdd vss
XMn    x     sel   y    vss sg13_lv_nmos w=24u l=0.13u ng=6  ; carries the lower taps at ss and -40 C
XMp    x     sel_n y    vdd sg13_lv_pmos w=24u l=0.13u ng=6  ; carries the upper taps there
.ends vd_preset_tg

* ----------------------------------------------------------------------------
* Eight string units in series
* ----------------------------------------------------------------------------
.subckt vd_preset_run a b vss
XR1    a     r1    vss  rppd w=1u l=5u b=0
XR2    r1    r2    vss  rppd w=1u l=5u b=0
XR3    r2    r3    vss  rppd w=1u l=5u b=0
XR4    r3    r4    vss  rppd w=1u l=5u b=0
XR5    r4    r5    vss  rppd w=1u l=5u b=0
XR6    r5    r6    vss  rppd w=1u l=5u b=0
XR7    r6    r7    vss  rppd w=1u l=5u b=0
XR8    r7    b     vss  rppd w=1u l=5u b=0
.ends vd_preset_run
