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

A closed loop of about 550 PSP devices takes 5 to 8 CPU seconds a
nanosecond in ngspice, because the 6.4 GHz tank needs about 50 steps a
cycle, and a settling run from preset would take over an hour a corner.
``bench/loop.sh`` therefore makes two kinds of run at each corner. Three
settling runs with a behavioural oscillator check the controller's sequence
(aligned closure, lock, mode change) and the tail, at the band's own
residual and at the worst residual either side. The whole transistor deck,
started in its settled lock and stepped by 500 ps at the reference, is the
run that the model is judged against. The rows ``lock`` and
``lock_typical`` read all four runs, and ``model_agreement`` reads the
step. ``make loop-full`` runs the whole transistor settling run at the
typical corner, outside CI (section 2.5).

2.1 Settling runs
-----------------

A settling run holds every block of the loop half on transistors
(``bias``, ``ref_buf``, ``pfd_mux``, both ``pfd``, ``cp_dual``,
``vd_preset``, ``loop_filter``, both ``drift_comp``) with a behavioural
oscillator and divider chain (``bench/models/vco_div_behav.sp``) in place
of the clock half. Its Kvco and curvature come from the oscillator table
of the block fits at the corner's temperature (section 2.4), at the code
nearest 6.4 GHz at VD = 0. Kvco is the slope and the curvature the second
difference over the points at ±0.175 V.

The three runs differ in f0 alone. The first (prefix ``settle_``) takes the
fitted f0 of the chosen code, so it closes with the band's own residual.
The other two (``settle_up_`` and ``settle_down_``) take 6.4 GHz plus and
minus the worst residual that a band search can leave, half the wider of
the chosen code's two band steps plus one count of 6.4 GHz / 2048
(3.125 MHz), printed as ``residual_worst_mhz``.

The controller drives every control line of the loop half. It runs as the
``d_cosim`` instance of ``bench/decks/ctrl.sp`` (Icarus, one input and one
output vector, bridge delays set), whose outputs reach ``pfd_rst``,
``preset``, ``cp_en``, ``inphase``, ``div_rst_n``, ``strobe`` and the
preset code ``vdc0`` to ``vdc3`` through 1 kΩ and 200 µm of route.

The instance is built from ``bench/cosim/ctrl_resume.sv``, which holds the
product's controller with its own settling unit of 64 ``clk`` periods and
starts it from the state that it has just before closure (DR-24). At the
start of the run the wrapper resets the controller and then sets, by
hierarchical assignment, what a manual start leaves in place: the chosen
code, SETTLE = STARTUP = 2, LOCKWIN = 1 (the shortest lock window) and
CTRL = 0x09 (enable and manual), both reset synchronisers released, the
divider reset released and the sequencer in SETTLE with its timer a given
number of ``clk`` edges short of the end. It also sets the band search's
residual register to the count that a search would have left for the run's
f0, the nearest integer to (f0 - 6.4 GHz) / 3.125 MHz, printed as
``<run>_residual_count``, so the controller presets VD from it (logic
section 4.1). The sequencer then leaves SETTLE by itself. Nothing in the
logic's own sources is changed for this.

``clk100`` rises just after the reference edges at multiples of 10 ns. The
sequencer holds the divider in reset from the third rising edge and, at the
fourth, at about 30.7 ns, releases it together with ``pfd_rst`` and
``preset`` and turns the pumps on in in-phase mode. ``ref_buf`` takes the
release on the next falling reference edge, and the behavioural divider
gives its first rising edge a fixed time after it. That time is the late
end of the transistor divider's release window at the corner, which the
bench measures first in ``bench/decks/div_release.sp``: sixteen
``static_div`` instances on one 800 MHz source are released 40 to 340 ps
ahead of an edge, and the first ``div`` edge of each is read. Those released
too late for the edge start one 800 MHz period later, so the window is the
shortest and the longest delay of the sweep, printed as
``div_release_early_ns`` and ``div_release_late_ns``. The late end gives
the larger closure error, with feedback late. Lock is declared 340 to
350 ns after closure, once the count difference has stayed within ±1 over
four windows of 8 ``clk`` periods. The short first count after the
divider's reset clears the difference once, which adds a window. The
sequencer then holds the pumps off for one ``clk`` period and changes to
differential mode in its middle. Each run lasts 600 ns from the expected
closure, so that the hump of the pole-zero doublet's tail has passed. The
bench prints the time of each of these events from the deck's own
waveforms, as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Event
   * - ``<run>_close_ns``
     - ``pfd_rst`` falls
   * - ``<run>_lock_ns``
     - The controller's ``lock`` rises
   * - ``<run>_off_ns``
     - ``cp_en`` falls after closure
   * - ``<run>_switch_ns``
     - ``inphase`` falls
   * - ``<run>_on_ns``
     - ``cp_en`` rises after the switch

