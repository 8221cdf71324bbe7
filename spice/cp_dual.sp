* ----------------------------------------------------------------------------
* cp_dual.sp      Dual cascode charge pump with common-mode feedback
* ----------------------------------------------------------------------------

.subckt cp_dual vdd vss up1 dn1 up2 dn2 vcp vcn vcm ibias en preset prep pren

* ----------------------------------------------------------------------------
* Bias references
* ----------------------------------------------------------------------------
* Each reference is a self-biased low-voltage cascode. The rppd drop I*R is
* about 0.2 V and stays flat over the corners, because ibias follows 1/R of
* the same rppd, so the bottom devices keep their headroom.

* input reference, 20 uA
XRn    ibias nbg   vss  rppd w=1u l=38.7u b=0                 ; 10 kOhm, 0.2 V cascode offset
XMnc0  nbg   ibias n0   vss sg13_lv_nmos w=8u l=0.25u ng=4    ; cascode, 4 unit fingers
XMn0   n0    nbg   vss  vss sg13_lv_nmos w=8u l=0.5u  ng=4    ; mirror unit 2u/0.5u, 5 uA a finger

* source reference, 20 uA pulled from the PMOS cascode
XMnc1  pbc   ibias n1   vss sg13_lv_nmos w=8u l=0.25u ng=4    ; same as the input reference
XMn1   n1    nbg   vss  vss sg13_lv_nmos w=8u l=0.5u  ng=4
XRp    pbg   pbc   vss  rppd w=1u l=38.7u b=0                 ; 10 kOhm, 0.2 V cascode offset
XMpc0  pbg   pbc   p0   vdd sg13_lv_pmos w=16u l=0.25u ng=4    ; cascode, 4 unit fingers
XMp0   p0    pbg   vdd  vdd sg13_lv_pmos w=16u l=0.5u  ng=4    ; mirror unit 4u/0.5u, 5 uA a finger

* sink reference, 20 uA fixed plus the signed trim of the common-mode amplifier
XMpf   f0    pbg   vdd  vdd sg13_lv_pmos w=16u l=0.5u  ng=4    ; 4 of 4 fingers, whole nominal sink
XMpfc  sbc   pbc   f0   vdd sg13_lv_pmos w=16u l=0.25u ng=4    ; cascode as in the source reference
XRs    sbc   sbg   vss  rppd w=1u l=38.7u b=0                 ; 10 kOhm, 0.2 V cascode offset
XMsc0  sbg   sbc   s0   vss sg13_lv_nmos w=8u l=0.25u ng=4    ; as the input reference
XMs0   s0    sbg   vss  vss sg13_lv_nmos w=8u l=0.5u  ng=4

* bias decoupling
XCbn   nbg   vss   cap_cmim w=14u l=14u                       ; 0.3 pF, against switch kickback
XCbp   pbg   vdd   cap_cmim w=14u l=14u
XCbpc  pbc   vdd   cap_cmim w=14u l=14u
XCbs   sbg   vss   cap_cmim w=14u l=14u
XCbsc  sbc   vss   cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* averager
* A common step reaches avg only a quarter at once through XCa1 and XCa2,
* and the rest over about 2.5 us through the halves against their own
* substrate capacitance. Bypass capacitors that passed nine tenths of it
* would put 0.7 pF across the lines, three times the loop filter's C2, so
* they stay small.
XRa1   vcp   avg   vss  rhigh w=0.5u l=3400u b=0              ; 11 MOhm a side at tt, 16 nA across the lines at VD = +-0.35 V
XRa2   vcn   avg   vss  rhigh w=0.5u l=3400u b=0
XCa1   vcp   avg   cap_cmim w=5.7u l=5.7u                     ; 50 fF, bypasses the averager pole
XCa2   vcn   avg   cap_cmim w=5.7u l=5.7u

* error amplifier
* Its output current is the difference of the two halves, so the tail
* current sets only the gain and not the nominal sink current.
XMct   ct    nbg   vss  vss sg13_lv_nmos w=8u l=0.5u  ng=4    ; 20 uA tail, trim range +-100 %
XMca   ca    avg   ct   vss sg13_lv_nmos w=16u l=0.5u ng=4    ; weak inversion, about 280 uS
XMcb   sbc   vcm   ct   vss sg13_lv_nmos w=16u l=0.5u ng=4
XMla   ca    ca    vdd  vdd sg13_lv_pmos w=4u l=0.5u  ng=1    ; diode load, 10 uA
XMlb   sbc   ca    vdd  vdd sg13_lv_pmos w=4u l=0.5u  ng=1    ; a high common mode raises the sink

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The source line switch takes the NAND output and its dump twin the next
* stage. The sink line switch takes that stage and its dump twin a third,
* so every line switch closes before its twin opens and no cascode node
* empties into a line. The sink stage has a weak pull-up that trims the sink
* on-time to the source on-time, to within 1.5 fC a pulse over the corners.
* up1, source of pump 1
XMu1g1  u1b   up1   xu1   vss sg13_lv_nmos w=4u l=0.13u ng=1    ; stacked pull-down, passes 150 ps at ss
XMu1g2  xu1   en    vss  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMu1g3  u1b   up1   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMu1g4  u1b   en    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMu1g5  u1t   u1b   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1    ; drives the dump twin
XMu1g6  u1t   u1b   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

