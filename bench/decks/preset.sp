* ----------------------------------------------------------------------------
* preset.sp      Pump lines preset from vd_preset
* ----------------------------------------------------------------------------
* The wrapper sets code_from, code_to and t_code, and adds the analysis.

* ----------------------------------------------------------------------------
* Code drive
* ----------------------------------------------------------------------------
* two's complement bits of the code before and after t_code
.param ufrom={code_from + 16*(code_from < 0)}
.param uto={code_to + 16*(code_to < 0)}
.param f0={ufrom - 2*floor(ufrom/2)}         t0={uto - 2*floor(uto/2)}
.param f1={floor(ufrom/2) - 2*floor(ufrom/4)} t1={floor(uto/2) - 2*floor(uto/4)}
.param f2={floor(ufrom/4) - 2*floor(ufrom/8)} t2={floor(uto/4) - 2*floor(uto/8)}
.param f3={floor(ufrom/8)}                   t3={floor(uto/8)}

* logic outputs through 1 kOhm and a 200 um route
Vk0    k0     0 pwl(0 {f0*vdd} {t_code} {f0*vdd} {t_code+50p} {t0*vdd})
Vk1    k1     0 pwl(0 {f1*vdd} {t_code} {f1*vdd} {t_code+50p} {t1*vdd})
Vk2    k2     0 pwl(0 {f2*vdd} {t_code} {f2*vdd} {t_code+50p} {t2*vdd})
Vk3    k3     0 pwl(0 {f3*vdd} {t_code} {f3*vdd} {t_code+50p} {t3*vdd})
Rk0    k0     c0 1k
Rk1    k1     c1 1k
Rk2    k2     c2 1k
Rk3    k3     c3 1k
Cwc0   c0     0 40f
Cwc1   c1     0 40f
Cwc2   c2     0 40f
Cwc3   c3     0 40f

* ----------------------------------------------------------------------------
* Preset levels
* ----------------------------------------------------------------------------
* own supply, so its current is the string current
Vddp   vddp   0 {vdd}
xvdp   vddp 0 c0 c1 c2 c3 prep pren vd_preset
Cwprep prep   0 20f    ; 100 um to the pump
Cwpren pren   0 20f

* ----------------------------------------------------------------------------
* Pumps and filter as in the loop
* ----------------------------------------------------------------------------
* The pumps are off and the preset is asserted, as the sequencer holds them
* before closure. The varactor inputs behind the pole sections are left
* out, because they add about 0.5 pF a side against the 18 pF of C1.
Vdd    vdd    0 {vdd}
Voff   off    0 0
Vpre   preset 0 {vdd}
.include pump_bias.sp
xcp    vdd 0 off off off off vcp vcn vcm ib_cp off preset prep pren cp_dual
xlf    vcp vcn vcpo vcno 0 loop_filter

Cwvcp  vcp    0 20f
Cwvcn  vcn    0 20f
Cwvcpo vcpo   0 40f
Cwvcno vcno   0 40f
