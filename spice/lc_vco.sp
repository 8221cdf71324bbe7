* ----------------------------------------------------------------------------
* lc_vco.sp      Complementary LC oscillator core, bank and varactors
* ----------------------------------------------------------------------------
* Frequency falls as the code b2 b1 b0 rises and rises with VCP - VCN.

.subckt lc_vco vdd vss tp tn vcp vcn vbp vbn b0 b1 b2

* ----------------------------------------------------------------------------
* Cross-coupled core
* ----------------------------------------------------------------------------
* The 0.16 um length sits past the reverse short-channel peak, so the
* threshold is lower than at minimum length and the slow cold start-up
* margin is reached with less capacitance on the tank.
XMN1  tp tn vss vss sg13_lv_nmos w=65u  l=0.16u ng=26    ; gm 2.5x coil loss at ss -40C 1.14V
XMN2  tn tp vss vss sg13_lv_nmos w=65u  l=0.16u ng=26    ; matched to XMN1
XMP1  tp tn vdd vdd sg13_lv_pmos w=130u l=0.16u ng=52    ; twice XMN1, centres tp tn near VDD/2
XMP2  tn tp vdd vdd sg13_lv_pmos w=130u l=0.16u ng=52    ; matched to XMP1

* ----------------------------------------------------------------------------
* Capacitor bank, binary weighted
* ----------------------------------------------------------------------------
XB0   vdd vss tp tn b0 lc_vco_unit                       ; LSB, about 95 MHz
XB1A  vdd vss tp tn b1 lc_vco_unit
XB1B  vdd vss tp tn b1 lc_vco_unit
XB2A  vdd vss tp tn b2 lc_vco_unit
XB2B  vdd vss tp tn b2 lc_vco_unit
XB2C  vdd vss tp tn b2 lc_vco_unit
XB2D  vdd vss tp tn b2 lc_vco_unit

* ----------------------------------------------------------------------------
* Varactor bias filter
* ----------------------------------------------------------------------------
* A VD step carries charge through the varactors onto their bias nodes,
* opposite on the two pairs. The floating capacitors hold vbp - vbn, which
* is what the tank sees, at a quarter of the area of grounded ones, and the
* grounded pair takes the common charge that the swing moves at start-up.
XRQP  vbp vbp_quiet vss rppd w=0.5u l=77.6u b=0          ; 40 kOhm, 33 kHz with the capacitors and the bias outputs
XRQN  vbn vbn_quiet vss rppd w=0.5u l=77.6u b=0
XCQP  vbp_quiet vss cap_cmim w=81.6u l=81.6u             ; 10 pF, common corner near 200 kHz
XCQN  vbn_quiet vss cap_cmim w=81.6u l=81.6u
XCQ1  vbp_quiet vbn_quiet cap_cmim w=81.6u l=81.6u       ; 4 x 10 pF floating, 1.3 mV of vbp - vbn a 0.35 V step
XCQ2  vbn_quiet vbp_quiet cap_cmim w=81.6u l=81.6u       ; halves anti-parallel, one bottom plate a node
XCQ3  vbp_quiet vbn_quiet cap_cmim w=81.6u l=81.6u
XCQ4  vbn_quiet vbp_quiet cap_cmim w=81.6u l=81.6u

* ----------------------------------------------------------------------------
* Varactor A, control on the body side
* ----------------------------------------------------------------------------
* The shared node sa is a virtual ground for the tank swing, so vcp drives
* it through a small resistor and the control input has no low pole.
XCA1  tp  ga1 cap_cmim w=31.6u l=31.6u                   ; coupling, small series loss of tuning
XCA2  tn  ga2 cap_cmim w=31.6u l=31.6u
XRA1  ga1 vbn_quiet vss rppd w=0.5u l=10u b=0            ; 5 kOhm, 10 ns bias settling, 8% of coil loss
XRA2  ga2 vbn_quiet vss rppd w=0.5u l=10u b=0
XRA   sa  vcp vss rppd w=0.5u l=4u b=0                   ; 2 kOhm, control pole far above the loop
XVA1  sa  ga1 sa  sa  sg13_lv_nmos w=40u l=0.5u ng=20 rfmode=1 ; sets Kvco with XVB1
XVA2  sa  ga2 sa  sa  sg13_lv_nmos w=40u l=0.5u ng=20 rfmode=1

* isolated p-well of both A devices on the control line, n-ring at the supply
XISA  sa  vdd vss isolbox w=24u l=14u                    ; two 20-finger devices and ring spacing

* ----------------------------------------------------------------------------
* Varactor B, control on the gate
* ----------------------------------------------------------------------------
XCB1  tp  sb1 cap_cmim w=35u l=35u                       ; above XCA, so the well's load on sb1 costs no tuning
XCB2  tn  sb2 cap_cmim w=35u l=35u
XRB1  sb1 vbp_quiet vss rppd w=0.5u l=10u b=0
XRB2  sb2 vbp_quiet vss rppd w=0.5u l=10u b=0
XRB   gb  vcn vss rppd w=0.5u l=4u b=0
XVB1  sb1 gb  sb1 sb1 sg13_lv_nmos w=42u l=0.5u ng=21 rfmode=1 ; XVA1 and one finger for the well's load
XVB2  sb2 gb  sb2 sb2 sg13_lv_nmos w=42u l=0.5u ng=21 rfmode=1

* isolated p-wells on the two tank-side bodies, n-rings at the supply
XISB1 sb1 vdd vss isolbox w=25u l=9u                     ; one 21-finger row of 18.8 um, pair A's ring spacing
XISB2 sb2 vdd vss isolbox w=25u l=9u

.ends lc_vco

* ----------------------------------------------------------------------------
* Bank unit
* ----------------------------------------------------------------------------
* The switch terminals are pulled to the inverted bit, so an open switch
* sits with its source and drain at VDD and stays off on the tank swing.
.subckt lc_vco_unit vdd vss tp tn b

* bit inverter
XMI1  bb  b   vss vss sg13_lv_nmos w=0.5u l=0.13u        ; drives only the two pull resistors
XMI2  bb  b   vdd vdd sg13_lv_pmos w=1u   l=0.13u

* switched pair
XCU1  tp  x   cap_cmim w=5.16u l=5.16u                   ; 40 fF, one LSB step with XCU2
XCU2  tn  y   cap_cmim w=5.16u l=5.16u
XMS   x   b   y   vss sg13_lv_nmos w=8u l=0.13u ng=4     ; 85 ohm on, unit Q about 15 at 6.4 GHz
XRX   x   bb  vss rppd w=0.5u l=20u b=0                  ; 10 kOhm pull to the inverted bit
XRY   y   bb  vss rppd w=0.5u l=20u b=0

.ends lc_vco_unit
