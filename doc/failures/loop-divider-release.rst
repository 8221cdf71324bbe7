.. ----------------------------------------------------------------------------
.. loop-divider-release.rst      Behavioural divider reset stalled the loop deck
.. ----------------------------------------------------------------------------

loop: behavioural divider reset stalled the settling run
========================================================

What was seen
-------------

With the aligned closure the behavioural divider of the settling run needs
a reset input. Its first version held the oscillator phase on a capacitor
through an ideal switch with a 1 ps time constant, and gated the output
with a ternary expression. At tt the settling run then took more than
20 CPU minutes without reaching 60 ns, against 285 CPU seconds for the
whole 410 ns run before. The short runs below were made outside the
repository and were not kept.

Cause
-----

Five things were found in turn, each in a short run of the settling deck.

1. The switch chattered while ``div_start_n`` rose slowly from the
   operating point, and ngspice reported the time step too small on it.
2. With a smooth tracking conductance in its place, the 1 ps time constant
   rang point to point under trap integration.
3. The ternary gate alone, with the tracking removed, cut the time step to
   0.06 ps from the first picosecond (882 time points for 50 ps, against
   43 with the gate replaced by a constant).
4. With the gate written as a product of two smooth steps, a node holding
   the oscillator phase stopped the run at 2.7 ns with the divider tied
   high and at 7.5 ns with it in use, at a reference edge. The same
   expressions with the phase written out in each source ran through.

5. A smooth track and hold with the phase written out ran at tt but
   stopped at slow at 50 fs, and intermediate nodes for the output gate
   stopped the run even with the divider tied high.

Fix
---

The model has no node but the offset integrator, as before. While
``rst_n`` is low, the integrator's current cancels the nominal ramp and
pulls the phase to a fixed value with a rate of 1e10 a second, and the
output gate, a product of smooth steps in ``rst_n`` and in the phase, is
written out in each output source. A release 30 ns into a standalone run
gives the first rising edge 4 ps after the set delay, and 12 ns of the
settling deck at tt and the start of the slow deck ran through.
