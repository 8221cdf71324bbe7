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
VD = VCP - VCN and a common step cancels to first order.

The divider starts with a CML divide-by-2, whose 3.2 GHz output drives the
clock spine through a CML-to-CMOS buffer. A second CML stage, a small
buffer, a TSPC stage and a static divider follow, for a total ratio of 32.
The static divider's last stage is three matched flip-flops of the
project's own design (``skew_dff``), which give ``div``, ``divb`` and
``fb_clk`` from the same rising clock-to-q path.

Two tri-state phase detectors drive two cascode charge pumps. Pump 2 has up
and down swapped, so an up pulse raises VCP and lowers VCN. In differential
mode the mux feeds the second detector ``refb`` and ``divb``, so it fires
half a reference period after the first, and each pump's mismatch ripple,
of opposite sign on its own line, cancels in VD at the reference frequency.
The ``inphase`` bit puts both detectors on the same edges. Both detectors
share a reset input, which holds them idle until the loop is closed.

The pumps feed a floating differential filter of rppd and cap_cmim with two
extra poles toward the oscillator. The common-mode feedback senses both
lines through 10 MΩ rhigh resistors and trims both sink currents, holding
the lines at VDD/2. Two clocked comparators watch VD against ±0.35 V for the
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
   * - closed loop
     - Loop values, settling run and transistor run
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
under ``signoff``. The table of every row with its figure at each corner is
kept in the project's README, and each block's section gives its own
figures. The main figures at the typical corner are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Bench
   * - Band coverage, VD = ±0.35 V
     - 5.954 to 6.870 GHz
     - ``vco``
   * - Least band overlap
     - 156% of a step
     - ``vco``
   * - Kvco on VD, band code 3
     - 286 to 465 MHz/V over codes and VD
     - ``vco``
   * - Common-mode ratio
     - 0.089
     - ``vcocm``
   * - Pump current, each pump
     - 78.5 µA
     - ``cp``
   * - Closed loop
     - locked, in both modes
     - ``loop``
   * - Supply power in lock
     - 16.0 mW
     - ``loop``, transistor run

A 1% reference duty error is a common skew of 50 ps. One provisional run at
49% duty gave a differential spur of -60.3 dBc and a mode gain of -15.7 dB,
so the differential mode needs a reference within a few tenths of a percent
of 50% to keep its advantage.

3. Bench run time
=================

Each bench's CPU time for one run at the typical corner is listed below,
from the runs made while designing on a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run
   * - ``vco``
     - 3 corners
     - 8 to 10 min
   * - ``vcocm``
     - 3 corners and 8 samples at tt
     - 12 to 15 min
   * - ``vcostart``
     - slow at -40 °C
     - 2 min
   * - ``cp``
     - 3 corners, and 3 more for the fault
     - 2 to 3.5 min
   * - ``cmp``
     - 3 corners
     - 0.5 min
   * - ``div``
     - 3 corners
     - 3.8 min
   * - ``clk``
     - 3 corners
     - 4.7 min
   * - ``behav``
     - once
     - 7 min
   * - ``loop``
     - 3 corners
     - 36 min (fit 1.5, settling run 18, transistor run 14)
   * - ``spur``
     - not in CI yet
     - about 1.7 h
   * - spur known-answer case
     - once, in ``make check``
     - 9.5 min

The whole transistor deck simulates at about 11 CPU seconds a nanosecond
(the ten-cycle transistor run), so the 620 ns settling run of
``make loop-full`` takes about two hours at one corner, well over
30 minutes. That is why two runs stand in for it in sign-off. One
``make loop-full`` run at tt, on the circuits of this release, was stopped
unfinished after about 2.5 CPU hours on the shared machine, so it has no
recorded lock result yet.

4. Open items
=============

The open rows, cells and faults are listed with their reasons in
``signoff/pending``, which CI prints. In short: the phase-domain model and
its rows (jitter, bandwidth, margin, drift hold, model agreement), the logic
and its flow, the drawn charge pump, three of the four faults, the spur
bench in CI, the mode gain, and the common-mode ratio at the fast corner.
