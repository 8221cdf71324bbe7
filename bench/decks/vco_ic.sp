* ----------------------------------------------------------------------------
* vco_ic.sp      Start levels of the tank and varactor nodes
* ----------------------------------------------------------------------------
* Included after the fixture instance xosc. vco_settle.sp sets every level
* before the deck's transient.

.param ic_tp  = {vdd/2}   ic_tn  = {vdd/2}
.param ic_vbn = {vdd/2}   ic_vbp = {vdd/2}
.param ic_vnq = {vdd/2}   ic_vpq = {vdd/2}
.param ic_ga1 = {vdd/2}   ic_ga2 = {vdd/2}
.param ic_sb1 = {vdd/2}   ic_sb2 = {vdd/2}
.param ic_sa  = {vdd/2}   ic_gb  = {vdd/2}

.ic v(tp)={ic_tp}                   v(tn)={ic_tn}
.ic v(xosc.vbn)={ic_vbn}            v(xosc.vbp)={ic_vbp}
.ic v(xosc.xvco.vbn_quiet)={ic_vnq} v(xosc.xvco.vbp_quiet)={ic_vpq}
.ic v(xosc.xvco.ga1)={ic_ga1}       v(xosc.xvco.ga2)={ic_ga2}
.ic v(xosc.xvco.sb1)={ic_sb1}       v(xosc.xvco.sb2)={ic_sb2}
.ic v(xosc.xvco.sa)={ic_sa}         v(xosc.xvco.gb)={ic_gb}
