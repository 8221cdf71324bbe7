lc_vco: Kvco varies by more than 15% over the drift window
==========================================================

First design
------------

With back-to-back varactor pairs each device sees only the single-ended tank
swing, so its large-signal C-V curve is about 1 V wide with its steepest
point near 0.5 V of gate-to-body bias at tt. The bias must stay at least
0.15 V inside the rails at the slow and cold crossing, which limited the
gate-to-body bias at the centre of the window to about 0.33 V there and
0.28 V at tt. The pairs therefore worked on the rising side of the curve and
Kvco fell as VD rose, by about 25% from -0.35 V to +0.35 V. Kvco also falls
with the code, as the cube of the frequency, by about 20% from code 0 to
code 7. Over the tt, slow and fast corners the measured Kvco spanned 238 to
556 MHz/V, with 286 to 465 MHz/V at tt.

Varactors on VD alone
---------------------

The design that removes the common-mode shift (see ``lc_vco-common-mode-fast``)
biases each varactor at a gate-to-body voltage of exactly -VD. The centre
of the window then sits at 0 V, on the foot of the C-V curve, and the
device sweeps twice the range that each device of the first design swept.
Kvco is highest at VD = -0.35 V and lowest at +0.35 V.

An offset would need a level shifter on one of the control lines. The lines
span 0.395 to 0.745 V at ss, 1.14 V and -40 C, and a source follower shifts
by a threshold voltage of about 0.45 V there, so neither an upward shift of
VCN nor a downward shift of VCP stays inside the rails. A shift made by a
current in a resistor puts that current into a line, where the loop would
hold it with a static phase error.

The flatness was explored at code 3 and tt with five VD points. The gate
resistor sets both the tank loss and the gate-node time constant, and the
flatness improved with that constant, so it was traded against the run
time of the testbenches.

.. list-table::
   :header-rows: 1

   * - Variant
     - Kvco at -0.35, 0, +0.35 V (MHz/V)
     - Ratio
   * - 0.6 pF coupling, 2 kOhm, 40 um varactor
     - 425, 285, 144
     - 2.95
   * - 1.5 pF coupling, 2 kOhm, 40 um varactor
     - 430, 313, 196
     - 2.20
   * - 1.5 pF coupling, 1 kOhm, 40 um varactor (chosen)
     - 412, 276, 141
     - 2.92
   * - 1.5 pF coupling, 1 kOhm, 25 um by 1 um varactor
     - 481, 302, 122
     - 3.94
   * - PMOS varactor in its n-well, gate on VCP
     - 417, 225, 34
     - 12.4
   * - Ideal 0.3 V offset added to the gate bias
     - 469, 386, 304
     - 1.54

These exploration runs are kept in ``build/run-osc/explore`` and are
schematic figures. The last row used an ideal source and only shows what
an offset would buy.

The ``vco`` testbench on the second design, with the wider bank of the
``lc_vco-band-cap-corners`` note, gave Kvco of 133 to 476 MHz/V at tt
(ratio 3.6) and 61 to 555 MHz/V at slow (ratio 9.1), over all codes and the
three VD points (runs ``build/run-osc/final/vco_tt`` and ``vco_slow``). At
ss, 1.14 V and -40 C Kvco fell to zero above VD = +0.2 V. The model bench
on that design gave a least closed-loop bandwidth of 1.13 MHz at tt, so the
first design was restored (see ``lc_vco-common-mode-fast``) and its spread
of about 1.6 at tt remains. On the first design the model bench gives 3.77
to 5.43 MHz at tt (run ``build/run-coord/old_tt``), so the spread is to be
taken up in the loop, for example by setting the pump current from the band
code, or by a varactor arrangement that keeps its gain across the window.
