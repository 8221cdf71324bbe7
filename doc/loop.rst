.. ----------------------------------------------------------------------------
.. loop.rst      Loop dynamics and closed-loop runs
.. ----------------------------------------------------------------------------

=====================
Loop and closed loop
=====================

1. Loop values
==============

The loop is type II with a floating differential filter and two extra
poles. The values at the typical corner are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
     - Source
   * - Kvco on VD, band code 4, VD = 0
     - 390 MHz/V (428 MHz/V at -0.35 V)
     - ``model`` bench oscillator fit, schematic, run ``build/run-model/v4/tt``
   * - Icp, each pump
     - 73.3 µA (14 unit fingers, 70 µA nominal)
     - ``cp`` bench, schematic
   * - Rz, C1, Ccm
     - 16.4 kΩ, 18 pF, 1 pF a line
     - ``loop_filter``
   * - Extra poles
     - 7.5 kΩ with 20 fF, then 6.75 kΩ into the varactor input
     - ``loop_filter``
   * - N
     - 32
     - divider chain

With these, the crossover of the open-loop gain is

.. math::

   f_c \approx \frac{I_{cp} R_z K_{vco}}{2 \pi N} = 2.3\ \mathrm{MHz}

The zero lies at 1/(2π Rz C1) = 0.54 MHz. The bandwidth and the margin over
the corners, the codes that the band search can choose, VD from -0.35 to
+0.35 V and both modes are figures of the phase-domain model, and the
window was centred on them (see the loop bandwidth note). The pump current,
the extra-pole resistors and Rz were changed from the first sizing for
that reason.


2. Closed-loop runs
===================

A closed loop of about 550 PSP devices takes 11 to 14 CPU seconds a
nanosecond in ngspice, because the 6.4 GHz tank needs about 50 steps a
cycle, and a settling run from preset would take hours a corner. Two runs
stand in for it in sign-off, as the specification allows, and both are made
by ``bench/loop.sh`` at each corner. ``make loop-full`` still runs the whole
transistor settling run at the typical corner, with its control lines from
sources in the deck.

2.1 Settling run
----------------

The settling run holds every block of the loop half on transistors
(``bias``, ``ref_buf``, ``pfd_mux``, both ``pfd``, ``cp_dual``,
``loop_filter``, both ``drift_comp``) with a behavioural oscillator and
divider chain (``bench/models/vco_div_behav.sp``) in place of the clock half.
The model's f0, Kvco and curvature come from the oscillator table of the
block fits at the corner's temperature (section 2.3), at the code nearest
6.4 GHz at VD = 0. Kvco is the slope and the curvature the second
difference over the points at ±0.175 V.

The controller drives every control line of the loop half. It runs as the
``d_cosim`` instance of ``bench/decks/ctrl.sp`` (Icarus, one input and one
output vector, bridge delays set), whose outputs reach ``pfd_rst``,
``preset``, ``cp_en``, ``inphase`` and ``strobe`` through 1 kΩ and 200 µm
of route. After reset its wrapper writes, as a user would over the
register bus, the chosen code in manual mode, SETTLE = 2 and LOCKWIN = 1,
the shortest lock window. The wrapper builds the controller with a
settling unit of 2 ``clk`` periods in place of 64, so the wait before
closure is 40 ns and not the 640 ns that the smallest register value gives
in the product.

The reference runs from 0 and ``rst_n`` rises at 9.5 ns. The sequencer
then releases ``pfd_rst`` and ``preset`` and turns the pumps on at about
120.7 ns in in-phase mode. The behavioural divider starts so that feedback
is 0.2 reference periods early at that time. Lock is declared 320 ns after
closure, once the count difference has stayed within ±1 over four windows
of 8 ``clk`` periods. The sequencer then holds the pumps off for one
``clk`` period and changes to differential mode in its middle. The run
stops 60 ns after the expected lock, which leaves 8 differential periods
after the hold-off. The bench prints the time of each of these events from
the deck's own waveforms, as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Event
   * - ``settle_close_ns``
     - ``pfd_rst`` falls
   * - ``settle_lock_ns``
     - The controller's ``lock`` rises
   * - ``settle_off_ns``
     - ``cp_en`` falls after closure
   * - ``settle_switch_ns``
     - ``inphase`` falls
   * - ``settle_on_ns``
     - ``cp_en`` rises after the switch

Lock is taken as every event seen in that order, ``lock`` never dropped, the
chosen code on the band outputs at the end, no cycle slip in the last 20
periods of in-phase mode and in the 8 periods of differential mode, an
in-phase error that still falls and lies inside 250 ps (5% of a reference
period) at the end of in-phase mode, and every differential error inside
the same 250 ps. The differential window must start after the pumps are
on again. The pole-zero doublet at 0.44 MHz leaves a slow tail, so the
error is not yet zero at the end of the run.

