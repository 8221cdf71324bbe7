.. ----------------------------------------------------------------------------
.. loop-step-resume.rst      Step run resumed in lock slipped at closure
.. ----------------------------------------------------------------------------

loop: the step run resumed in lock reclosed at once
===================================================

What was seen
-------------

The first reference-step run at tt placed the controller in LOCKED one
nanosecond after the second ``clk100`` edge, with the probe's 18.75 ns
hold. The mux select moved as planned, but the next edge left ``pfd_rst``
asserted, ``inphase`` rose again half a period later, and the loop closed
one ``clk`` period late in in-phase mode, with ``lock`` low. The run was
made by hand from that bench's step deck, stopped at 45 ns, outside the
repository.

Cause
-----

The lock detector reads the feedback count through a two-stage Gray
synchroniser, so the count difference that it judges at an edge is that of
the period between the edges three and two before it. At the third edge that
period began at the start of the run, before the divider had given its
first edges, and the difference fell outside ±2, which the sequencer reads
as a slip. It then reclosed from RECLOSE through ACQUIRE.

The same run showed that the held core's frequency was still moving at
closure, from +7 MHz at 10 ns to -4 MHz at 35 ns against the probe's
reading at 18.75 ns, with a time constant of about 7 ns.

Fix
---

The probe and the step run now hold for 38.75 ns, past four ``clk``
edges, so every count that the detector reads at closure comes from a
running divider, and the probe's last three divider periods are
extrapolated geometrically to the held core's settled frequency. A hold of
exactly 40 ns was tried first. Its first source then gave a reference edge
at 40 ns that raised a fifth ``clk100`` edge after the probe's window, and
the controller closed one reference period before the bench expected,
which its closure check stopped. The hold ends a quarter period before a
reference edge, as the 18.75 ns hold did.
