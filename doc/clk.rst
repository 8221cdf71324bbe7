.. ----------------------------------------------------------------------------
.. clk.rst      Reference, divider, mux and PFD datasheet section
.. ----------------------------------------------------------------------------

==================================
Reference, divider, mux and PFDs
==================================

1. Design
=========

``ref_buf`` turns the 200 MHz reference into ``ref`` and its complement
``refb``. One input inverter feeds a true branch of two inverters and a
complement branch of a pass gate and one inverter. A cross-coupled pair
aligns the crossings of the two branches, and equal output drivers give
``ref`` and ``refb``. A kit flip-flop (``sg13g2_dfrbp_1``) on ``ref`` divides
by 2 for ``clk100``. A second one on ``refb`` takes the logic's divider
release (``div_rst_n``) again on the falling reference edge and passes it to
the divider as ``div_start_n``. A low ``div_rst_n`` resets it at once. It
also gives ``refb`` the same clock pin as ``ref``.

The logic releases the divider on the ``clk100`` edge that closes the loop,
a flip-flop delay after a rising reference edge. Taken again on ``refb``, the
release reaches the divider half a reference period later, at a delay set by
``ref_buf`` and not by the logic's clock tree. ``static_div`` takes it once
more on an 800 MHz edge and gives its first rising ``div`` edge on the next
800 MHz edge, so that edge falls within one 800 MHz period (1.25 ns) of the
next rising reference edge. The loop therefore closes near its lock point
(see the loop section).

``static_div`` divides the 800 MHz TSPC output by 2 in a kit flip-flop. An
inverter pair drives the 400 MHz net into four ``skew_dff`` stages, each
toggling on its own ``qb``. A kit flip-flop clocked by the 800 MHz input
holds the reset of both until an 800 MHz edge, so that a release close to an
edge never starts the 400 MHz stage and the matched stages a period apart.
``div`` and ``fb_clk`` start low and ``divb`` starts high, so every rising
edge of ``div`` and ``divb`` comes from the same clock-to-q path. The fourth stage starts high and drives a dummy load, so two
stages rise and two fall on every clock edge.

``skew_dff`` is a positive-edge TSPC flip-flop with an asynchronous reset (to
q low) and set (to q high). The devices of the rising clock-to-q path are
0.2 µm long and split into unit instances, because the kit draws one length
error for each instance whatever its width. Set may be asserted only while
the clock is low.

``pfd_mux`` has four NAND-NAND legs. The legs for PFD1 have their select tied
to (``ref``, ``div``), and the legs for PFD2 follow ``inphase``, so both PFDs
see the same gates and every input carries two gate loads.

``pfd`` holds two ``skew_dff`` with their data tied high. A NAND of ``up`` and
``dn`` and a second NAND that also takes ``rst`` drive the reset of both
flip-flops. No delay chain is placed, because the flip-flops' own reset path
gives the overlap.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Function
   * - ``ref_buf``
     - ``refin``
     - Reference input, 200 MHz, CMOS levels
   * - ``ref_buf``
     - ``ref``, ``refb``
     - Reference and complement to ``pfd_mux``
   * - ``ref_buf``
     - ``clk100``
     - 100 MHz logic clock
   * - ``ref_buf``
     - ``div_rst_n``
     - Divider reset from the logic, low resets at once
   * - ``ref_buf``
     - ``div_start_n``
     - ``div_rst_n`` taken on the falling reference edge, to ``static_div``
   * - ``static_div``
     - ``clk``, ``rst_n``
     - 800 MHz input, reset while low (``div`` low, ``divb`` high)
   * - ``static_div``
     - ``div``, ``divb``, ``fb_clk``
     - 200 MHz outputs
   * - ``pfd_mux``
     - ``inphase``
     - High for in-phase mode, low for differential mode
   * - ``pfd``
     - ``r``, ``d``
     - Reference and divider edges, rising edges active
   * - ``pfd``
     - ``rst``
     - High holds both flip-flops reset (``up`` = ``dn`` = 0)
   * - ``pfd``
     - ``up``, ``dn``
     - Pulses to the pump switch gates

2. Testbench
============

