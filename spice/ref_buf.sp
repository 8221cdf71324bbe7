* ----------------------------------------------------------------------------
* ref_buf.sp      Balanced reference buffer and 100 MHz logic clock
* ----------------------------------------------------------------------------

.subckt ref_buf vdd vss refin ref refb clk100 div_rst_n div_start_n

* input stage
XMI0N   x     refin vss vss sg13_lv_nmos w=2.0u  l=0.13u ng=1   ; about 10 fF on the 50 ohm line
XMI0P   x     refin vdd vdd sg13_lv_pmos w=4.66u l=0.13u ng=2   ; trimmed to centre the ref to refb spacing over the corners

* true branch
XMA1N   a1    x     vss vss sg13_lv_nmos w=2.0u  l=0.13u ng=1   ; same stage as the input
XMA1P   a1    x     vdd vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2   ; same stage as the input
XMA2N   a2    a1    vss vss sg13_lv_nmos w=2.0u  l=0.13u ng=1   ; same stage as the input
XMA2P   a2    a1    vdd vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2   ; same stage as the input

* complement branch
* The pass gate stands in for the extra inverter of the true branch.
XMTN    b1    vdd   x     vss sg13_lv_nmos w=2.0u  l=0.13u ng=1   ; about one inverter delay
XMTP    b1    vss   x     vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2   ; about one inverter delay
XMB2N   b2    b1    vss   vss sg13_lv_nmos w=2.0u  l=0.13u ng=1   ; as XMA2N
XMB2P   b2    b1    vdd   vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2   ; as XMA2P

* cross-coupled pair
* Aligns the crossings of a2 and b2, so what is left of the branch mismatch
* is halved at each edge.
XMXAN   a2    b2    vss   vss sg13_lv_nmos w=1.0u  l=0.13u ng=1   ; half the branch strength
XMXAP   a2    b2    vdd   vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; half the branch strength
XMXBN   b2    a2    vss   vss sg13_lv_nmos w=1.0u  l=0.13u ng=1   ; half the branch strength
XMXBP   b2    a2    vdd   vdd sg13_lv_pmos w=2.0u  l=0.13u ng=1   ; half the branch strength

* output drivers
XMORN   ref   a2    vss   vss sg13_lv_nmos w=4.0u  l=0.15u ng=2   ; two mux gates and 20 fF of route
XMORP   ref   a2    vdd   vdd sg13_lv_pmos w=8.0u  l=0.15u ng=4   ; two mux gates and 20 fF of route
XMOBN   refb  b2    vss   vss sg13_lv_nmos w=4.0u  l=0.15u ng=2   ; as XMORN
XMOBP   refb  b2    vdd   vdd sg13_lv_pmos w=8.0u  l=0.15u ng=4   ; as XMORP

* 100 MHz logic clock
XFF100  clk100 c100n ref  c100n vdd vdd vss sg13g2_dfrbp_1

* divider release on the falling reference edge
* The logic releases div_rst_n a clk100 edge after a rising reference edge.
* Taken again on refb, the release reaches the divider half a period later at
* a delay set here rather than by the logic, and the first feedback edge
* falls near the next rising reference edge. The flip-flop also gives refb
* the same clock pin as ref.
XFFREL  div_start_n relb refb div_rst_n div_rst_n vdd vss sg13g2_dfrbp_1

.ends ref_buf
