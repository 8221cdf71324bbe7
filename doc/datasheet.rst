.. ----------------------------------------------------------------------------
.. datasheet.rst      Amidrift clock PLL datasheet
.. ----------------------------------------------------------------------------

==========================
Amidrift 3.2 GHz clock PLL
==========================

1. Design
=========

Amidrift makes a 3.2 GHz clock from a 200 MHz reference in IHP SG13G2 at
1.2 V ±5% from -40 to 105 °C. A complementary cross-coupled LC oscillator
without a tail source runs at 6.4 GHz on a 1.0 nH differential coil of Q 10,
which is a pi model outside the blocks because the PDK has no inductor
model. A 3-bit binary cap_cmim bank sets the band, and two back-to-back MOS
varactor pairs, one driven from VCP on its body node and one from VCN on
its gate node, tune in opposite senses, so the frequency follows
VD = VCP - VCN and a common step cancels to first order. Every varactor
body off the substrate sits in its own isolated p-well, and pair B, whose
wells load its tank side, has one finger more to keep the two pairs equal.

The divider starts with a CML divide-by-2, whose 3.2 GHz output drives the
clock spine through a CML-to-CMOS buffer. A second CML stage, a small
buffer, a TSPC stage and a static divider follow, for a total ratio of 32.
The static divider's last stage is three matched flip-flops of the
project's own design (``skew_dff``), which give ``div``, ``divb`` and
``fb_clk`` from the same rising clock-to-q path. The logic holds the
divider in reset for one ``clk`` period before every closure. The
reference buffer takes the release on the falling reference edge and the
static divider on an 800 MHz edge, so the first compared feedback edge
falls within one 800 MHz period (1.25 ns) of its reference edge and the
loop closes near its lock point.

Two tri-state phase detectors drive two cascode charge pumps. Pump 2 has up
and down swapped, so an up pulse raises VCP and lowers VCN. In differential
mode the mux feeds the second detector ``refb`` and ``divb``, so it fires
half a reference period after the first, and each pump's mismatch ripple,
of opposite sign on its own line, cancels in VD at the reference frequency.
The ``inphase`` bit puts both detectors on the same edges. Both detectors
share a reset input, which holds them idle until the loop is closed.

The pumps feed a floating differential filter of rppd and cap_cmim with two
extra poles toward the oscillator. The common-mode feedback senses both
lines through two 10 MΩ rhigh resistors (16 nA across the lines at
VD = ±0.35 V) and trims both sink currents, holding the lines at VDD/2; it
recovers from a 50 mV common step to within 5 mV in 4.5 to 5.4 µs. Until
closure the pump's preset switches tie the lines to the levels of
``vd_preset``, VDD/2 ± k·VDD/96, where the controller sets k from the band
search's residual count, so the loop closes within about 10 MHz of
6.4 GHz instead of up to half a band step away. Two clocked comparators watch VD against ±0.35 V for the
drift monitor. One rppd divider and one rppd-defined current feed every
block, so the pump current times the filter's resistor holds over process
and temperature.

The blocks are listed below with their own datasheet sections.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Section
   * - ``coil``, ``lc_vco``, ``bias``
     - Oscillator, band bank, varactors, bias and references
     - Amidrift oscillator, coil and bias
   * - ``cml_div2``, ``cml2cmos``, ``tspc_div2``
     - High-speed dividers and clock buffers
     - High-speed dividers and buffers
   * - ``ref_buf``, ``static_div``, ``skew_dff``, ``pfd_mux``, ``pfd``
     - Reference, static divider, mux and phase detectors
     - Reference, divider, mux and PFDs
   * - ``cp_dual``, ``loop_filter``, ``drift_comp``
     - Pumps, filter and drift comparators
     - Dual charge pump, Loop filter, Drift comparator
   * - ``vd_preset``
     - Preset levels of the lines from the band search's residual count
     - VD preset levels
   * - closed loop
     - Loop values, settling runs and the reference step on the whole
       transistor deck
     - Loop and closed loop
   * - reference spur
     - Spur measurement, budget by mechanism, duty sensitivity
     - Reference spur
   * - ``amidrift_ctrl``
     - Sequencer, band search, lock detection, drift monitor, registers
     - Controller logic
   * - phase-domain model
     - Loop model, bandwidth, margin, drift ramps, logic bench
     - Phase-domain model
   * - noise
     - Phase noise and jitter estimate
     - Phase noise and jitter estimate

2. Results
==========