* dn1, sink of pump 1
XMd1g1  d1b   dn1   xd1   vss sg13_lv_nmos w=4u l=0.13u ng=1
XMd1g2  xd1   en    vss  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMd1g3  d1b   dn1   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd1g4  d1b   en    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd1g5  d1t   d1b   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMd1g6  d1t   d1b   vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  ; weak pull-up, balances the on-times
XMd1g7  d1c   d1t   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1    ; sink dump gate, one stage after the line gate
XMd1g8  d1c   d1t   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

* up2, sink of pump 2
XMu2g1  u2b   up2   xu2   vss sg13_lv_nmos w=4u l=0.13u ng=1
XMu2g2  xu2   en    vss  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMu2g3  u2b   up2   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMu2g4  u2b   en    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMu2g5  u2t   u2b   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMu2g6  u2t   u2b   vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
XMu2g7  u2c   u2t   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMu2g8  u2c   u2t   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

* dn2, source of pump 2
XMd2g1  d2b   dn2   xd2   vss sg13_lv_nmos w=4u l=0.13u ng=1
XMd2g2  xd2   en    vss  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMd2g3  d2b   dn2   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd2g4  d2b   en    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMd2g5  d2t   d2b   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMd2g6  d2t   d2b   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1

* preset inverter
XMr1   pre_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum, static signal
XMr2   pre_b preset vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Pump 1 on vcp: up1 sources, dn1 sinks
* ----------------------------------------------------------------------------
XMps1  pa1   pbg   vdd  vdd sg13_lv_pmos w=56u l=0.5u  ng=14   ; 14:4 of 20 uA gives 70 uA, bandwidth window at the highest Kvco
XMpcs1 a1    pbc   pa1  vdd sg13_lv_pmos w=56u l=0.25u ng=14   ; cascode, same finger ratio
XMsw1  vcp   u1b   a1   vdd sg13_lv_pmos w=8u l=0.13u ng=2    ; under 0.1 V at 70 uA, inside the 0.395 V stack
XMsd1  dump1 u1t   a1   vdd sg13_lv_pmos w=8u l=0.13u ng=2    ; steering twin

XMns1  na1   sbg   vss  vss sg13_lv_nmos w=28u l=0.5u  ng=14   ; 14:4 of 20 uA gives 70 uA
XMncs1 k1    sbc   na1  vss sg13_lv_nmos w=28u l=0.25u ng=14   ; cascode, same finger ratio
XMsw2  vcp   d1t   k1   vss sg13_lv_nmos w=4u l=0.13u ng=2    ; under 0.1 V at 70 uA, inside the 0.395 V stack
XMsd2  dump1 d1c   k1   vss sg13_lv_nmos w=4u l=0.13u ng=2    ; steering twin

* dump buffer, a unity-gain follower holding dump1 at vcp
XMot1  ot1   nbg   vss  vss sg13_lv_nmos w=12u l=0.5u  ng=6   ; 30 uA tail, covers the worst trim
XMoi1  om1   vcp   ot1  vss sg13_lv_nmos w=16u l=0.5u ng=4    ; low Vgs for a 0.4 V input
XMof1  dump1 dump1 ot1  vss sg13_lv_nmos w=16u l=0.5u ng=4    ; matches the input device
XMom1  om1   om1   vdd  vdd sg13_lv_pmos w=6u l=0.5u  ng=3    ; mirror load, 15 uA
XMoo1  dump1 om1   vdd  vdd sg13_lv_pmos w=6u l=0.5u  ng=3
XCd1   dump1 vss   cap_cmim w=14u l=14u                       ; 0.3 pF holds dump1 through short pulses

* ----------------------------------------------------------------------------
* Pump 2 on vcn: up2 sinks, dn2 sources
* ----------------------------------------------------------------------------
XMps2  pa2   pbg   vdd  vdd sg13_lv_pmos w=56u l=0.5u  ng=14   ; as pump 1
XMpcs2 a2    pbc   pa2  vdd sg13_lv_pmos w=56u l=0.25u ng=14
XMsw3  vcn   d2b   a2   vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMsd3  dump2 d2t   a2   vdd sg13_lv_pmos w=8u l=0.13u ng=2

XMns2  na2   sbg   vss  vss sg13_lv_nmos w=28u l=0.5u  ng=14
XMncs2 k2    sbc   na2  vss sg13_lv_nmos w=28u l=0.25u ng=14
XMsw4  vcn   u2t   k2   vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsd4  dump2 u2c   k2   vss sg13_lv_nmos w=4u l=0.13u ng=2

XMot2  ot2   nbg   vss  vss sg13_lv_nmos w=12u l=0.5u  ng=6   ; as pump 1
XMoi2  om2   vcn   ot2  vss sg13_lv_nmos w=16u l=0.5u ng=4
XMof2  dump2 dump2 ot2  vss sg13_lv_nmos w=16u l=0.5u ng=4
XMom2  om2   om2   vdd  vdd sg13_lv_pmos w=6u l=0.5u  ng=3
XMoo2  dump2 om2   vdd  vdd sg13_lv_pmos w=6u l=0.5u  ng=3
XCd2   dump2 vss   cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Preset to the vd_preset levels
* ----------------------------------------------------------------------------
XMq1   vcp   preset prep vss sg13_lv_nmos w=2u l=0.13u ng=1   ; C1 within 1 mV 3.7 us after a step to k = 7, tt
XMq2   vcp   pre_b  prep vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; twice the NMOS for equal charge
XMq3   vcn   preset pren vss sg13_lv_nmos w=2u l=0.13u ng=1
XMq4   vcn   pre_b  pren vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends cp_dual
