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

The common mode is sensed by two rhigh resistors of 11 MΩ at tt from the
lines to an averaging node, each bypassed by 50 fF. An NMOS pair compares that node with
``vcm`` and returns the signed difference of its halves into the sink
reference, which trims both sink currents by up to ±100 %. ``preset`` closes
transmission gates from ``vcp`` to ``prep`` and from ``vcn`` to ``pren``,
the levels that ``vd_preset`` sets from the controller's code, and ``en``
low turns every switch to its dump node. The common-mode feedback compares
with ``vcm`` in preset as well.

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
     - Holds ``vcp`` at ``prep`` and ``vcn`` at ``pren`` while high
   * - ``prep``, ``pren``
     - in
     - Preset levels from ``vd_preset``, tied to ``vcm`` in the pump
       testbenches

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
drives the pumps from both phase detectors through their route loads. The
detectors' inputs come from sources behind 50 Ω with 30 ps edges, and both
detectors fire as in lock, the second half a period later, so every pulse
has the loop's width and edges (169.6, 233.8 and 126.0 ps at tt, slow and
fast). The loop filter is left out, because the lines are held at DC from
the start and it carries no current. The same script runs as the ``pump``
testbench of the drawn pump's own configuration, which lists ``cp_dual``
alone, and then brings the bias and detector schematics as its fixture. The
common-mode error is the offset, less ``vcm``, at which the common charge of
one lock period is zero. At that offset each switch is then held on for 3 ns
by a leading detector input, and its current is read over the flat top. The
results of ``signoff sim`` on the schematic of the pump with its 10 MΩ
averager at commit 3b5aeda (runs ``build/run-wells/cp_tt``, ``cp_slow`` and
``cp_fast``) are listed below. The pump was not run at the crossings of
the corners with this averager.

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
     - 4.1 mV
     - 0.87 %
     - 0.9 %
     - 396 µW
   * - slow
     - 61.9 µA
     - 2.0 mV
     - 0.90 %
     - 0.3 %
     - 323 µW
   * - fast
     - 86.7 µA
     - 6.6 mV
     - 1.16 %
     - 1.5 %
     - 489 µW

The ``cp`` testbench ties ``prep`` and ``pren`` to ``vcm``. At tt it prints
the same 63 figures with the preset ports as without them (4.08 mV of
common-mode error, 0.90 % current shift and 0.89 % mismatch). These differ
slightly from the table, whose runs had the bias block without its
operating-point hint.

The rows ``cp_cm_error`` and ``cp_current_shift`` of the project allow 20 mV
of common-mode error and a 2 % current shift. The pump current follows the
bias current, which scales with VDD over the rppd resistance, so Icp·Rz
moves much less than Icp alone.

The same testbench then fires each switch alone for 170 ps from a source
behind 50 Ω in place of its detector, at the settled common mode, and then
the source and sink of each pump together from one source. It prints the
charge of each lone pulse and its first moment about the centre of its
input (``q_<input>_fc_<point>``, ``t_<input>_ps_<point>``), and for the
joint pulses the moment of the residue, less its net charge taken out as a
scaled sink pulse, over the source pulse's charge (``pn_skew1_ps_<point>``,
``pn_skew2_ps_<point>``). In differential mode the skews of the two pumps,
one on each line, add. Note that a lone pulse also moves the dump node,
which a pulse pair in lock does not, so the lone moments carry about 40 ps
of the follower's recovery. The figures at VD = 0 and ±0.35 V are listed
below in ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew of pump 1, pump 2 at VD = 0
     - Sum of the two at VD = -0.35, +0.35 V
   * - tt
     - 3.3, 3.5
     - 11.3, 11.2
   * - slow
     - -2.6, -2.5
     - 1.9, 1.3
   * - fast
     - 7.6, 7.8
     - 17.5, 17.3

4. Common-mode settling
=======================

The averager's halves carry their own substrate capacitance, so a common
step on the lines reaches the amplifier at once only through the 50 fF
bypass capacitors, and the rest follows with the averaging node's time
constant of about 2.5 µs. The ``cp`` testbench measures this on lines held
at VD = 0 and the settled common mode. Both lines step by 50 mV in 30 ps,
and the recovery time runs from the step until the averaging node stays
within 5 mV of its level at the end of a 45 µs run. The mean over the last
8 µs must agree with the 8 µs before within 1 mV, or the testbench fails.
The results of the runs of section 3 are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at the averaging node at once (``cm_at_once_mv``)
     - Recovery time to 5 mV (``cm_recovery_ns``)
   * - tt
     - 12.2 mV
     - 5.14 µs
   * - slow
     - 12.9 mV
     - 5.39 µs
   * - fast
     - 11.5 mV
     - 4.45 µs

Whether the tail costs the pumps headroom at 1.14 V was read on the slow
corner by hand: the ``cp`` bench's lock decks at VD = ±0.35 V were run with
both held lines 50 mV above and 50 mV below the settled common mode (decks
under ``build/run-wells/headroom``). The sources, which the feedback does not
trim, moved by at most 1.9 % (the source on ``vcn`` at VD = +0.35 V with the
lines 50 mV low, where ``vcn`` sits at 0.345 V), and by under 1 % in every
other case. The sinks moved by about ±40 %, which is the feedback trimming
them against the held error, not a loss of headroom. A 50 mV common error
is also five times what the loop's settling runs showed with these halves
(10 mV at slow, DR-33 in the design review), so the tail is left in the
circuit and no bypass is added for headroom.

Bypass capacitors that passed nine tenths of a step at once would need
about 1.4 pF a half and would put 0.7 pF across the lines, three times the
C2 that the loop filter counts on, so the 50 fF capacitors are kept. The
halves are not shortened either, because the averager's DC current across
the lines, 15.9 nA at VD = ±0.35 V at tt in the spur testbench, is
replaced by the pumps every period and shows as a fref line in in-phase
mode (see "cp_dual: averager shortened to fit the loop run"). Together with
its bypass capacitors and its own substrate capacitance the averager puts
about 0.1 pF across the lines, which is part of C2.

The amplifier's own offset, about 4 mV at tt, is what the pump testbench
reads as its common-mode error. The loop's settling run is shorter than the
recovery time, so the common mode that the loop testbench prints at the end
of that run (``settle_cm_error_mv``) is read before a common step at the
start of the run has fully reached the amplifier. The testbench prints the start
of that reading after closure (``settle_cm_read_ns``) beside it, to be set
against the recovery time above. With the same 10 MΩ halves the settling
runs ended 19, 10 and 31 mV under VDD/2 at tt, slow and fast (design
review, DR-33). The loop testbench was not run with the present averager.
