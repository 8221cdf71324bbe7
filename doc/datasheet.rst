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
the clean-clone ``.ci/run`` of commit d98e80e, are listed below.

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
     - ``loop``, whole transistor deck in lock, differential mode
   * - Closure error, peak of the settling tail, VD preset code -1
     - +856 ps, -141 ps at 280 ns after the first compared edge
     - ``loop``, settling run (behavioural oscillator and divider)
   * - Peak at the worst band residual, either side
     - -81 ps and -152 ps (±51.8 MHz, codes -6 and 6)
     - ``loop``, settling runs (behavioural oscillator and divider)
   * - Model agreement on a 500 ps reference step
     - 7.5%
     - ``loop``, whole transistor deck against ``pll_model refstep``

The model's agreement is judged against the whole core on transistors.
The ``loop`` bench starts the whole transistor deck in its settled lock in
differential mode, holds it 50 ns, delays the reference by 500 ps and runs
160 ns more, and ``pll_model refstep`` runs the same step from the model's
own settled lock. The figures at each corner are listed below (clean-clone ``.ci/run`` of commit d98e80e,
loop section 3.2).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settled error before the step, spread
     - +5.5 ps, 5.3 ps
     - +5.7 ps, 6.7 ps
     - +1.3 ps, 0.5 ps
   * - First and last error after the step
     - -496.6 ps, +39.8 ps
     - -495.4 ps, +54.1 ps
     - -500.4 ps, +15.2 ps
   * - Slip, ``lock`` held through the step
     - none, yes
     - none, yes
     - none, yes
   * - Model zero crossing, 37% fall time
     - 119.2 ns, 62.9 ns
     - 115.5 ns, 62.6 ns
     - 120.4 ns, 62.8 ns
   * - ``model_agreement`` (RMS, fall time), at most 20%
     - 7.5% (3.2%, 7.5%)
     - 1.9% (0.9%, 1.9%)
     - 16.3% (7.9%, 16.3%)
   * - CPU of the step run
     - 1916 s
     - 1846 s
     - 2003 s

The settling runs at the band search's own residual and at the worst
residual either side, with the VD preset from the residual count, all lock
with their peaks listed in loop section 3.2.

A reference duty error is a common skew, which the differential mode
doubles at the reference frequency. Runs at 49%, 49.8%, 50.2% and 51% duty
gave a mode gain of -15.6 to -25.7 dB at VD = 0 (see the reference spur
section), so the differential mode needs a reference much closer to 50%
than 1% to keep any advantage.

3. Bench run time
=================

Every command bench prints its own CPU seconds (``cpu_s``, the run and its
finished child processes). The table below lists them from the clean-clone
``.ci/run`` of commit d98e80e on an 8-core machine. Every ngspice run is
single-threaded. Four benches run some of their decks side by side: the
``loop`` bench runs the five control points of its oscillator table at
once, and then its three settling runs and the other block fits beside the
probe and the step run of the whole transistor deck, the ``cp`` bench runs
its three common-mode searches at once, and the ``spur`` bench runs its
common-mode step deck beside its first pass and its line transfer beside
its swapped deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run (s)
   * - ``loop``
     - 3 corners
     - 4412 to 4703, of which the step run 1846 to 2003, the probe 294 to
       324 and each settling run 622 to 668
   * - ``model``
     - 3 corners
     - 622 to 860
   * - ``spur``
     - 8 samples at 3 corners
     - 132 to 168
   * - ``vcocm``
     - 3 corners and 8 samples at tt
     - 62 to 79
   * - ``vco``
     - 3 corners
     - 128 to 165
   * - ``clk``
     - 3 corners
     - 152 to 161
   * - ``div``
     - 3 corners
     - 100 to 108
   * - ``cp``
     - 3 corners, 3 more under a fault and 3 for the drawn pump's
       configuration
     - 388 to 432
   * - ``cmp``
     - 3 corners
     - 28 to 34
   * - ``filter``
     - 3 corners, and 3 more for a fault
     - 27 to 30, 22 to 32 under the fault
   * - ``behav``
     - once
     - 109
   * - ``vcostart``
     - once, at slow and -40 °C
     - 43
   * - ``logic``
     - once, and once more for a fault
     - 9 to 10
   * - spur known-answer case
     - once, beside sign-off
     - 715
   * - ``preset``
     - not in CI, since no row reads it
     - 34 to 45 (VD preset levels section)
   * - ``bias_settle``
     - not in CI, since no row reads it; the logic bench reads its
       committed case
     - 11 to 13 (runs under ``build/run-wells``)

Sign-off holds at most eight runs at once and starts them in the order of
the limits file's rows, so the ``loop`` bench starts about 12 minutes in.
The rows took 4272 s, the three faults 507 s after them, and the drawn
pump's configuration about 3 minutes after that. The whole ``.ci/run``
took 5045 s (84 minutes) and 26333 CPU seconds of user time, over the
60 minutes that the plan allows and over 75 minutes. From its 43rd minute
the machine was shared with a second run, so the wall time is an upper
bound, but the user time alone is 55 minutes of eight cores. The longest
path is the ``loop`` bench's whole transistor deck, about 2300 CPU seconds
of probe and step run in series, and the nine settling runs cost 640 s
each, against 360 s before ``vd_preset`` added its 136 transistors and
96 resistors to the loop half.

A second clean-clone run, with every bench off that path and the
``loop`` bench's background runs at a lower priority (commit 482ef70),
failed: the ``model`` bench at tt, starved by the whole deck's runs and a
first run that still shared the machine, passed its 45-minute limit. The
priorities were withdrawn, so the design is that of commit d98e80e.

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
differential mode, the OpenROAD flow of the logic, and the drawn charge
pump with its fault and its extracted row.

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
