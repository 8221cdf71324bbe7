* ----------------------------------------------------------------------------
* skew_dff.sp      Matched TSPC flip-flop with reset and set
* ----------------------------------------------------------------------------

.subckt skew_dff vdd vss clk d rst set q qb

* input stage, transparent while clk is low
XM1   p1  d    vdd vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; charges n1 within half a 400 MHz period at ss
XM2   n1  clk  p1  vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; n1 must outweigh the gate of XM5 against charge sharing
XM3   n1  d    vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1   ; off the timing path

* precharged stage
XM4R  pr  rst  vdd vdd sg13_lv_pmos w=3.0u  l=0.13u ng=1   ; cuts the precharge while reset is held
XM4   n2  clk  pr  vdd sg13_lv_pmos w=3.0u  l=0.13u ng=1   ; precharges the wide n2 node in the clock low phase
XM6   n2  clk  y   vss sg13_lv_nmos w=4.0u  l=0.13u ng=2   ; clocked device on top keeps n1 off the falling n2
XM5   y   n1   vss vss sg13_lv_nmos w=4.0u  l=0.13u ng=2   ; matches XM6
XM4K  n2  m    vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak keeper, holds n2 while m falls
XM5R  n2  rst  vss vss sg13_lv_nmos w=6.0u  l=0.13u ng=3   ; reset pulls n2 low within 30 ps

* clocked output stage
XM7   m   n2   vdd vdd sg13_lv_pmos w=20.0u l=0.13u ng=10  ; sets the reset-to-q delay of the PFD

* The kit draws one length error for each instance, whatever its width, so
* every rising-path device is split into unit instances at 0.2 um.
XM8A  m   clk  z   vss sg13_lv_nmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching
XM8B  m   clk  z   vss sg13_lv_nmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching
XM8C  m   clk  z   vss sg13_lv_nmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching
XM8D  m   clk  z   vss sg13_lv_nmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching
XM9A  z   n2   vss vss sg13_lv_nmos w=2.5u  l=0.2u  ng=1   ; static during the edge, half the clocked width
XM9B  z   n2   vss vss sg13_lv_nmos w=2.5u  l=0.2u  ng=1   ; static during the edge, half the clocked width
XM9C  z   n2   vss vss sg13_lv_nmos w=2.5u  l=0.2u  ng=1   ; static during the edge, half the clocked width
XM9D  z   n2   vss vss sg13_lv_nmos w=2.5u  l=0.2u  ng=1   ; static during the edge, half the clocked width

* Set overrides the output stage by ratio, so it may be asserted only while
* clk is low and n2 is precharged.
XM8S  m   set  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; only fights leakage

* output driver
XMQNA q   m    vss vss sg13_lv_nmos w=4.0u  l=0.2u  ng=2   ; 30 fF falls in about 35 ps
XMQNB q   m    vss vss sg13_lv_nmos w=4.0u  l=0.2u  ng=2   ; 30 fF falls in about 35 ps
XMQPA q   m    vdd vdd sg13_lv_pmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching, 30 fF load
XMQPB q   m    vdd vdd sg13_lv_pmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching, 30 fF load
XMQPC q   m    vdd vdd sg13_lv_pmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching, 30 fF load
XMQPD q   m    vdd vdd sg13_lv_pmos w=5.0u  l=0.2u  ng=2   ; clock-to-q matching, 30 fF load

* feedback output, kept off q
XMKN  k   m    vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1   ; small load on m
XMKP  k   m    vdd vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; small load on m
XMBN  qb  k    vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1   ; drives one data input
XMBP  qb  k    vdd vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; drives one data input

.ends skew_dff
