* ----------------------------------------------------------------------------
* spur_filter.sp      Line transfer from pump current to VD
* ----------------------------------------------------------------------------
* The wrapper drives the code bits b0 to b2, and alters the held line
* voltages and the pump and oscillator links (1 mOhm, or 1 GOhm to leave a
* part out) between its .ac runs.

xlf     vcp vcn vcpo vcno 0 loop_filter

* wire loads
Cwvcp   vcp     0 20f
Cwvcn   vcn     0 20f
Cwvcpo  vcpo    0 40f
Cwvcno  vcno    0 40f

* floating test current into vcp and out of vcn
Iac     vcn     vcp dc 0 ac 1

* The pump currents are read on held lines, so the pump's own output
* admittance belongs to this transfer. The pump sits idle on its bias with
* the lines held at DC through 1 H, which is open at 200 MHz.
Vdd     vdd     0 {vdd}
Voff    off     0 0
Vpre    cp_pre  0 0
.include pump_bias.sp
xcp     vdd 0 off off off off pvcp pvcn vcm ib_cp en cp_pre vcm vcm cp_dual
Rpp     pvcp    vcp 1m
Rpn     pvcn    vcn 1m
Vhp     hp      0 {vdd/2}
Vhn     hn      0 {vdd/2}
Lhp     hp      vcp 1
Lhn     hn      vcn 1

* oscillator control port on its own bias, band code from the wrapper
.include osc_fixture.sp
xosc    vdd 0 ovcp ovcn b0 b1 b2 tp tn osc_fixture
Rop     vcpo    ovcp 1m
Ron     vcno    ovcn 1m
