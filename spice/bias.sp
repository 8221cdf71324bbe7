* ----------------------------------------------------------------------------
* bias.sp      Reference current, mid-rail, thresholds and varactor bias
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn

* ----------------------------------------------------------------------------
* Divider: thp, vcm, thn
* ----------------------------------------------------------------------------
* Segments of 17, 7, 7 and 17 equal lengths place thp and thn 7/48 of VDD
* (0.175 V at 1.2 V) either side of vcm. thp doubles as the reference
* voltage, so every current below is proportional to VDD over rppd.
XRD1  vdd  thp  vss rppd w=1u l=85u b=0                  ; 17 units, 20 uA string at 1.2 V
XRD2  thp  vcm  vss rppd w=1u l=35u b=0                  ; 7 units
XRD3  vcm  thn  vss rppd w=1u l=35u b=0                  ; 7 units
XRD4  thn  dfoot vss rppd w=1u l=85u b=0                 ; 17 units
XMD   dfoot en  vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; about 0.3% of the string when on

* ----------------------------------------------------------------------------
* Reference loop
* ----------------------------------------------------------------------------
* The amplifier tail is fed by its own resistor, so the loop has no
* zero-current state and needs no separate start-up path.
XRT   vdd  tb   vss rppd w=0.5u l=120u b=0               ; about 10 uA of tail bias
XMTD  tb   tb   tfoot vss sg13_lv_nmos w=2u l=1u         ; tail mirror diode
XMTE  tfoot en  vss vss sg13_lv_nmos w=2u l=0.13u        ; enable
XMT   tail tb   tfoot vss sg13_lv_nmos w=2u l=1u         ; 1:1 tail
XM1   oa   fb   tail vss sg13_lv_nmos w=8u l=1u ng=2     ; weak inversion at ss -40C, keeps tail headroom
XM2   pg   thp  tail vss sg13_lv_nmos w=8u l=1u ng=2
XM3   oa   oa   vdd  vdd sg13_lv_pmos w=4u l=1u          ; load mirror
XM4   pg   oa   vdd  vdd sg13_lv_pmos w=4u l=1u
XCC   pg   vdd  cap_cmim w=18u l=18u                     ; 0.5 pF, dominant pole on the mirror gate
XMREF fb   pg   vdd  vdd sg13_lv_pmos w=16u l=2u ng=4    ; 20 uA at tt into XRREF
XRREF fb   vss  vss rppd w=0.5u l=74u b=0                ; 37 kOhm, thp sets 20.8 uA at tt
XMOFF pg   en   vdd  vdd sg13_lv_pmos w=1u l=0.13u       ; en low holds every mirror off

* ----------------------------------------------------------------------------
* Current outputs, 20 uA each
* ----------------------------------------------------------------------------
XMO1  ib_cp   pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4    ; matched to XMREF
XMO2  ib_div1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMO3  ib_div2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMO4  ib_buf1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMO5  ib_buf2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* ----------------------------------------------------------------------------
* Varactor bias
* ----------------------------------------------------------------------------
* vbn = I*Rs + Vgs and vbp = VDD - I*Rs - Vgs, with Vgs from varactor
* replicas, so Vx = vbn - vcm = vcm - vbp follows the varactor threshold
* over process. Vx is about 0.28 V at tt.
* The replicas are narrower than a varactor finger, so that they run at the
* current density where Vgs is flat with temperature (within 3 mV from -40
* to 105 C at every corner). At a finger's density Vx fell by 32 mV from
* -40 to 105 C at fast, which added 25 MHz to the oscillator's drift.
XMRN  xn   xn   sn   sn   sg13_lv_nmos w=0.8u l=0.5u rfmode=1 ; varactor replica, zero temperature coefficient
XMBN  xn   pg   vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4
XRSN  sn   vss  vss  rppd w=0.5u l=30.6u b=0             ; offset resistor Rs, 1 um longer for the buffer offset
XISN  sn   vdd  vss  isolbox w=7u l=7u                    ; one finger, tie and ring spacing

XRSP  vdd  tq   vss  rppd w=0.5u l=29.6u b=0             ; offset resistor Rs
XMRP  tq   tq   vbp  vbp  sg13_lv_nmos w=0.8u l=0.5u rfmode=1 ; as XMRN
XISP  vbp  vdd  vss  isolbox w=7u l=7u                    ; as XISN
XMSP  vbp  nd   vss  vss  sg13_lv_nmos w=4u l=2u         ; 20 uA sink
XMBD  nd   pg   vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4
XMND  nd   nd   vss  vss  sg13_lv_nmos w=4u l=2u         ; sized with XMSP so both stacks carry equal current

* Operating-point hint, not a device. The two replica wells put reverse
* diodes on sn and vbp, and from a cold start ngspice's operating point can
* land with sn near -7 V, which no path can reach, or fail at ff and -40 C
* with the vbp well's diode as its trouble node. Newton started from the
* working levels at tt (over the corners sn lies at 0.29 to 0.34 V, tq at
* 0.86 to 0.93 V and vbp at 0.27 to 0.39 V) finds the true state, and with
* en low it moves on from there.
.nodeset v(sn)=0.32 v(xn)=0.89 v(tq)=0.90 v(vbp)=0.33

* vbn buffer
* The degenerated replica node xn has about 25 kOhm, and the varactor
* coupling nodes hang about 4 pF on vbn, which left a 100 ns drift after
* every change of tank amplitude. A unity-gain stage drives vbn instead.
XMU1  ou   xn   tu   vss  sg13_lv_nmos w=8u l=1u ng=2    ; input pair
XMU2  vbn  vbn  tu   vss  sg13_lv_nmos w=8u l=1u ng=2
XMU3  ou   ou   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=8   ; load mirror, low Vsg keeps XMU1 saturated
XMU4  vbn  ou   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=8
XMUT  tu   nd   vss  vss  sg13_lv_nmos w=16u l=2u ng=2   ; 80 uA tail, about 5 ns on the coupling nodes

XCBN  vbn  vss  cap_cmim w=18u l=18u                     ; 0.5 pF filter
XCBP  vbp  vss  cap_cmim w=18u l=18u

.ends bias