Every figure is from the schematic, that is the hand-written transistor
netlists with estimated wire loads, simulated by the project's benches
under ``signoff``, or from the phase-domain model on parameters fitted from
those netlists. The table of every row with its figure at each corner and
the run that made it is kept in the project's README, and each block's
section gives its own figures. The main figures at the typical corner, from
the clean-clone ``.ci/run`` of commit 2d4675e, are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Bench, source
   * - Band coverage, VD = ±0.35 V
     - 6.017 to 6.979 GHz
     - ``vco``, schematic
   * - Least band overlap
     - 166% of a step
     - ``vco``, schematic
   * - Common-mode ratio
     - 0.044 (0.038 to 0.046 over 8 samples)
     - ``vcocm``, schematic
   * - Pump current, each pump
     - 73 to 79 µA from -40 to 105 °C (70 µA nominal)
     - ``cp`` and ``model`` fits, schematic
   * - Closed-loop bandwidth
     - 3.02 to 4.39 MHz over codes, VD and modes
     - ``model``, model
   * - Phase margin, least
     - 61.6°
     - ``model``, model
   * - Integrated jitter, 10 kHz to 100 MHz
     - 0.31 ps (estimate from simulated sensitivities and device noise)
     - ``model``, model
   * - Worst differential reference spur, 8 samples
     - -95.3 dBc (-87.5 dBc at slow, -93.4 dBc at fast)
     - ``spur``, schematic
   * - Supply power in lock
     - 16.1 mW
     - ``loop``, transistor run
   * - Closure error, peak of the settling tail
     - +841 ps, -217 ps at 275 ns after closure (model -215 ps)
     - ``loop``, settling run (behavioural oscillator and divider)

The model's agreement on a phase step is judged against two runs at tt,
listed below; both were made on the design before the varactor wells and
the 10 MΩ averager, and neither was repeated on the present design. The CI row ``model_agreement`` compares the model with the
``loop`` bench's settling run, which has a behavioural oscillator and
behavioural dividers fitted at the corner and the loop half on transistors.
The whole transistor run of ``make loop-full`` is the whole core as
schematic, closed by the same controller, and is not part of CI. In both
the model starts from the run's own closure state and is compared by
``pll_model agree`` (loop section 3.1).

.. list-table::
   :header-rows: 1

   * - Run
     - Closure error, peak
     - Model peak
     - Agreement (RMS, fall time)
     - Lock by the tail rule
     - Run, CPU
   * - Settling run (CI row), behavioural oscillator and dividers
     - +837.5 ps, -119.0 ps at 364.5 ns
     - -116.0 ps at 249.3 ns
     - 5.3% (5.3%, 3.8%)
     - 1
     - ``build/run-full/loop_tt2``, 1247 s for the bench
   * - Whole transistor run, schematic
     - +38.5 ps, no sign change
     - -18.9 ps at 174.3 ns
     - 52.4% (47.5%, 52.4%), over the specification's 20%
     - 0, error settled at +4.6 ps
     - ``build/run-full/full_tt1``, 4457 s

The whole run closes 38.5 ps from lock and settles without a hump. Its
agreement misses 20% because the model starts with the 8.25 mV that the
oscillator's start leaves at its pins on every filter node, while C1 holds
about 1.1 mV, and its lock figure is 0 only because the settled error no
longer falls over the last 20 periods.

A reference duty error is a common skew, which the differential mode
doubles at the reference frequency. Runs at 49%, 49.8%, 50.2% and 51% duty
gave a mode gain of -15.6 to -25.7 dB at VD = 0 (see the reference spur
section), so the differential mode needs a reference much closer to 50%
than 1% to keep any advantage.

3. Bench run time
=================

