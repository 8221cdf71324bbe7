* ----------------------------------------------------------------------------
* pfd_mux.sp      Edge selection for the two PFDs
* ----------------------------------------------------------------------------

.subckt pfd_mux vdd vss ref refb div divb inphase r1 d1 r2 d2

* select
XMSN    sel_n inphase vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   ; static select
XMSP    sel_n inphase vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   ; static select

* first PFD, select held at (ref, div)
* This leg repeats the switched leg gate for gate, so both PFDs see the same
* delay and every input carries two gate loads.
XR1     vdd vss ref  refb vdd     vss   r1 pfd_mux_leg
XD1     vdd vss div  divb vdd     vss   d1 pfd_mux_leg

* second PFD
XR2     vdd vss ref  refb inphase sel_n r2 pfd_mux_leg
XD2     vdd vss div  divb inphase sel_n d2 pfd_mux_leg

.ends pfd_mux

* ----------------------------------------------------------------------------
* One 2:1 NAND-NAND leg, a when s is high, b when sb is high
* ----------------------------------------------------------------------------

.subckt pfd_mux_leg vdd vss a b s sb out

* a input gate
XMAN1   na  a   xa  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; edge device on top, four units for matching
XMAN2   na  a   xa  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; edge device on top, four units for matching
XMAN3   na  a   xa  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; edge device on top, four units for matching
XMAN4   na  a   xa  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; edge device on top, four units for matching
XMAS1   xa  s   vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; static, matched units below the edge device
XMAS2   xa  s   vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; static, matched units below the edge device
XMAS3   xa  s   vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; static, matched units below the edge device
XMAS4   xa  s   vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; static, matched units below the edge device
XMAP    na  a   vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; restores na before the next edge
XMAPS   na  s   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; static, holds na high when deselected

* b input gate
XMBN1   nb  b   xb  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAN1
XMBN2   nb  b   xb  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAN2
XMBN3   nb  b   xb  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAN3
XMBN4   nb  b   xb  vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAN4
XMBS1   xb  sb  vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAS1
XMBS2   xb  sb  vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAS2
XMBS3   xb  sb  vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAS3
XMBS4   xb  sb  vss vss sg13_lv_nmos w=2.0u l=0.2u  ng=1   ; as XMAS4
XMBP    nb  b   vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; as XMAP
XMBPS   nb  sb  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; as XMAPS

* output gate
* The rising pull-ups set the edge that the PFD samples, so each is drawn as
* four unit devices to average the length mismatch.
XMOA1   out na  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; 35 fF PFD clock pin in about 30 ps
XMOA2   out na  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; 35 fF PFD clock pin in about 30 ps
XMOA3   out na  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; 35 fF PFD clock pin in about 30 ps
XMOA4   out na  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; 35 fF PFD clock pin in about 30 ps
XMOB1   out nb  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; as XMOA1
XMOB2   out nb  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; as XMOA2
XMOB3   out nb  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; as XMOA3
XMOB4   out nb  vdd vdd sg13_lv_pmos w=5.0u l=0.2u  ng=2   ; as XMOA4

* Stack halves of opposite order keep the a and b paths alike.
XMON1   out na  xo1 vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; half of the falling pull-down
XMON2   xo1 nb  vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; half of the falling pull-down
XMON3   out nb  xo2 vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; mirror half
XMON4   xo2 na  vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2   ; mirror half

.ends pfd_mux_leg
