ref_buf: refb spacing off by 8 ps
=================================

The first sizing put the rising edge of refb 8.4 ps later than half a period
after ref at tt. The pass gate in the complement branch was a weak trim, and
widening it loaded the input stage. The pull-up of the input inverter moves
the spacing by about 9.5 ps for each micrometre, and 4.66 um centres it over
the corners at 0.7 ps (tt), -0.8 ps (slow) and -1.7 ps (fast), with no
mismatch. The trim does not hold at the crossings, which give 1.6 ps at ss,
1.14 V, -40 °C and -4.7 ps at ff, 1.14 V, 105 °C. This case stays open with
the mismatch case of the same block.
