lc_vco: core current above the 3 mA budget
==========================================

The core has no tail, so its current is set by the device widths and the
supply. Sizing the pairs for (gmn + gmp)/2 of at least 2.5 times the coil's
2.49 mS at ss, -40 C and 1.14 V gives a typical current near 4.8 mA while
oscillating (5.8 mW), against a budget of 3 mA. A 0.16 um channel length,
which has a lower threshold than the minimum length, keeps the widths and
the tank capacitance down. The small-signal tank loss at that crossing,
including the varactors, the bank and the bias resistors, is about 4.3 mS,
so the core's conductance exceeds the whole loss by about 1.5 times rather
than 2.5.

This is open against the current budget. The power row of the
specification is not at risk.
