* ----------------------------------------------------------------------------
* osc_core_fixture.sp      Oscillator with the core's tank load
* ----------------------------------------------------------------------------
* Needs spice/pll_core.sp and the standard cells in the deck.

.subckt osc_core_fixture vdd vss vcp vcn b0 b1 b2 tp tn

* The core supply runs through a 0 V source so that the benches can read the
* core current alone as i(v.xNAME.vcore).
vcore vdd vddc dc 0

* ----------------------------------------------------------------------------
* Tank and the core's first stages
* ----------------------------------------------------------------------------
xcoil  tp tn vss coil
xvco   vddc vss tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
xfront vdd vss tp tn ib_div1 ib_div2 ib_buf1 d2p d2n clkout clock_front

* ----------------------------------------------------------------------------
* Loads of the first stages
* ----------------------------------------------------------------------------
* The spine is the benches' own: 500 um of route and four clock buffers.
* The 1.6 GHz buffer's input is 5 to 7 fF a side over its common-mode
* range. The stages after it cannot reach the tank, and with the whole
* chain in their place the tank ran within 0.01 MHz of this fixture.
cwsp  clkout vss 100f
xsb1  sb1 clkout vdd vss sg13g2_buf_8
xsb2  sb2 clkout vdd vss sg13g2_buf_8
xsb3  sb3 clkout vdd vss sg13g2_buf_8
xsb4  sb4 clkout vdd vss sg13g2_buf_8
csb1  sb1 vss 20f
csb2  sb2 vss 20f
csb3  sb3 vss 20f
csb4  sb4 vss 20f
cd2p  d2p vss 6f
cd2n  d2n vss 6f

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* en is tied high. Outputs the fixture does not use run into stand-in
* mirror diodes, so each mirror sits at its working drain voltage.
xbias vdd vss vdd ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
xd1   ib_cp   ib_cp   vss vss sg13_lv_nmos w=2u l=1u       ; mirror input of the pump
xd4   ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=1u       ; 1.6 GHz buffer tail mirror

.ends osc_core_fixture
