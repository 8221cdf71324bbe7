.. ----------------------------------------------------------------------------
.. dividers.rst      High-speed dividers and clock buffers
.. ----------------------------------------------------------------------------

==========================================
Amidrift high-speed dividers and buffers
==========================================

1. Design
=========

The 6.4 GHz tank drives a CML divide-by-2 (``cml_div2``, scale 1) directly.
Its 3.2 GHz outputs feed the spine buffer (``cml2cmos``, scale 1) and a second
CML divide-by-2 (``cml_div2``, scale 0.8). The 1.6 GHz outputs of the second
stage go through a small buffer (``cml2cmos``, scale 0.25) to a TSPC
divide-by-2 (``tspc_div2``), whose 0.8 GHz output clocks the static divider.

Each CML latch has rppd loads, a track pair and a hold pair. The two tails of
a latch are switched directly by opposite clock phases through cap_cmim, and
their gates are biased from the block's own 20 µA diode through 10 kΩ rppd
resistors. A clock pair above a current source would need four stacked
devices, and with the tank's common mode at VDD/2 that does not fit 1.14 V.
The average current therefore follows both the bias current and the clock
swing. Because the input is AC coupled, the tank's common mode does not
matter.

The buffer has two NMOS pairs with PMOS mirror loads, in opposite phase, each
followed by an inverter chain. Weak cross-coupled inverters between the two
chains pull both phases to a common crossing, which removes most of the duty
error that the mirror's slow edge would otherwise cause. The opposite chain
ends in a dummy output stage so that both phases see the same load.

2. Ports and parameters
=======================

The ports follow the block interfaces of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Ports
     - Parameters
   * - ``cml_div2``
     - ``vdd vss ip in op on ibias``
     - ``scale`` (1 at 6.4 GHz, 0.8 at 3.2 GHz)
   * - ``cml2cmos``
     - ``vdd vss ip in out ibias``
     - ``scale`` (1 for the spine, 0.25 for the TSPC stage)
   * - ``tspc_div2``
     - ``vdd vss clk q``
     -

``scale`` multiplies every transistor width and divides every load resistor,
so the current scales with it. In ``cml_div2`` the coupling capacitors scale
with it as well. ``ibias`` takes 20 µA from the bias block into the block's
own diode-connected NMOS.

3. Testbench
============

The ``div`` testbench drives the first stage from two sine sources at 6.4 GHz
with a common mode of VDD/2 and 0.4 V peak a side, through 100 Ω and 10 fF a
side. Bias currents are ideal 20 µA sources. The loads are as follows:

* the spine: 100 fF of route (500 µm at 0.2 fF/µm) and four ``sg13g2_buf_8``
  inputs, each buffer loaded with 20 fF,
* the TSPC output: 6 fF of route and the clock pin of a toggling
  ``sg13g2_dfrbp_1``,
* the inner nets: 6 to 8 fF of route, as in the core netlist.

The chain is exactly symmetric, so a noise-free transient can stay at the
latches' balance point. The testbench starts both CML stages unbalanced with
``.ic``. A second set of runs drives 0.3 V a side, the smallest tank swing, and
finds the highest input frequency at which the chain still divides by
bisection between 6.4 and 11.2 GHz (four runs, 0.3 GHz resolution).

A run passes when the spine is within 0.1% of half the input, the input over
the TSPC frequency is within 0.1% of 8, and both outputs swing beyond 10% and
90% of the supply. Power is that of the whole chain including its four bias
currents, and excludes the kit cells used as loads.

4. Results
==========