Icarus sees no falling edge on a reset that is low from the start, so the
reset is held until both clocks have had a rising edge, which clears their
synchronisers. With the reset released before the first feedback edge, the
feedback count stayed unknown and lock was never declared. An XSPICE device
also lowers ngspice's ``trtol`` to 1 for the whole circuit, which costs
about 40% more time steps, so the deck sets ``xtrtol`` back to the default
of 7.

The d_cosim outputs read 0 in the operating point, before the controller
has run. The outputs that reset high (``preset``, ``pfd_rst``, ``inphase``
and band bits 0 and 1) therefore leave the wrapper inverted and pass an
inverting bridge, so that the operating point holds the reset levels and
the preset defines the lines.

2.2 Transistor run
------------------

The transistor run holds the whole core on transistors for ten reference
periods started in lock. It is made of two ngspice runs of the same deck
(``bench/decks/loop_tran.sp``), each from rest with the tank kicked by 0.1 V,
the static divider leaving reset at 0.3 ns and the shared phase detector
reset asserted.

Bench sources hold the line pins at VCM ± VD/2 through switches, because the
oscillator's start pulls charge through the varactor bias resistors, which
would otherwise stay on C1. VCM is the common mode at the end of the settling
run, or the preset's if that run did not lock. The switches open one period
before 18.75 ns.

1. The probe holds VD where the fitted oscillator gives 6.4 GHz and stops at
   18.75 ns. Its last divider period gives the core's own frequency, which
   differs from the fit because the fit's fixture loads the tank
   differently, and the edges give the divider's phase and the reference
   delay to the first phase detector.
2. The second run holds VD moved by the fitted slope to the measured error.
   The divider then runs at 6.4 GHz / 32 from the start, so its edges are
   predicted by scaling the probe's. The reference edges after 18.75 ns are
   moved so that feedback is 150 ps late at the first compared edge, and the
   phase detectors are released a quarter period before it.

The figures are the edge counts of reference and feedback over ten periods,
the phase error (the mean of the first and of the last two periods), and
the change of the voltage across C1 from the last held period to the last
period of the window. C1 holds only pump charge, while VD at the varactors
also carries the bias resistors' settling current, about 3 mV at first.
Supply power is taken over the same window.

The correction must be larger than what the run can produce without the
loop. The last held divider period differs from a reference period by δ, so
a remaining frequency offset moves the error between the first and last two
periods by 8δ. C1 drifts after the switches open, and ten times its change
over the first open period bounds that drift over the window. The thresholds
are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Threshold
   * - Edge counts
     - equal
   * - First error
     - at least 3 × \|8δ\| and at least 10 ps
   * - Fall of the error toward zero
     - more than 3 × \|8δ\|
   * - C1 change
     - the sign of the first error, at least 3 × the C1 drift and 0.1 mV
   * - Last error
     - inside 250 ps

A factor of three keeps a noise figure of the same size as the signal from
passing, and 10 ps keeps the start clear of the phase detectors' reset
overlap. The row ``lock`` takes ``locked`` = 1 when both runs pass.

The transistor run keeps bench sources on the control lines. It starts in
lock with the lines held, which the controller cannot give, because its
closure always follows a preset of the lines and starts in in-phase mode.
Its one logic event, the release of ``pfd_rst`` a quarter period before the
first compared edge, is therefore a source in the deck.

2.3 Model agreement
-------------------

The bench first runs the model bench's block fits (``bench/fit.sh``) at the
corner's own temperature into ``params.txt``. These are the oscillator
table of eight codes and five VD points, the pumps with their common-mode
step, the comparators, the phase detectors and the filter.
``pll_model step`` reads no noise keys and accepts a table at the corner's
temperature alone, so the noise, timing and ISF fits and the tables at
-40 and 105 °C are not run. The model bench still runs all of them.

``pll_model step`` then runs with the settling run's code, VD before
closure, first measured error and the measured closure and switch times.
``pll_model agree`` compares the model's error with the settling run's
error at each reference edge of in-phase mode over the first 150 ns and
prints ``agreement_pct``. The oscillator of both is the same table, so the
comparison is between the model's loop and the loop half on transistors.

3. Results
==========

