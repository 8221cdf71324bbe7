* ----------------------------------------------------------------------------
* tspc_div2.sp      TSPC divide-by-2 with output buffer
* ----------------------------------------------------------------------------
.subckt tspc_div2 vdd vss clk q

* first stage, transparent while clk is low
XP1   n1 d   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; stacked pair, 1.5x to match the single NMOS
XP2   a  clk n1  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; same as XP1
XN1   a  d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; small, node a only needs to discharge slowly

* second stage, precharged while clk is low
XP3   b  clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1    ; precharge within the low half of 1.6 GHz at slow
XN2   b  a   n2  vss sg13_lv_nmos w=1u   l=0.13u ng=1    ; evaluate stack
XN3   n2 clk vss vss sg13_lv_nmos w=1u   l=0.13u ng=1    ; same as XN2

* third stage, toggled state fed back to d
XP4   d  b   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1    ; drives the first stage and the buffer
XN4   d  clk n3  vss sg13_lv_nmos w=1u   l=0.13u ng=1    ; evaluate stack
XN5   n3 b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1    ; same as XN4

* output buffer
XN6   qb d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; light load on the dynamic node d
XP6   qb d   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1    ; 2x for balanced edges
XN7   q  qb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1    ; drives a kit flip-flop clock pin and 30 um of wire
XP7   q  qb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1    ; 2x for balanced edges
.ends tspc_div2
