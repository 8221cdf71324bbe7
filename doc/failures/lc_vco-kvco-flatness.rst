lc_vco: Kvco varies by more than 15% over the drift window
==========================================================

With back-to-back varactor pairs each device sees only the single-ended tank
swing, so its large-signal C-V curve is about 1 V wide with its steepest
point near 0.5 V of gate-to-body bias at tt. The bias must stay at least
0.15 V inside the rails at the slow and cold crossing, which limits the
gate-to-body bias at the centre of the window to about 0.33 V there and
0.28 V at tt. The pair therefore works on the rising side of the curve and
Kvco falls as VD rises, by about 25% from -0.35 V to +0.35 V. Kvco also falls
with the code, as the cube of the frequency, by about 20% from code 0 to
code 7. A staggered segment would need a bias above the curve's peak, which
the rail limit does not allow.

Over the tt, slow and fast corners the measured Kvco spans 238 to
556 MHz/V, with 286 to 465 MHz/V at tt. This is open. The loop must be designed from the measured Kvco of each code
and control point, which the vco bench prints.