A run is locked when every event is seen in that order, ``lock`` never
drops, the chosen code is on the band outputs at the end, every error after
the pumps are on again in differential mode lies inside 250 ps, and the
lock rule of section 2.2 passes on every compared edge from closure to the
end. The figures of the rule are printed with the run's prefix
(``<run>_closure_error_ps``, ``<run>_peak_error_ps``,
``<run>_peak_time_ns``, ``<run>_tail_first_ps``, ``<run>_tail_last_ps``,
``<run>_tail_spread_ps``, ``<run>_tail_falls``, ``<run>_tail_settled``),
with the change of C1 over the tail as ``<run>_c1_change_mv``.

An XSPICE device lowers ngspice's ``trtol`` to 1 for the whole circuit,
which costs about 40% more time steps, so every deck with the controller
sets ``xtrtol`` back to the default of 7.

The d_cosim outputs read 0 in the operating point, before the controller
has run. The outputs that reset high (``preset``, ``pfd_rst``, ``inphase``
and band bits 0 and 1) therefore leave the wrapper inverted and pass an
inverting bridge, so that the operating point holds the reset levels and
the preset defines the lines.

2.2 Lock rule
-------------

``meas judge`` (measurement code, section 3.6, lock verdict) reads the errors at every
compared edge and the edge count difference, with the bounds that the bench
states in ``bench/loop_common.sh``.

1. No slip: equal edge counts, and no two successive errors more than half
   a period apart.
2. The peak, the largest error after the error first stops falling in
   magnitude, lies inside 250 ps (5% of a reference period). A hump of the
   closure's own sign is seen, because the error then stops falling at the
   first edge.
3. Over the last 20 periods every error lies inside 250 ps, and the error
   either falls, with its magnitude at the end below that at the start and
   never more than the spread bound above it, or is settled.
4. Settled means a spread of at most 2 ps and a change of C1's voltage of
   at most 0.2 mV over those periods. At the highest Kvco, 440 MHz/V,
   0.2 mV on C1 moves the error by about 1.4 ps over 100 ns.

A flat extremum centred in the window fails both ways, because the error
rises above its start by more than the spread bound. The known traces of the
tests are listed in the measurement code's documentation.

2.3 Reference step on the whole transistor deck
-----------------------------------------------

The step run holds the whole core on transistors (``bench/decks/loop_tran.sp``)
with the spine and logic loads of the product, and starts in its settled
lock. It is made of two ngspice runs of the same deck, each from rest with
the tank kicked by 0.1 V. A bench source releases the divider at 0.3 ns,
and the controller's divider reset is kept off the core.

Bench sources hold the line pins and the pump outputs at VCM ± VD/2
through switches until a quarter period before the first compared edge. The
oscillator's start pulls charge through the varactor bias resistors, which
would otherwise stay on C1. VCM is the preset level, the mean of ``vcpo``
and ``vcno`` in the operating point of the settling deck. Every capacitor
of the filter is held at the same VD, so the run starts with no charge on
the pole-zero doublet.

1. The probe holds VD where the fitted oscillator gives 6.4 GHz for 38.75 ns.
   The held core's frequency settles from its kicked start with a time
   constant of about 7 ns, so its last three divider periods are
   extrapolated geometrically to the settled frequency, and VD is moved by
   the fitted slope to 6.4 GHz (``tran_vd_hold_v``). The probe's edges give
   the divider's phase, the reference delay to the first phase detector and
   the reference edges on which ``clk100`` rises.
