.. ----------------------------------------------------------------------------
.. loop-oscillator-fit-load.rst      Oscillator fit not loaded as in the core
.. ----------------------------------------------------------------------------

loop: oscillator fit not loaded as in the core
==============================================

What was seen
-------------

The whole transistor run of commit 6741f04 at tt ran 8.7 MHz above its own
fit at VD = 0 (band scan 6.4087 GHz against 6.3989 GHz fitted), and the fit
of that run gave a Kvco of 332 MHz/V against 390 MHz/V from the model
bench's oscillator fit in the ``loop`` bench (design review DR-30). Both
fits loaded the tank with the shared oscillator fixture, whose first
``cml_div2`` drove 10 fF on each output in place of the second divider and
the spine buffer. The whole run's own fit also stepped VD inside one
transient, -0.2, 0 and +0.2 V, and read each point 1.5 ns after its step.

Runs
----

The runs below were made by hand at tt, code 4, on the schematic, in
``build/run-full/hand``. The oscillator table runs are the ``loop`` bench's
``fit_osc`` (each control point a run of its own from the settled start of
``vco_settle.sp``, a 3.125 ps step). The
stepped runs are the earlier ``band_and_fit`` of ``loop_full.sh`` (codes
stepped every 4 ns after a kicked start, then VD stepped every 4 ns, each
point read 1.5 ns after its step, reltol 1e-4 and a largest step of 3 ps).
The held runs are the whole deck of the ``loop`` bench's probe, held in
SETTLE with the lines at VD and the tank kicked, read over 5 ns windows to
60 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Tank load
     - f at VD = -0.175, 0, +0.175 V (MHz)
     - Kvco (MHz/V)
   * - ``fit_old``, table
     - first divider, 10 fF stand-ins
     - 6330.40, 6400.37, 6466.79
     - 389.67
   * - ``fit_new``, table
     - the core's whole divider chain and spine
     - 6329.46, 6399.22, 6465.64
     - 389.09
   * - ``step_old``, stepped
     - first divider, 10 fF stand-ins
     - f0 6397.25, band scan 6406.55
     - 333.70 (±0.2 V)
   * - ``step_new``, stepped
     - the core's whole divider chain and spine
     - f0 6396.25, band scan 6405.48
     - 333.21 (±0.2 V)
   * - ``held_*``, whole deck, 50 to 55 ns
     - the core
     - 6330.99, 6400.38, 6467.22
     - 389.22

Over all eight codes and five points the core's load moves the table by
-0.4 to -1.7 MHz and every Kvco by less than 0.25%. In the held run at
VD = 0 the core read 6407.12 MHz over 5 to 10 ns, 6402.34 MHz over 15 to
20 ns and 6400.53 MHz over 35 to 40 ns, settling with a time constant near
8 ns.

Cause
-----

Both figures of DR-30 come from the stepped fit, not from the load. Stepping
VD inside one run cut Kvco by 14.4% on either fixture, because the varactor
coupling nodes settle through 5 kOhm with a time constant near 8 ns and
1.5 ns after a step the frequency still lies near the previous point. The
8.7 MHz was the difference between two readings of that same deck. Its VD =
0 point came 1.5 ns after the step from -0.2 V and read 3.1 MHz below the
settled core, and its band scan came 17.5 ns after a kicked start and read
6.2 MHz above it.

The tank's load is a smaller effect of the other sign. With the core's
chain in place of the stand-ins the tank ran 1.15 MHz lower at VD = 0, and
Kvco moved by 0.15%.

The integration step is of the same size. Trap integration shortens the
simulated period of an LC tank by about (ω h)²/12, so the frequency read
depends on the step. The stand-in fixture at VD = 0 read 6399.90 MHz with a
3.125 ps step and 6405.44 MHz with 1.5625 ps (decks ``h_old_*`` in
``hstep``). The fits take 3.11 ps a step on average and the whole deck
2.94 ps, because its logic edges cut the step. The fixture of the fix
below read 6398.82 MHz with a 3.125 ps step and 6399.61 MHz with 2.94 ps
(decks ``h_fix_*``), so the whole deck reads about 0.8 MHz higher for the
step alone. With the stand-ins the two errors cancelled, and the earlier
fit met the settled core at VD = 0 within 0.01 MHz. With the core's load
the fit lies 1.2 to 1.6 MHz under the settled core at the three points,
and the step explains about half of that.

Fix
---

The stages that load the tank are now one subcircuit of the core,
``clock_front`` in ``spice/pll_core.sp`` (the first and second
``cml_div2``, the spine buffer and their routes). The model's fits load the
tank with it through ``bench/decks/osc_core_fixture.sp``, which adds the
benches' spine (500 µm of route and four clock buffers) and 6 fF a side for
the 1.6 GHz buffer's input, measured at 5 to 7 fF by an AC run. With the
whole chain behind it instead, a 16 ns run at VD = 0 read 6398.816 MHz
against 6398.823 MHz, at 94.5 s of CPU against 26.2 s (22.1 s for the
stand-in fixture). Every fit of ``bench/fit.sh`` uses this fixture, so the
model bench, the ``loop`` bench and ``make loop-full`` share it. The
``vco``, ``vcocm``, ``vcostart`` and ``spur`` benches keep the stand-in
fixture, because their cells are the oscillator's alone.

``make loop-full`` no longer fits its own oscillator. It runs the ``loop``
bench's oscillator table and reads the core's own f0 and Kvco in three held
runs of the whole deck, which it prints beside the fit's. In run
``build/run-full/full_tt1`` at tt the core read f0 1.32 MHz above the fit
and Kvco 0.005% below it (loop section 3.1).

The table took 196 s of CPU at tt against 146 s with the stand-in fixture,
run side by side one control point at a time (runs ``cpu_new2`` and
``cpu_old2``).
