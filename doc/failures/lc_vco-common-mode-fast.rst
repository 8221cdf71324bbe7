lc_vco: common-mode ratio above 0.1 at the fast corner
======================================================

The ``vcocm`` testbench gives a common-mode ratio of 0.089 at tt and slow
and 0.120 at fast, against the specification's 0.1. Both common steps,
+50 mV and -50 mV, move the frequency down, because each back-to-back
varactor pair works on the rising, curved side of its C-V curve, where a
common step changes the two pairs' slopes in the same direction. Pair A,
driven from VCP on its body node, is also about 8% steeper than pair B at
fast, because the two pairs face the tank with opposite terminals.

The fix is open. A gate-to-body bias closer to the curve's inflection
would cancel the square term, but the bias must stay 0.15 V inside the
rails at the slow and cold crossing. Trimming the two pairs' sizes against
each other at fast alone would move the ratio at the other corners. This
was the first design attempt on this row.