2. The step run holds that VD. Its divider edges are predicted by scaling
   the probe's, and the reference edges after 38.75 ns are moved so that the
   feedback is aligned at the first compared edge. The controller is built
   with ``LOCKED`` set. One nanosecond after the ``clk100`` edge before
   closure it is placed in LOCKED in differential mode, with the lock
   detector's windows full, so the mux select moves on the falling edge
   and the next edge releases ``pfd_rst`` and ``preset``, turns the pumps
   on and raises ``lock``. The lock detector reads the feedback count two
   ``clk`` periods late, so the 38.75 ns hold also makes every count that it
   reads at closure come from a running divider. The loop then runs closed
   for 50 ns, the reference is delayed by 500 ps (a tenth of a period), and
   the run goes on for 160 ns.

The bench fails when closure does not fall between the feedback edge before
the first compared edge and the opening of the hold, after the mode change,
or when the first error after the step is not within 10% of -500 ps. The
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_close_ns``, ``step_mode_ns``
     - Closure and the mux's change to differential mode
   * - ``step_settled_error_ps``, ``step_settled_spread_ps``
     - Mean and spread of the error over the eight periods before the step
   * - ``step_first_error_ps``, ``step_last_error_ps``
     - Error at the first edge after the step and at the end, less the
       settled error
   * - ``step_edge_difference``, ``step_lock_held``
     - Edge count difference from the first compared edge to the end, and
       the controller's ``lock`` never dropped
   * - ``step_vd_v``, ``step_c1_v``
     - VD and C1's voltage in lock before the step
   * - ``power_mw``
     - Supply power of the core over the eight periods before the step
   * - ``step_locked``
     - No slip through the step, ``lock`` held, and the settled error and
       the error at the end inside 250 ps

The row ``lock`` takes ``locked`` = 1 when the three settling runs and the
step run are all locked.

2.4 Model agreement
-------------------

The bench runs the model bench's block fits (``bench/fit.sh``) at the
corner's own temperature into ``params.txt``. These are the oscillator
table of eight codes and five VD points, which comes first, and the pumps
with their common-mode step, the comparators, the phase detectors and the
filter, which run beside the step run. The loop model reads no noise keys
and accepts a table at the corner's temperature alone, so the noise, timing
and ISF fits and the tables at -40 and 105 °C are not run. The model bench
still runs all of them. Every fit loads the tank with the core's own first
stages (``clock_front`` of ``spice/pll_core.sp``) through
``bench/decks/osc_core_fixture.sp``, as the loop oscillator fit load note
describes.

``pll_model refstep`` runs the same 500 ps step from the model's own
settled lock on the same code in differential mode, held 50 ns before the
step (model section 3, commands). Both error records are taken as the change from
their own settled error, and ``pll_model agree`` compares them at each
reference edge over the first 150 ns after the step. ``agreement_pct`` is
the larger of the RMS difference in percent of the step and the difference
of the times to fall to 37%, and the model's zero crossing and fall time
are printed beside it (``model_step_zero_cross_ns``,
``model_step_fall_37_ns``).

The first settling run's closure is also run in the model by
``pll_model step`` from its code, VD before closure, first error and
closure and switch times, and compared over in-phase mode in the same way
(``settle_agreement_pct``). The oscillator of both is the same table, so
that figure compares the model's loop with the loop half on transistors.

2.5 Whole transistor settling run
---------------------------------

``make loop-full`` runs ``bench/loop_full.sh`` through ``signoff`` at tt.
It is not part of CI, because its run takes over an hour of CPU on one
ngspice thread. The deck ``bench/decks/loop_full.sp`` holds the whole core
on transistors with the spine and logic loads of the step run, and the
bench runs in three stages.

1. The oscillator table of section 2.4, three runs at a time, gives the
   code, f0, Kvco and curvature as in section 2.1.
2. Three held runs of the whole deck, built as the probe of section 2.3,
   hold VD at -0.175, 0 and +0.175 V with the common level of the deck's
   operating point under the preset, and read the tank's frequency from 35
   to 40 ns. They give the core's own f0, Kvco and curvature, which the
   bench prints beside the fit's.
3. The whole run starts from rest with the tank kicked, under the resumed
   controller of section 2.1. The controller holds the divider in reset for
   one ``clk`` period and closes the loop in in-phase mode at about
   30.7 ns as it releases it, so the transistor divider sets its own
   closure error. The run lasts 600 ns from the expected closure, as the
   settling runs, and the other block fits run beside it.