The figures below come from the ``div`` testbench on the schematic, one run
at each corner and crossing. The four crossings at 1.14 V put slow devices
with cold and fast devices with hot, each with the passives at both of their
corners, and are run by ``make crossings-div`` outside CI.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 10 11 11 12

   * - Corner
     - Spine (GHz)
     - TSPC (GHz)
     - Ratio
     - Duty (%)
     - Power (mW)
     - fmax (GHz)
   * - tt, 1.20 V, 27 °C
     - 3.2000
     - 0.80005
     - 7.9995
     - 50.61
     - 7.97
     - 8.8
   * - ss, 1.14 V, 105 °C, passives wcs (slow)
     - 3.2000
     - 0.80005
     - 7.9995
     - 52.82
     - 6.35
     - 7.0
   * - ff, 1.26 V, -40 °C, passives bcs (fast)
     - 3.2000
     - 0.80005
     - 7.9996
     - 50.01
     - 9.61
     - 10.6
   * - ss, 1.14 V, -40 °C, passives wcs
     - 3.2000
     - 0.80000
     - 8.0000
     - 53.06
     - 6.46
     - 7.3
   * - ss, 1.14 V, -40 °C, passives bcs
     - 3.2000
     - 0.80002
     - 7.9998
     - 52.82
     - 6.70
     - 7.3
   * - ff, 1.14 V, 105 °C, passives wcs
     - 3.2000
     - 0.80009
     - 7.9991
     - 50.26
     - 7.30
     - 8.8
   * - ff, 1.14 V, 105 °C, passives bcs
     - 3.2000
     - 0.80006
     - 7.9994
     - 50.11
     - 7.50
     - 8.5

The ratio differs from 8 by up to 0.01% because the edges are still settling
in the measurement window, and it moved closer to 8 each time the window was
placed later. Duty is that of the spine at half the supply. fmax is the
highest input frequency found to divide with 0.3 V a side.

Block currents at the typical corner, from the same circuit with one supply
source for each block, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Supply (mA)
     - Plan (mA)
     - Output swing
   * - ``cml_div2``, scale 1
     - 1.92
     - 2.0
     - 0.59 V peak to peak a side
   * - ``cml_div2``, scale 0.8
     - 1.32
     - 1.2
     - 0.73 V peak to peak a side
   * - ``cml2cmos``, scale 1
     - 2.91
     - 2.5
     - rail to rail, 28 ps rise and 27 ps fall (20 to 80%)
   * - ``cml2cmos``, scale 0.25
     - 0.36
     - 0.6
     - rail to rail
   * - ``tspc_div2``
     - 0.04
     - 0.2
     - rail to rail

Each CML block also takes its 20 µA bias current. The spine buffer is 16%
over its plan value, mostly in the dummy output stage and the second chain
that keep the duty near 50%.

5. Limitations
==============

The margin in input frequency is smallest at the slow corner with the
smallest tank swing (7.0 GHz against 6.4 GHz), where the second stage stops
dividing first because the first stage's output swing falls with frequency.
Because the CML tails are switched by the clock, the chain power grows with
the tank swing, from 7.73 mW at 0.3 V a side to 8.15 mW at 0.5 V at the
typical corner. The spine duty rises to about 53%
at the slow corners.

6. Behavioural model
====================

``bench/models/vco_div_behav.sp`` stands in for the oscillator and the whole
divider chain in the closed-loop settling run. It is a testbench model and
never part of the product netlist. The frequency is
f0 + kvco·VD + k2·VD² with VD = VCP - VCN. The output phase in cycles is the
nominal ramp f0·t/32 plus an integrated offset, and only the offset is held
on a capacitor, so its value stays at a few cycles over microseconds. The
``div``, ``divb`` and ``fb_clk`` outputs are tanh-shaped edges of 30 ps at CMOS
levels behind 200 Ω, with ``divb`` the complement of ``div``.

The model has a reset input (``rst_n``). While it is low, the integrator
cancels the nominal ramp and pulls the phase to a fixed value within about
100 ps, and ``div`` is held low. After release the phase runs from that
value, so the first rising edge comes ``tfirst`` after the release, and the
output stays low until then. The settling run sets ``tfirst`` to the late
end of the transistor divider's release window at the corner (loop section
2.1). A release 30 ns into a standalone run gives the first edge within
4 ps of ``tfirst``.

The ``behav`` testbench holds VD at 0.1 V for 0.52 µs with ``div`` and
``divb`` loading the real ``pfd_mux``, and compares the frequency over 90
output cycles with (f0 + kvco·VD)/32. The error must stay within 1e-5. The
measured error is 3.8e-7, close to the print resolution of the 447 ns span
(2.2e-7), and ``divb`` falls 0.93 ps after ``div`` rises at the mux inputs.
The run takes 137 CPU seconds. Over 390 cycles and 2 µs it gave 1.0e-7 in
about 7 CPU minutes, so the shorter span keeps the figure 26 times inside its
limit.