The figures below come from one run of the bench at each corner on the
schematic, with the pump and filter of commit 19583b0 (before the change of
the pump current), in the run folders ``build/run-loopc/tt2``, ``slow1`` and
``fast1``. Phase errors are feedback less reference at the first phase
detector's inputs, positive when feedback is late.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, f0, Kvco from the oscillator table
     - 4, 6.3903 GHz, 356.9 MHz/V
     - 5, 6.4128 GHz, 404.7 MHz/V
     - 2, 6.3804 GHz, 304.5 MHz/V
   * - Closure, lock, pumps off, switch, pumps on (ns)
     - 120.72, 440.71, 440.77, 445.73, 450.76
     - 120.86, 440.85, 440.91, 445.87, 450.90
     - 120.62, 440.62, 440.67, 445.64, 450.67
   * - Settling run, in-phase error over the 20 periods before the switch,
       first and last two periods
     - +190.9 to +194.8 ps
     - +11.8 to +31.9 ps
     - +307.0 to +310.8 ps
   * - Settling run, differential error, first and last two of eight
       periods, largest
     - +203.7 to +188.1 ps, 204.1 ps
     - +41.2 to +38.1 ps, 41.4 ps
     - +314.1 to +287.5 ps, 314.4 ps
   * - Settling run, cycle slips in either window
     - 0
     - 0
     - 0
   * - Settling run, VD and common mode at the end
     - +0.034 V, 0.581 V
     - -0.030 V, 0.562 V
     - +0.080 V, 0.598 V
   * - ``settle_locked``
     - 0
     - 0
     - 0
   * - Probe, core frequency at the fitted VD
     - 6.4175 GHz at +0.0273 V
     - 6.4083 GHz at -0.0319 V
     - 6.4171 GHz at +0.0646 V
   * - Transistor run, first and last error of ten periods
     - +156.0 to +134.4 ps
     - +164.5 to +166.3 ps
     - +154.2 to +129.1 ps
   * - Transistor run, drift 8δ, C1 change and its noise bound
     - 14.1 ps, +4.31 mV, 0.026 mV
     - 5.2 ps, +3.59 mV, 0.018 mV
     - 11.6 ps, +5.78 mV, 0.036 mV
   * - ``tran_locked``, ``locked``
     - 0, 0
     - 0, 0
     - 0, 0
   * - Supply power in the window
     - 16.06 mW
     - 12.30 mW
     - 19.66 mW
   * - Model agreement (RMS, fall time)
     - 6.7% (6.7%, 5.0%)
     - 7.4% (7.4%, 5.3%)
     - 6.5% (6.5%, 4.2%)

In every settling run the controller closed the loop, declared lock 320 ns
later and changed mode inside the pump hold-off, with no slip in either
window. At tt and slow the run fails only the check that the in-phase error
still falls. With lock 320 ns after closure, the 20 periods before the
switch lie on the overshoot of the pole-zero doublet, where the error is
nearly flat. At fast the error is 307 to 314 ps, outside the 250 ps limit in
both modes.

In the transistor runs the count is right and C1 charges the way the first
error asks by far more than its drift. At tt the error falls by 21.6 ps
against the 42.3 ps that three times the drift asks, and at slow it does
not fall in ten periods. At fast it falls by 25.1 ps against 34.7 ps.

The fast run's bench stopped after its transistor run, because its script
was edited while it ran. Its figures from the transistor run on were made
by the same measurement code of ``bench/loop.sh``, run by hand on the saved
waveforms and parameter file, and its transistor run's time is wall time.


4. Run time
===========

The CPU time of each part of the bench is listed below for the runs of the
results table. The machine's load average was 8 to 10 on its 8 cores
during these runs. A 30 ns trial of the settling deck under a lighter load
took 41 CPU s including the operating point, against 1.4 to 1.7 CPU s a
nanosecond here.

.. list-table::
   :header-rows: 1

   * - Part
     - Simulated
     - tt
     - slow
     - fast
   * - Block fits at the corner's temperature
     - oscillator table, pumps, comparators, detectors, filter
     - 247 s
     - 227 s
     - 358 s
   * - Settling run
     - 500.5 ns, loop half and controller
     - 738 s
     - 682 s
     - 851 s
   * - Probe
     - 18.75 ns, whole deck
     - 286 s
     - 227 s
     - 259 s
   * - Transistor run
     - 72 to 75 ns, whole deck
     - 1038 s
     - 978 s
     - about 930 s (wall)
   * - Whole bench
     -
     - 2369 s
     - 2149 s
     - about 2400 s

The bench took about 2300 CPU seconds a corner before the controller was
in the deck. The block fits for the model comparison took about 650 s with
the tables at -40 and 105 °C and the noise fits, and the loop's own band
choice and oscillator fit about 130 s. Both are replaced by the fits at the
corner's temperature. The settling run now lasts 500 ns in place of 220 ns,
because the controller waits 320 ns for lock at its shortest window. The
two whole-deck runs take about 1250 s, more than half of the bench.