The whole run is judged by the same shell functions as the settling runs
(``tail_figures`` and ``agreement_figures`` in ``bench/loop_common.sh``),
so its figures carry the prefix ``full_`` and have the same meaning and lock
rule. The model starts from the whole run's closure state and is compared
by ``pll_model agree`` over in-phase mode. The figures that only this run
prints are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``full_f0_ghz``, ``full_kvco_mhz_per_v``, ``full_k2_mhz_per_v2``
     - The core's oscillator from the held runs
   * - ``full_f0_offset_mhz``, ``full_kvco_offset_pct``
     - The core's f0 and Kvco less the fit's
   * - ``full_agreement_pct``, ``full_agreement_rms_pct``,
       ``full_agreement_fall_pct``
     - Agreement of the model with the whole run's closure
   * - ``full_vd_close_mv``
     - Mean VD over the period before closure, the model's start
   * - ``full_vd_<t>ns_mv``, ``full_error_<t>ns_ps``
     - Mean VD and mean error over the 40 ns from t after closure
   * - ``cpu_osc_s``, ``cpu_held0_s`` to ``cpu_held2_s``, ``cpu_full_s``
     - CPU of the table, the held runs and the whole run

3. Results
==========

The present design's figures, with the VD preset and the reference step on
the whole transistor deck, are in section 3.2. Sections 3.0 and 3.1 and the
table below record earlier designs and the runs that led to them.

The figures below come from the clean-clone ``.ci/run`` of commit 4662ed0,
one run of the bench at each corner on the schematic. Phase errors are
feedback less reference at the first phase detector's inputs, positive when
feedback is late. The settling run and the model comparison use the
behavioural oscillator and divider fitted at the corner, and the transistor
run is the whole schematic. Times of the tail are after closure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, f0, Kvco from the oscillator table
     - 4, 6.3992 GHz, 389.1 MHz/V
     - 5, 6.3928 GHz, 448.8 MHz/V
     - 2, 6.3886 GHz, 336.8 MHz/V
   * - Divider release window, first edge after the release
     - 1.81 to 3.04 ns
     - 2.00 to 3.23 ns
     - 1.66 to 2.89 ns
   * - Settling run, closure, lock, pumps off, switch, pumps on (ns)
     - 30.72, 380.72, 380.78, 385.73, 390.76
     - 30.87, 370.85, 370.91, 375.86, 380.90
     - 30.63, 380.62, 380.68, 385.65, 390.67
   * - Closure error
     - +847.5 ps
     - +1137.6 ps
     - +599.7 ps
   * - Peak of the tail and its time
     - -118.8 ps at 364.5 ns
     - -92.3 ps at 359.5 ns
     - -45.9 ps at 394.6 ns
   * - Model from the same closure, peak and its time
     - -117.5 ps at 249.3 ns
     - -103.9 ps at 249.1 ns
     - -33.1 ps at 374.4 ns
   * - Error at the mode change
     - -112.5 ps
     - -87.2 ps
     - -40.6 ps
   * - Last 20 periods, first and last error
     - -74.6 to -53.7 ps
     - -64.3 to -50.4 ps
     - -37.8 to -28.2 ps
   * - Mean VD of the last 10 periods less the 10 before
     - +0.63 mV
     - +0.32 mV
     - -0.06 mV
   * - VD and common mode at the end
     - -0.0026 V, 0.596 V
     - +0.0133 V, 0.568 V
     - +0.0316 V, 0.624 V
   * - ``settle_locked``
     - 1
     - 1
     - 1
   * - Probe, core frequency at the fitted VD, offset from the fit
     - 6.4060 GHz at +0.0020 V, +6.0 MHz
     - 6.4077 GHz at +0.0160 V, +7.7 MHz
     - 6.4051 GHz at +0.0341 V, +5.1 MHz
   * - Transistor run, held VD and common mode
     - -0.0135 V, 0.6016 V
     - -0.0012 V, 0.5718 V
     - +0.0186 V, 0.6316 V
   * - Transistor run, closure (ns)
     - 20.74
     - 21.25
     - 19.89
   * - Transistor run, first and last error of ten periods
     - +154.3 to +130.0 ps
     - +157.0 to +144.5 ps
     - +153.4 to +124.0 ps
   * - Transistor run, drift 8δ, C1 change and its noise bound
     - -0.3 ps, +4.20 mV, 0.005 mV
     - +0.4 ps, +3.40 mV, 0.013 mV
     - -0.8 ps, +5.48 mV, 0.020 mV
   * - ``tran_locked``, ``locked``
     - 1, 1
     - 1, 1
     - 1, 1
   * - Supply power in the window
     - 16.07 mW
     - 12.30 mW
     - 20.65 mW
   * - Model agreement (RMS, fall time)
     - 5.4% (5.4%, 2.5%)
     - 6.1% (6.1%, 0.6%)
     - 12.1% (5.0%, 12.1%)
   * - CPU and wall time of the bench
     - 1398 s, 1267 s
     - 1349 s, 1229 s
     - 1407 s, 1243 s

