* ----------------------------------------------------------------------------
* osc_fixture.sp      Oscillator, coil, bias and first divider
* ----------------------------------------------------------------------------

.subckt osc_fixture vdd vss vcp vcn b0 b1 b2 tp tn

* The core supply runs through a 0 V source so that the benches can read the
* core current alone as i(v.xNAME.vcore).
vcore vdd vddc dc 0

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
xcoil tp tn vss coil
xvco  vddc vss tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
cwtp  tp  vss 10f                                        ; 50 um from the tank to the first divider
cwtn  tn  vss 10f

* ----------------------------------------------------------------------------
* First divider
* ----------------------------------------------------------------------------
xdiv  vdd vss tp tn op on ib_div1 cml_div2 scale=1
cop   op  vss 10f                                        ; stands in for the second divider and buffer
con   on  vss 10f

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* en is tied high. Outputs the fixture does not use run into stand-in
* mirror diodes, so each mirror sits at its working drain voltage.
xbias vdd vss vdd ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
xd1   ib_cp   ib_cp   vss vss sg13_lv_nmos w=2u l=1u       ; mirror input of the pump
xd2   ib_div2 ib_div2 vss vss sg13_lv_nmos w=2u l=1u       ; second divider tail mirror
xd3   ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=1u       ; spine buffer tail mirror
xd4   ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=1u       ; 1.6 GHz buffer tail mirror

.ends osc_fixture
