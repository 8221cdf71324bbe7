lc_vco: bands miss 6.4 GHz when the capacitors and transistors part
===================================================================

With a 40 fF bank unit and 0.29 pF of fixed capacitance a side, the bands
covered 6.24 to 6.56 GHz at the three corners, but only by 25 MHz at the
top at the fast corner (band_high 6.585 GHz, run
``build/run-osc/vco_fast1``). The cap_cmim corners move the capacitance by
10% either way, and cap_cmim holds about a third of the tank capacitance,
so fast transistors with wcs capacitors and slow transistors with bcs
capacitors shift the bands by about 3.5% against the corners. The tank
is also slowest at ff, 1.26 V and -40 C, because the larger swing drives
the varactors further into inversion.

On the second varactor design the bank unit was widened to 52 fF with its
switch scaled to 10.4 µm, which widens every step by about 30%, and the
fixed capacitance was cut to 0.23 pF. A check with 0.21 pF gave 5.641 to
6.656 GHz at ff with wcs capacitors and 6.249 to 7.359 GHz at ss with bcs
capacitors (runs ``build/run-osc/xv_ff_res_wcs`` and
``build/run-osc/xv_ss_res_bcs``). The wider step cost overlap where Kvco was
low, down to 26.8% at ss, 1.14 V and -40 C.

When the first varactor design was restored, the shared oscillator fixture
and the isolated well of varactor A gave a top band of 6.550 GHz at fast
(run ``build/run-coord/vco_fast2``), below the 6.56 GHz of the bands row.
The 40 fF unit was kept and the fixed capacitors were cut from 10.5 µm to
9 µm a side, about 45 fF less on each tank node. The crossings with the
passives against the transistors are to be run again on this design.
