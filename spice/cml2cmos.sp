* ----------------------------------------------------------------------------
* cml2cmos.sp      CML to CMOS clock buffer
* ----------------------------------------------------------------------------
.subckt cml2cmos vdd vss ip in out ibias scale=1

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
XMB   ibias ibias vss vss sg13_lv_nmos w=1u          l=0.13u ng=1     ; 20 uA reference
XM1   ma    ip    ta  vss sg13_lv_nmos w={4u*scale}  l=0.13u ng=2     ; switches fully on 0.3 V a side
XM2   pa    in    ta  vss sg13_lv_nmos w={4u*scale}  l=0.13u ng=2     ; same as XM1
XM3   ta    ibias vss vss sg13_lv_nmos w={20u*scale} l=0.13u ng=4     ; 0.4 mA, works in triode at slow and cold
XM4   ma    ma    vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; mirror load, swings pa close to both rails
XM5   pa    ma    vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; same as XM4
XM6   mb    in    tb  vss sg13_lv_nmos w={4u*scale}  l=0.13u ng=2     ; opposite phase, same as XM1
XM7   pb    ip    tb  vss sg13_lv_nmos w={4u*scale}  l=0.13u ng=2     ; same as XM1
XM8   tb    ibias vss vss sg13_lv_nmos w={20u*scale} l=0.13u ng=4     ; same as XM3
XM9   mb    mb    vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; same as XM4
XM10  pb    mb    vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; same as XM4

* ----------------------------------------------------------------------------
* Inverter chain
* ----------------------------------------------------------------------------
XM11  ya pa vss vss sg13_lv_nmos w={3u*scale}  l=0.13u ng=2     ; first inverter, light load on the pair
XM12  ya pa vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; 2x for balanced edges
XM13  yb pb vss vss sg13_lv_nmos w={3u*scale}  l=0.13u ng=2     ; same as XM11
XM14  yb pb vdd vdd sg13_lv_pmos w={6u*scale}  l=0.13u ng=2     ; same as XM12

* The mirror makes one edge of each pair output later than the other. Weak
* cross-coupled inverters pull both phases to a common crossing, which takes
* most of that delay out of the duty cycle.
XM15  yb ya vss vss sg13_lv_nmos w={1u*scale}  l=0.13u ng=1     ; a third of the path, so it aligns without latching
XM16  yb ya vdd vdd sg13_lv_pmos w={2u*scale}  l=0.13u ng=1     ; same ratio
XM17  ya yb vss vss sg13_lv_nmos w={1u*scale}  l=0.13u ng=1     ; same as XM15
XM18  ya yb vdd vdd sg13_lv_pmos w={2u*scale}  l=0.13u ng=1     ; same as XM16

XM19  za ya vss vss sg13_lv_nmos w={7u*scale}  l=0.13u ng=4     ; taper of about 2.5
XM20  za ya vdd vdd sg13_lv_pmos w={14u*scale} l=0.13u ng=4     ; 2x for balanced edges
XM21  zb yb vss vss sg13_lv_nmos w={7u*scale}  l=0.13u ng=4     ; same as XM19
XM22  zb yb vdd vdd sg13_lv_pmos w={14u*scale} l=0.13u ng=4     ; same as XM20
XM23  zb za vss vss sg13_lv_nmos w={2u*scale}  l=0.13u ng=1     ; same ratio as XM15
XM24  zb za vdd vdd sg13_lv_pmos w={4u*scale}  l=0.13u ng=2     ; same ratio as XM16
XM25  za zb vss vss sg13_lv_nmos w={2u*scale}  l=0.13u ng=1     ; same as XM23
XM26  za zb vdd vdd sg13_lv_pmos w={4u*scale}  l=0.13u ng=2     ; same as XM24

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XM27  out   za vss vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8   ; full swing into 130 fF of spine at slow
XM28  out   za vdd vdd sg13_lv_pmos w={32u*scale} l=0.13u ng=16  ; 2x for balanced edges
XM29  dummy zb vss vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8   ; dummy, so both phases carry the same load
XM30  dummy zb vdd vdd sg13_lv_pmos w={32u*scale} l=0.13u ng=16  ; same as XM29
.ends cml2cmos
