.. ----------------------------------------------------------------------------
.. cp_dual.rst      Dual charge pump datasheet section
.. ----------------------------------------------------------------------------

================
Dual charge pump
================

1. Design
=========

``cp_dual`` holds two cascode pumps of 70 µA nominal, mirrored 14:4 from the
20 µA ``ibias`` input through self-biased low-voltage cascode references.
Pump 1 drives ``vcp``, sourcing on ``up1`` and sinking on ``dn1``. Pump 2
drives ``vcn`` with the roles swapped, sinking on ``up2`` and sourcing on
``dn2``. Each current is steered between its line and a dump node, which a
unity-gain follower holds at the line voltage, so the cascode nodes keep
their voltage between pulses.

The common mode is sensed by two 10 MΩ rhigh resistors from the lines to an
averaging node, each bypassed by 50 fF. An NMOS pair compares that node with
``vcm`` and returns the signed difference of its halves into the sink
reference, which trims both sink currents by up to ±100 %. ``preset`` closes
transmission gates from both lines to ``vcm``, and ``en`` low turns every
switch to its dump node.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``up1``, ``dn1``
     - in
     - PFD 1 pulses, CMOS. ``up1`` sources into ``vcp``, ``dn1`` sinks
   * - ``up2``, ``dn2``
     - in
     - PFD 2 pulses, CMOS. ``up2`` sinks from ``vcn``, ``dn2`` sources
   * - ``vcp``, ``vcn``
     - out
     - Lines to the loop filter
   * - ``vcm``
     - in
     - Common-mode target, VDD/2 from ``bias``
   * - ``ibias``
     - in
     - 20 µA sourced by ``bias`` into an internal diode
   * - ``en``
     - in
     - Pumps active while high
   * - ``preset``
     - in
     - Holds both lines at ``vcm`` while high

2. Switch timing
================

Each source line switch is driven by a NAND of its input with ``en``, and its
dump twin by the next inverter. Each sink line switch is driven by that
inverter and its dump twin by a third stage. Every line switch thus closes
before its twin opens, and no cascode node empties into a line. The weak
pull-up of the sink stage matches the sink on-time to the source on-time.
The residual common charge of one 150 ps overlap pulse is within about 1.5 fC
over the corners, and the common-mode feedback removes it.

3. Results
==========

The ``cp`` testbench holds both lines at VDD/2 plus an offset, ±VD/2, and
fires both phase detectors as in lock with a 150 ps overlap in differential
mode. The loop filter is left out, because the lines are held at DC from the
start and it carries no current. The same script runs as the ``pump``
testbench of the drawn pump's own configuration, which lists ``cp_dual``
alone, and then brings the bias schematic as part of its fixture. The common-mode error is the offset,
less ``vcm``, at which the common charge of one period is zero. The pump
currents are read at that offset with each switch on alone for 3 ns. The
bias block supplies ``ibias`` and ``vcm``. The results of
``signoff sim`` of the 70 µA pump (commit 7c70def) at each corner are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Icp, up1 at VD = 0
     - Common-mode error
     - Current shift at ±0.35 V
     - Up/down mismatch
     - Power
   * - tt
     - 73.3 µA
     - 3.7 mV
     - 0.67 %
     - 1.4 %
     - 397 µW
   * - slow
     - 62.0 µA
     - 0.8 mV
     - 1.19 %
     - 1.6 %
     - 325 µW
   * - fast
     - 86.7 µA
     - 7.0 mV
     - 0.82 %
     - 1.1 %
     - 488 µW

The rows ``cp_cm_error`` and ``cp_current_shift`` of the project allow 20 mV
of common-mode error and a 2 % current shift. The pump current follows the bias current, which scales with
VDD over the rppd resistance, so Icp·Rz moves much less than Icp alone.

4. Common-mode settling
=======================

The averaging node has a time constant of about 1 µs, so a free-running
transient needs several microseconds to reach the final common mode. A
1.5 µs transient at fast with VD = +0.35 V, 1 ns overlap pulses and a 30 mV
start error showed an overdamped recovery with no ringing. The testbench
therefore finds the balance point with held lines rather than by waiting for
the loop.

The rhigh averager places about 17 nA across the lines at VD = 0.35 V, and
together with its bypass capacitors it adds about 0.1 pF across the lines,
which is part of C2.
