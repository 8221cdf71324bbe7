* ----------------------------------------------------------------------------
* bias_fixture.sp      Bias, varactor bias filter and tank from enable
* ----------------------------------------------------------------------------
* The wrapper deck sets en_from (the level of en before its edge at t_en),
* start_vbp and start_vbn, rest and kick (see the tank below), t_kick,
* run_step, run_max and run_stop.

* With en low the varactor bias outputs float, so the operating point finds
* no defined level for them, and the level they drift to depends on how long
* en has been low. Both outputs and their filter nodes therefore start from
* start_vbp and start_vbn.

* ----------------------------------------------------------------------------
* Supply, enable and controls
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}

* en from the logic, 50 ps edge through 1 kOhm and 200 um of route
ven   ensrc 0 pwl(0 {en_from} {t_en} {en_from} {t_en+50p} {vdd})
ren   ensrc en 1k
cwen  en    0 40f

* The pump holds both lines at VDD/2 through the loop filter while preset.
vcp   vcpsrc 0 {vdd/2}
vcn   vcnsrc 0 {vdd/2}
rcp   vcpsrc vcp 1k
rcn   vcnsrc vcn 1k
cwcp  vcp   0 40f
cwcn  vcn   0 40f

* code 0, the first code that the band search counts
vb0   b0    0 0
vb1   b1    0 0
vb2   b2    0 0

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
xbias vdd 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias

cwvcm vcm   0 20f                                        ; 100 um to the pump and comparators
cwthp thp   0 16f                                        ; 80 um to the comparators
cwthn thn   0 16f
cwvbp vbp   0 10f                                        ; 50 um to the varactor bias
cwvbn vbn   0 10f

* Current outputs that no block here uses run into stand-in mirror diodes.
xd1   ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u         ; mirror input of the pump
xd2   ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u         ; second divider tail mirror
xd3   ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u         ; spine buffer tail mirror
xd4   ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u         ; 1.6 GHz buffer tail mirror

* ----------------------------------------------------------------------------
* Oscillator, coil and first divider
* ----------------------------------------------------------------------------
xcoil tp tn 0 coil
xvco  vdd 0 tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
cwtp  tp  0 10f                                          ; 50 um from the tank to the first divider
cwtn  tn  0 10f
xdiv  vdd 0 tp tn op on ib_div1 cml_div2 scale=1
cop   op  0 10f                                          ; stands in for the second divider and buffer
con   on  0 10f

* The varactor nodes start where those levels and the control lines put
* them, because the operating point otherwise can settle on a state with the
* varactor wells far below ground.
.ic v(vbp)={start_vbp}      v(xvco.vbp_quiet)={start_vbp}
.ic v(vbn)={start_vbn}      v(xvco.vbn_quiet)={start_vbn}
.ic v(xvco.sb1)={start_vbp} v(xvco.sb2)={start_vbp}
.ic v(xvco.ga1)={start_vbn} v(xvco.ga2)={start_vbn}
.ic v(xvco.sa)={vdd/2}      v(xvco.gb)={vdd/2}

* rest across the tank holds it at rest for a settling run, where a growing
* swing would stop the wide steps. Its value is 1 GOhm for a start-up run.
rrest tp tn {rest}
ikick tn tp pwl(0 0 {t_kick} 0 {t_kick+10p} {kick} {t_kick+20p} 0)