In every settling run the controller closed the loop at about 30.7 ns with
feedback late by the release window's late end, declared lock about 340 to
350 ns later and changed mode inside the pump hold-off, with no slip. The
error crossed zero near 170 ns, reached a hump of -46 to -119 ps, about a
tenth of the closure error, and was falling at the end, where the mean VD
still moved by less than 1 mV over 50 ns. The model started from the same
closure state gives the same hump within 13 ps. Its time differs by up to
115 ns because the hump is flat, and the peak of a flat hump moves with
small differences. The lock plot (``doc/img/lock.png``) shows the tt run.

In the transistor runs the count is right, closure falls about 0.3 ns after
the feedback edge that the detectors must not see, C1 charges the way the
first error asks by far more than its drift bound, and the error falls by
12.5 to 29.4 ps. The run at slow, which grew in every run before the
varactor bias filter, now falls as well. The cause was not traced.

3.0 On the design with every varactor well
------------------------------------------

The table above is from the design before the varactor wells and the
10 MΩ averager. The bench was run again at each corner on the schematic with
every well and the 10 MΩ averager (runs ``build/run-wells/loop_tt`` and
``loop_slow`` on commit b3da563, ``loop2_fast`` on commit 9d60455, whose
bias also hints its operating point at vbp). The figures that moved are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, f0 at VD = 0 from the oscillator table
     - 4, 6.4124 GHz
     - 5, 6.4261 GHz
     - 2, 6.3848 GHz
   * - Closure error
     - +848.8 ps
     - +1138.1 ps
     - +597.2 ps
   * - Peak of the tail and its time
     - -216.1 ps at 254.6 ns
     - -324.3 ps at 244.5 ns
     - -30.8 ps at 429.6 ns
   * - Model from the same closure, peak
     - -216.4 ps
     - -355.6 ps
     - -20.8 ps
   * - Last 20 periods, first and last error
     - -109.4 to -76.0 ps
     - -174.8 to -132.7 ps
     - -28.2 to -22.3 ps
   * - Common mode at the end less VDD/2, read from
     - -15.6 mV, 492 ns
     - -9.2 mV, 492 ns
     - -22.4 mV, 492 ns
   * - ``settle_locked``, ``tran_locked``
     - 1, 1
     - 0, 1
     - 1, 1
   * - Model agreement
     - 6.0%
     - 9.6%
     - 6.5%
   * - CPU of the bench
     - 1188 s
     - 1150 s
     - 1236 s

The re-centred tank leaves the band search's chosen code 12 MHz above
6.4 GHz at tt and 26 MHz above it at slow, against 1 MHz below and 7 MHz
below before, and the loop starts from that residual with VD preset to 0.
The hump of the tail grows with it: at slow it reaches -324 ps, over the
250 ps bound, and the row ``lock`` is open there (design review, DR-38). The
model from the same closure gives -356 ps, so the hump is the loop's and
not the bench's. The error was still falling at the end of every run. The
common mode is read 492 ns after closure, a tenth of the pump's common-mode
recovery time of 4.5 to 5.4 µs (pump section 4), so it is not the settled
common mode.

3.1 Whole transistor run at tt
------------------------------

The whole transistor run was made once at tt on the schematic, by
``make loop-full``'s command on commit 89e7c19, in run folder
``build/run-full/full_tt1``. The ``loop`` bench was run at tt on commit
06bdf9b, whose bench code is the same, in ``build/run-full/loop_tt2``. Both
runs fit the oscillator with the core's tank load (section 2.3).

The fitted oscillator and the core's own are listed below. The fit comes
from the oscillator table at code 4, and the core from the held runs of the
whole deck, read 35 to 40 ns after their start.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fit, oscillator table
     - Core, held runs
   * - f0 at VD = 0
     - 6.39922 GHz
     - 6.40053 GHz (+1.32 MHz)
   * - Kvco, ±0.175 V
     - 389.13 MHz/V
     - 389.11 MHz/V (-0.005%)
   * - Curvature
     - -54.6 MHz/V²
     - -42.1 MHz/V²

