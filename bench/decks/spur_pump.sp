* ----------------------------------------------------------------------------
* spur_pump.sp      Bias and phase detectors ahead of the pumps
* ----------------------------------------------------------------------------
* The wrapper drives r1, d1, r2, d2 (from the mux or from sources), the
* detector resets prst1 and prst2, and includes one pump fixture.

.include pump_bias.sp

* ----------------------------------------------------------------------------
* Phase detectors
* ----------------------------------------------------------------------------
xpfd1   vdd 0 r1 d1 prst1 up1 dn1 pfd
xpfd2   vdd 0 r2 d2 prst2 up2 dn2 pfd

Cwr1    r1      0 6f
Cwd1    d1      0 6f
Cwr2    r2      0 6f
Cwd2    d2      0 6f
Cwup1   up1     0 10f
Cwdn1   dn1     0 10f
Cwup2   up2     0 10f
Cwdn2   dn2     0 10f