Every command bench prints its own CPU seconds (``cpu_s``, the run and its
finished child processes). The table below lists them from the clean-clone
``.ci/run`` of commit 2d4675e on an 8-core machine. Every ngspice run is
single-threaded. Four benches run some of their decks side by side: the
``loop`` bench runs the five control points of its oscillator table at
once and then its settling run beside its transistor runs, the ``cp``
bench runs its three common-mode searches at once, and the ``spur`` bench
runs its common-mode step deck beside its first pass and its line
transfer beside its swapped deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run (s)
   * - ``loop``
     - 3 corners
     - 1138 to 1194
   * - ``model``
     - 3 corners
     - 508 to 673
   * - ``spur``
     - 8 samples at 3 corners
     - 124 to 151
   * - ``vcocm``
     - 3 corners and 8 samples at tt
     - 56 to 71
   * - ``vco``
     - 3 corners
     - 118 to 148
   * - ``clk``
     - 3 corners
     - 89 to 101
   * - ``div``
     - 3 corners
     - 89 to 92
   * - ``cp``
     - 3 corners, 3 more under a fault and 3 for the drawn pump's
       configuration
     - 352 to 376, 474 to 518 under the fault, 333 to 343
   * - ``cmp``
     - 3 corners
     - 26 to 28
   * - ``filter``
     - 3 corners, and 3 more for a fault
     - 13 to 18
   * - ``behav``
     - once
     - 62
   * - ``vcostart``
     - once, at slow and -40 °C
     - 39
   * - ``logic``
     - once, and once more for a fault
     - 8 to 9
   * - spur known-answer case
     - once, beside sign-off
     - 604
   * - ``bias_settle``
     - not in CI, since no row reads it; the logic bench reads its
       committed case
     - 11 to 13 (runs under ``build/run-wells``)

The ``cp`` bench now also runs a 45 µs common-step deck for the feedback's
recovery time. Sign-off holds at most eight runs at once and queues them in
the order of the limits file's rows. The rows took 1598 s, the three
faults 398 s after them, and the drawn pump's configuration 132 s after
that. The whole ``.ci/run`` took 2167 s (36.1 minutes) and 14415 CPU
seconds of user time, under the 60 minutes that the plan allows.

4. Crossing runs
================

Each block's shortest testbench was run once outside CI at four crossings
of the specification's ranges (``make crossings``, ``bench/crossings.sh``):
ss at 1.14 V and -40 °C with wcs passives, ff at 1.14 V and 105 °C with bcs
passives, ss at 1.14 V and 105 °C with bcs passives, and ff at 1.26 V and
-40 °C with wcs passives. The worst figure of each block over the four is
listed below, from the schematic (runs under ``build/run-oscc/crossings``).
Every row met its limit there. The oscillator and comparator runs were
made before the bias replicas were narrowed (commit 274c838), the pump runs
after it, and the ``vco`` bench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Block, testbench
     - Worst figure over the crossings
     - Limit
   * - Oscillator, ``vcocm``
     - Common-mode ratio 0.0878 (ff, 1.14 V, 105 °C)
     - ≤ 0.1
   * - Oscillator, ``vcostart`` (at -40 °C)
     - Start-up margin 2.629 (ss)
     - ≥ 2.5
   * - Dividers, ``div``
     - Ratio 7.9991 to 8.0000, fmax at least 7.0 GHz
     - 7.99 to 8.01, ≥ 6.8 GHz
   * - Reference, mux and detectors, ``clk``
     - PFD gain 49.83 to 50.41 ps, divider skew -0.05 ps, logic clock
       99.981 MHz
     - 45 to 55 ps, ±0.5 ps, 99.9 to 100.1 MHz
   * - Drift comparators, ``cmp``
     - Trip points ±0.3698 V (ff, 1.26 V, -40 °C)
     - 0.32 to 0.38 V
   * - Pumps, ``cp``
     - Common-mode error 14.13 mV, current shift 1.26 %
     - ≤ 20 mV, ≤ 2 %

The divider runs were made with a configuration that held the limits file
alone, so sign-off did not judge the project's own divider rows there, and
the figures above were compared with the limits by reading them.

5. Open items
=============

The open rows, cells and faults are listed with their reasons in
``signoff/pending``, which CI prints. In short: the mode gain of the
differential mode, the lock row at slow, where the band residual of the
re-centred tank gives a settling hump over the bound (loop section 3.0),
the OpenROAD flow of the logic, and the drawn charge pump with its fault
and its extracted row.

The band search counts code 0 only after the varactor bias filter has
settled. The filter's difference stays within 1 mV of its level from
42.3 µs after the bias enable at ss, 1.14 V and -40 °C (``bias_settle``,
oscillator section 7), and the first wait after enable has its own
register, STARTUP, whose reset value 0x48 gives 46.08 µs. Code 0 is then
counted from 56.3 µs after the release of ``rst_n``, and calibration ends
about 220 µs after it (controller logic section 4). The bias ``en`` must
rise no later than that release.

The mode gain has four recorded attempts in the spur mode gain note. The
fourth, mirror-image switch drivers, met the row on 7 of 8 samples at tt
but broke the pump's current-shift row and drifted at slow, so the drawn
pump keeps its drivers.