The core runs 1.3 MHz above the fit. About 0.8 MHz of that is the whole
deck's shorter mean time step (2.94 ps against 3.11 ps), and about
0.15 MHz is its kicked start, which is still settling at 35 to 40 ns (loop
oscillator fit load note). The ``loop`` bench's probe read 6.40602 GHz at
VD = +2.0 mV at 18.75 ns, 6.0 MHz over the fit (``tran_probe_offset_mhz``),
because the core has not settled by then. The loop bench has no second
held point, so it prints no Kvco of the core.

The whole run and the settling run of the ``loop`` bench are listed side by
side below. Each model row is ``pll_model step`` started from that run's
own closure state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Settling run, ``loop_tt2``
     - Whole run, ``full_tt1``
   * - Oscillator and dividers
     - behavioural, fitted
     - transistors (schematic)
   * - Closure, lock, pumps off, switch, pumps on (ns)
     - 30.72, 380.72, 380.78, 385.73, 390.76
     - 30.73, 370.72, 370.78, 375.74, 380.77
   * - VD before closure, at the oscillator pins
     - 0.0 mV
     - +8.25 mV (+1.12 mV across the pump outputs)
   * - Closure error
     - +837.5 ps
     - +38.5 ps
   * - Peak error and its time after closure
     - -119.0 ps at 364.5 ns
     - +38.5 ps, the closure error (no sign change)
   * - Error at the mode change
     - -112.7 ps
     - +2.3 ps
   * - Tail, first and last two of 20 periods
     - -74.7 to -53.7 ps
     - +4.61 to +4.63 ps
   * - Largest differential error
     - 119.0 ps
     - 4.67 ps
   * - VD and common mode at the end
     - -2.6 mV, 0.596 V
     - +0.3 mV, 0.596 V
   * - Edge difference, lock
     - 0, ``settle_locked`` = 1
     - 0, ``full_locked`` = 0
   * - Model peak and its time after closure
     - -116.0 ps at 249.3 ns
     - -18.9 ps at 174.3 ns
   * - Model agreement (RMS, fall time)
     - 5.3% (5.3%, 3.8%)
     - 52.4% (47.5%, 52.4%)
   * - CPU of the run
     - 389 s, loop half on transistors
     - 3257 s, whole deck

In the whole run the transistor divider closed the loop 38.5 ps from lock,
against 837.5 ps at the late end of the release window that the settling
run takes. The error then falls without changing sign, to +2.1 ps at 240
to 320 ns, and steps to +4.6 ps at the mode change, where it stays. The
mean VD at the oscillator pins over successive 40 ns windows from closure
is +5.65, +3.83, +2.13, +1.19, +0.58, +0.24 and -0.01 mV, and stays within
±0.3 mV after 240 ns, so the run has settled well before its end. The pins
carry a tank-frequency ripple of about ±25 mV, and the common mode lies
6 mV under the preset level at the end. There is no slip.

The whole run does not lock by the rule of section 2.1. Every condition
holds except the one that the error still falls over the last 20 periods:
it has settled at +4.6 ps, and its last value lies 0.03 ps above its first.

The model does not agree with the whole run within 20%. The run's first
error is only 38.5 ps, so a few picoseconds count for much in the figure,
and the model's start is not the run's state. Before closure the
preset holds the pump outputs and C1 near 1.1 mV, while the oscillator's
start still draws current through the extra-pole resistors and leaves
8.25 mV at the pins, which dies away over about 70 ns by itself. The model
places the 8.25 mV on every filter node, C1 included, so its loop must
work it off and swings to -18.9 ps. As a check by hand on the same records
(``build/run-full/hand/diag``), the model started from the pump outputs'
1.12 mV agrees within 8.8% (RMS 6.3%) and, started from 0 V, within 34.8%.
The bench's figure stays the one above, taken from VD at the pins, the same
rule as the CI row.


3.2 VD preset and the reference step
------------------------------------

The figures below come from the clean-clone ``.ci/run`` of commit d98e80e
(run *CI-d98e80e*), one run of the bench at each corner on the schematic,
with the VD preset built and the step run of section 2.3. Phase errors are
feedback less reference at the first phase detector's inputs, positive when
feedback is late.

