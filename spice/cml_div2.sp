* ----------------------------------------------------------------------------
* cml_div2.sp      CML master-slave divide-by-2
* ----------------------------------------------------------------------------
.subckt cml_div2 vdd vss ip in op on ibias scale=1

* The latch tails are switched directly by the clock, through cap_cmim, with
* no clock pair above a current source. The tank's VDD/2 common mode leaves no
* room for four stacked devices at 1.14 V. The mirror sets the tail gate bias,
* so the average current follows the bias current and the clock swing.

* ----------------------------------------------------------------------------
* Bias and clock coupling
* ----------------------------------------------------------------------------
XMB   ibias ibias vss vss sg13_lv_nmos w=1u  l=0.13u ng=1             ; 20 uA gives about 0.6 V, the tails' gate bias
XRBP  ibias gp    vss rppd w=0.5u l=20u b=0                            ; 10 kohm, high-pass near 90 MHz with the coupling cap
XRBN  ibias gn    vss rppd w=0.5u l=20u b=0                            ; same as XRBP
XCP   ip    gp    cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}     ; 150 fF, five times the tail gates, so 80% of the swing passes
XCN   in    gn    cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}     ; same as XCP

* ----------------------------------------------------------------------------
* Master latch, tracks while ip is high
* ----------------------------------------------------------------------------
XRM1  vdd mp vss rppd w=1u l={2.8u/scale} b=0                          ; 0.75 kohm, about 0.5 V a side at slow into the next stage
XRM2  vdd mn vss rppd w=1u l={2.8u/scale} b=0                          ; same as XRM1
XM1   mp  on tm  vss sg13_lv_nmos w={6u*scale}  l=0.13u ng=2           ; track pair, settles within a 78 ps half cycle
XM2   mn  op tm  vss sg13_lv_nmos w={6u*scale}  l=0.13u ng=2           ; same as XM1
XM3   mp  mn hm  vss sg13_lv_nmos w={9u*scale}  l=0.13u ng=2           ; hold pair, 6 um stayed balanced at fast, hot, 1.14 V
XM4   mn  mp hm  vss sg13_lv_nmos w={9u*scale}  l=0.13u ng=2           ; same as XM3
XM5   tm  gp vss vss sg13_lv_nmos w={12u*scale} l=0.13u ng=2           ; track tail, 2.0 mA for the stage at 0.4 V tank swing
XM6   hm  gn vss vss sg13_lv_nmos w={12u*scale} l=0.13u ng=2           ; hold tail, same as XM5

* ----------------------------------------------------------------------------
* Slave latch, tracks while in is high
* ----------------------------------------------------------------------------
XRS1  vdd op vss rppd w=1u l={2.8u/scale} b=0                          ; same as XRM1
XRS2  vdd on vss rppd w=1u l={2.8u/scale} b=0                          ; same as XRM1
XM7   op  mp ts  vss sg13_lv_nmos w={6u*scale}  l=0.13u ng=2           ; same as XM1
XM8   on  mn ts  vss sg13_lv_nmos w={6u*scale}  l=0.13u ng=2           ; same as XM1
XM9   op  on hs  vss sg13_lv_nmos w={9u*scale}  l=0.13u ng=2           ; same as XM3
XM10  on  op hs  vss sg13_lv_nmos w={9u*scale}  l=0.13u ng=2           ; same as XM3
XM11  ts  gn vss vss sg13_lv_nmos w={12u*scale} l=0.13u ng=2           ; same as XM5
XM12  hs  gp vss vss sg13_lv_nmos w={12u*scale} l=0.13u ng=2           ; same as XM5
.ends cml_div2
