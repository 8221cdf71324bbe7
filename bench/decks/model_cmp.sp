* ----------------------------------------------------------------------------
* model_cmp.sp      Drift comparator decision on held lines
* ----------------------------------------------------------------------------
* The wrapper deck sets the line voltages vdh (high instance) and vdl (low
* instance). The strobe runs four times faster than the logic's, and the
* decision after the second strobe is read.

vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
ven  en   0 {vdd}

* bias, other consumers as mirror diodes
xbias vdd 0 en ib0 ib1 ib2 ib3 ib4 vcm vbp vbn thp thn bias
XMl0 ib0 ib0 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; pump mirror input
XMl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; divider tail mirror input
XMl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1       ; buffer tail mirror input
XMl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Cwthp thp 0 16f
Cwthn thn 0 16f

* lines of each instance
Vph vph 0 {vdd/2+vdh/2}
Vnh vnh 0 {vdd/2-vdh/2}
Vpl vpl 0 {vdd/2+vdl/2}
Vnl vnl 0 {vdd/2-vdl/2}

* strobe through 50 Ohm with 30 ps edges
Vst  sts 0 pulse(0 {vdd} 10n 30p 30p 80n 160n)
Rst  sts strobe 50
Cwst strobe 0 10f

xhigh vddc 0 vph vnh thp thn strobe outh drift_comp
xlow  vddc 0 vpl vnl thn thp strobe outl drift_comp
Cwoh outh 0 10f
Cwol outl 0 10f

* Gear integration, because a decision close to the trip point can stall
* the trapezoidal rule at the strobe edge.
.options method=gear reltol=1e-4
.tran 20p 250n 0 1n
.meas tran high find v(outh) at=245n
.meas tran low  find v(outl) at=245n