The three settling runs a corner are listed below. The worst residual is
half the wider band step of the chosen code plus one count, and the preset
code is the controller's own, which the bench checks against VD over the
period before closure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, worst residual
     - 4, 51.8 MHz
     - 5, 58.2 MHz
     - 2, 46.2 MHz
   * - Own residual: count, preset code, VD before closure
     - 4, -1, -25.0 mV
     - 8, -3, -71.1 mV
     - -5, 2, 52.5 mV
   * - Own residual: closure error, peak and its time
     - +856 ps, -141 ps at 280 ns
     - +1163 ps, -97 ps at 355 ns
     - +594 ps, -122 ps at 290 ns
   * - Worst residual above: count, code, VD before closure
     - 17, -6, -149.7 mV
     - 19, -6, -142.2 mV
     - 15, -5, -131.0 mV
   * - Worst residual above: closure error, peak
     - +872 ps, -81 ps at 365 ns
     - +1180 ps, -91 ps at 355 ns
     - +632 ps, -123 ps at 280 ns
   * - Worst residual below: count, code, VD before closure
     - -17, 6, 149.9 mV
     - -19, 6, 142.3 mV
     - -15, 5, 131.1 mV
   * - Worst residual below: closure error, peak
     - +825 ps, -152 ps at 290 ns
     - +1122 ps, -159 ps at 365 ns
     - +579 ps, -86 ps at 365 ns
   * - Lock of the three runs
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - Model from the own-residual closure, agreement
     - 5.1%
     - 6.2%
     - 3.2%

Every tail passes by falling, its last error 34 to 81 ps, and none is yet
settled by the 2 ps spread bound, since the doublet's tail is still
moving at the end of the 600 ns. Without the preset the same runs at the
worst residual peaked at -532 and +853 ps at tt and -569 and +1139 ps at
slow (loop band residual note), and the own-residual run at slow peaked at
-324 ps in the clean-clone CI run of commit 2d4675e. With the preset the
largest peak is -159 ps.

The step run on the whole transistor deck is listed below, with the model's
step from its own settled lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Probe, settled frequency less 6.4 GHz at the fitted VD
     - 1.54 MHz
     - 0.59 MHz
     - 1.48 MHz
   * - VD held, VD in lock before the step
     - -37.0 mV, -38.6 mV
     - -61.0 mV, -63.0 mV
     - 42.4 mV, 43.1 mV
   * - Closure, mode change
     - 40.87 ns, 35.74 ns
     - 41.37 ns, 35.87 ns
     - 40.03 ns, 35.65 ns
   * - Settled error before the step, spread
     - +5.5 ps, 5.3 ps
     - +5.7 ps, 6.7 ps
     - +1.3 ps, 0.5 ps
   * - First and last error after the step, less the settled error
     - -496.6 ps, +39.8 ps
     - -495.4 ps, +54.1 ps
     - -500.4 ps, +15.2 ps
   * - Edge difference, ``lock`` held, ``step_locked``
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
   * - Model: zero crossing and 37% fall time after the step
     - 119.2 ns, 62.9 ns
     - 115.5 ns, 62.6 ns
     - 120.4 ns, 62.8 ns
   * - Agreement (RMS, fall time)
     - 7.5% (3.2%, 7.5%)
     - 1.9% (0.9%, 1.9%)
     - 16.3% (7.9%, 16.3%)
   * - Supply power in lock
     - 16.1 mW
     - 12.4 mW
     - 20.6 mW

The model agrees within 20% at every corner, and the fall time sets the
figure. At fast the transistor loop falls to 37% about 16% later than the
model. The settled error before the step still spreads by 5 to 7 ps at tt
and slow, because the first compared edge is predicted by scaling the
probe's edges and leaves about 15 ps to settle in the 50 ns hold. Both
records are taken as the change from their own settled error, so the
spread enters the comparison at about 1% of the step.

4. Run time
===========

The bench runs in two stages. The oscillator table comes first, because the
band and the fitted oscillator feed every loop run, and its five control
points run as five processes at once. Then the three settling runs and the
other block fits run as four background processes, while the probe and the
step run of the whole deck run one after the other, which is the longer
path. The bench waits for all of them and fails when any fails. It prints
the CPU time of each part and of the whole bench, and its wall time
(``wall_s``).