The ``clk`` testbench drives ``refin`` from a 50 Ω source with 30 ps edges at
50.0 % duty and ``static_div`` from an 800 MHz, 50 Ω source with 30 ps edges.
It holds ``ref_buf``, ``static_div``, ``pfd_mux`` and two ``pfd`` instances,
each ``up`` and ``dn`` loaded by 30 fF (switch gate and route), and runs once
in each mode. The divider is released at 0.3 ns, the 800 MHz source starts
at 4.51 ns, so that the divider's first edge falls 160 ps after a reference
edge as in lock, and the shared PFD reset is released at 4.5 ns. Two
further PFDs are driven directly with phase offsets of 0 and 50 ps. The
figures are listed below. Edge times are taken at VDD/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``refbuf_skew_ps``
     - ``refb`` rising edge less ``ref`` rising edge, less T/2
   * - ``div_skew_ps``
     - ``divb`` rising edge less ``div`` rising edge, less T/2
   * - ``ref_path_skew_ps``
     - ``up2`` less ``up1`` rising edge, less T/2, differential mode
   * - ``div_path_skew_ps``
     - ``dn2`` less ``dn1`` rising edge, less T/2, differential mode
   * - ``diff_skew_ps``
     - Phase error seen by PFD2 less that seen by PFD1, differential mode
   * - ``inphase_skew_ps``
     - The same in in-phase mode
   * - ``reset_overlap_ps``
     - ``up`` and ``dn`` width at zero phase offset
   * - ``pulse_offset_ps``
     - ``up`` less ``dn`` width at zero offset
   * - ``pulse_50ps_ps``
     - ``up`` less ``dn`` width at a 50 ps offset
   * - ``clk100_mhz``
     - Logic clock frequency
   * - ``power_mw``
     - Supply power of the chain under test

3. Results
==========

The table below gives the schematic results of the ``clk`` testbench with no
mismatch, at tt, slow and fast from the clean-clone CI run of commit
4662ed0. The two last columns are the crossings of slow and cold (ss,
1.14 V, -40 °C) and of fast and hot at low supply (ff, 1.14 V, 105 °C),
run before the divider's release flip-flops were added and not repeated.
The mismatch spread below was also run on that earlier design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss, -40 °C
     - ff, 1.14 V, 105 °C
   * - ``refbuf_skew_ps``
     - 0.68
     - -0.81
     - -1.77
     - 1.58
     - -4.69
   * - ``div_skew_ps``
     - -0.02
     - 0.21
     - -0.09
     - -0.05
     - -0.01
   * - ``diff_skew_ps``
     - 0.29
     - -2.00
     - -1.73
     - 1.45
     - -4.60
   * - ``inphase_skew_ps``
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - ``reset_overlap_ps``
     - 174
     - 241
     - 129
     - 221
     - 167
   * - ``pulse_50ps_ps``
     - 50.3
     - 50.3
     - 50.3
     - 49.8
     - 50.4
   * - ``clk100_mhz``
     - 99.99
     - 99.99
     - 100.00
     - 99.98
     - 100.00
   * - ``power_mw``
     - 1.28
     - 1.12
     - 1.47
     - 1.10
     - 1.20

Eight mismatch samples at tt give the spread below, as the standard
deviation over the samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range (ps)
     - Sigma (ps)
   * - ``refbuf_skew_ps``
     - -4.46 to 5.54
     - 3.33
   * - ``div_skew_ps``
     - -0.51 to 0.17
     - 0.23
   * - ``div_path_skew_ps``
     - -2.77 to 0.94
     - 1.23
   * - ``diff_skew_ps``
     - -6.22 to 7.06
     - 4.34
   * - ``inphase_skew_ps``
     - -1.64 to 2.24
     - 1.47
   * - ``pulse_offset_ps``
     - -0.76 to 2.49
     - 1.25

The clock-to-q sigma of one ``skew_dff`` is 0.19 ps at tt (32 instances over
two seeds, 30 ps clock edges from a 5 Ω source), which is 0.27 ps between two
instances. The ``ref_buf`` spread is the largest part of ``diff_skew_ps``, so
the skew between the PFD paths is not yet within what the mode spur gain of
the specification's requirement 3 needs.

A receiver made of an NMOS pair against a mid-rail rppd divider, with
identical chains for ``ref`` and ``refb``, was tried and is not used. The
reference gate of such a pair is static, so its common source moves up with
a rising input and must be pulled down by the tail on a falling one, and the
spacing error reached tens of picoseconds and changed sign over the corners.
A front end in which both compared inputs move is still needed.
