* ----------------------------------------------------------------------------
* model_tank_noise.sp      Tank noise current with the tank nodes held
* ----------------------------------------------------------------------------
* The wrapper deck sets the band bits and steps Vtp and Vtn through the
* cycle. Bsense carries half the difference of the two holding currents,
* which is the noise current across the tank, and adds no noise itself.

vdd  vdd 0 {vdd}
vcp  vcp 0 {vdd/2} ac 1
vcn  vcn 0 {vdd/2}
xosc vdd 0 vcp vcn b0 b1 b2 tp tn osc_core_fixture

Vtp    tp    0 {vdd/2}
Vtn    tn    0 {vdd/2}
Bsense sense 0 v = 0.5 * (i(Vtp) - i(Vtn))
.options klu=0