In the clean-clone CI run of commit d98e80e the parts took the CPU times
below, at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU at tt, slow, fast
   * - Oscillator table and other block fits
     - 265 s, 275 s, 299 s
   * - Each of the three settling runs, 630.5 ns
     - 643 to 655 s, 622 to 639 s, 642 to 668 s
   * - Probe, 38.75 ns
     - 309 s, 294 s, 324 s
   * - Step run, about 262 ns
     - 1916 s, 1846 s, 2003 s
   * - Whole bench, CPU and wall
     - 4535 s and 3473 s, 4412 s and 3396 s, 4703 s and 3574 s

The whole deck takes 7.3 to 7.6 CPU seconds a nanosecond, against about
5.6 before ``vd_preset`` joined the loop half. The bench's wall time is that
of its whole deck in series plus the oscillator table, under the load of
the rest of CI.

The rest of this section describes earlier runs. The settling run closed
at 30.7 ns in place of 120.7 ns, because its controller starts from the
state before closure, so it lasted 410.5 ns in place of 500.5 ns. The transistor run lasts about 3 ns longer than before,
because the reference edge that closes the loop must come after 18.75 ns
and raise ``clk100``.

The times are listed below for the clean-clone CI run of commit 2f12e8b
at tt (run *CI*, parts in series) and for the runs ``build/run-loop2/r4``
(tt), ``r2`` (slow) and ``r3`` (fast) of the bench as it was before its
oscillator table ran side by side. In runs r2 and
r3 the transistor run's figure also counted the background process, which
ended during it, because of a fault in the bench's CPU bookkeeping, so the
settling run and the other fits are subtracted from it below. The fault
was fixed before run r4. The machine was shared with other runs
throughout, most heavily during r3.

.. list-table::
   :header-rows: 1

   * - Part
     - Simulated
     - CI, tt, CPU
     - r4, tt, CPU
     - r2, slow, CPU
     - r3, fast, CPU
   * - Oscillator table
     - 8 codes at 5 VD points, 5 runs
     - 482 s with the other fits
     - 255 s
     - 308 s
     - 284 s
   * - Other block fits
     - pumps, comparators, detectors, filter
     -
     - 113 s
     - 97 s
     - 149 s
   * - Settling run
     - 500.5 ns, now 410.5 ns, loop half and controller
     - 775 s
     - 620 s
     - 572 s
     - 690 s
   * - Probe
     - 18.75 ns, whole deck
     - 280 s
     - 232 s
     - 223 s
     - 264 s
   * - Transistor run
     - 72 to 75 ns, now 75 to 78 ns, whole deck
     - 921 s
     - 899 s
     - 811 s
     - 1026 s
   * - Whole bench, CPU
     -
     - 2496 s
     - 2158 s
     - 2054 s
     - 2453 s
   * - Whole bench, wall
     -
     - about 2500 s
     - 1451 s
     - 1403 s
     - 1754 s

The wall time was then set by the oscillator table, the probe and the
transistor run. With the table's five runs at once, the probe and the
transistor run set it. In run ``build/run-dev/loop_tt`` (tt, outside CI)
the table took 35 s of wall time, and the whole bench 868 s of wall time
and 1502 s of CPU. In the clean-clone CI run of commit e1ddcdf the bench
took 1246 to 1353 s of wall time and 1593 to 1771 s of CPU at the three
corners. Every part that remains feeds a printed figure.

The oscillator table now loads the tank with the core's first stages and
the benches' spine. Run side by side at tt, one control point at a time,
the table took 196 s of CPU against 146 s with the earlier stand-in fixture
(runs ``cpu_new2`` and ``cpu_old2`` in ``build/run-full/hand``). The whole
divider chain in the fixture would have cost 4.3 times the stand-in
fixture's CPU in a short run (94.5 s against 22.1 s), for 0.01 MHz. In run ``build/run-full/loop_tt2`` the table
took 225 s with two runs at a time on a shared machine, and the bench
1247 s of CPU and 747 s of wall time, with the settling run at 600 ns.

``make loop-full`` took 4457 s of CPU (74 minutes) and 3748 s of wall time
in run ``build/run-full/full_tt1``. The table took 197 s with three runs at
a time, the three held runs 286 to 296 s each side by side, and the whole
run of 630.5 ns 3257 s on one ngspice thread, 5.2 s a nanosecond, with the
other fits beside it.
