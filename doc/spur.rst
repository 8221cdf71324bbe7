.. ----------------------------------------------------------------------------
.. spur.rst      Reference spur measurement and results
.. ----------------------------------------------------------------------------

===============
Reference spur
===============

1. Method
=========

The spur is computed from the pump output current in lock, the line
transfer to the oscillator input and the oscillator gain, all from the same
corner and mismatch sample. ``bench/spur.sh`` runs three simulations.

The oscillator (``coil``, ``lc_vco``, ``bias``, ``cml_div2`` as load) is held
at band code 3, the band nearest 6.4 GHz at tt. The frequency is timed over
2 ns at VD = -0.35, 0 and +0.35 V, and Kvco at each point is the slope of the
parabola through the three. Kvco changes by about 3% a code, so a
neighbouring band would move a spur by about 0.3 dB.

The line transfer |Z(f)| from a floating 1 A test current (into ``vcp``, out
of ``vcn``) to VD at the oscillator input (``vcpo`` - ``vcno``) comes from
``.ac`` on ``loop_filter`` with its wire loads (20 fF a line at the pump,
40 fF at the oscillator) and the idle ``cp_dual`` on its bias. The pump is
included because its currents are read on held lines, so its own output
admittance (averager capacitors, switch junctions) belongs to the transfer.
The filter alone is printed for comparison. The drift comparators' inputs
are not included, so |Z| is somewhat high and the spurs somewhat pessimistic.

The pump deck holds ``ref_buf`` (``refin`` from 50 Ω with 30 ps edges at
50.0% duty), ``static_div`` clocked from an 800 MHz source through 50 Ω,
``pfd_mux``, both ``pfd``, ``cp_dual`` and ``bias`` on transistors, with the
wire loads of ``pll_core.sp``. The lines are held by ideal sources at
VCP = VDD/2 + VD/2 and VCN = VDD/2 - VD/2, so each source current is the
pump's short-circuit output current. Note that the common-mode loop then
cannot remove a common net charge, which is printed as the pump mismatch.

One transient walks through six conditions in the order below, changing
only between pulses, settling two reference periods after every change and
measuring one whole period.

.. list-table::
   :header-rows: 1

   * - Condition
     - inphase
     - VD (V)
   * - ``diff_m035``, ``diff_0``, ``diff_p035``
     - 0
     - -0.35, 0, +0.35
   * - ``inph_p035``, ``inph_0``, ``inph_m035``
     - 1
     - +0.35, 0, -0.35

In the first pass the reference is 200 ps late, so each sink pulse has a flat
part that gives the pump current on the same sample. The delay for zero net
differential charge, ``i_d = (i_p - i_n)/2`` over a period, follows with that
slope, and the second pass runs at the solved delays. Both passes run with
reltol 1e-5, chgtol 1e-18, trap, and a breakpoint every 1 ps across the pump
pulses of the measured periods (250 ps to 720 ps after each reference edge
that fires a phase detector). The net charge left in the second pass is
printed as ``residual_fc`` and must stay under 0.2 fC.

The line amplitude I_m of i_d at fref and 2 fref comes from ``meas spur``
over the measured period, and

.. math::

   \mathrm{spur} = 20 \log_{10} \frac{K_{vco} I_m |Z(f_m)|}{2 f_m} - 6.02\ \mathrm{dB}

with Kvco at the condition's VD. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``spur_<mode>_<f>_dbc_<point>``
     - spur at fref or 2fref for each mode and point
   * - ``diff_spur_dbc``
     - worst differential spur over the points and both frequencies
   * - ``spur_gain_db``
     - worst in-phase spur less ``diff_spur_dbc``
   * - ``spur_gain_center_db``
     - the same at VD = 0 alone
   * - ``skew_ps_<point>``, ``skew_ps``
     - twice the solved delay in differential mode less that in in-phase mode,
       the common skew of the ``refb``/``divb`` pair against ``ref``/``div``
   * - ``mismatch_fc_<point>_<mode>``
     - common net charge a period, ``(i_p + i_n)/2``
   * - ``icp_ua``
     - mean of the two sink currents at VD = 0, differential mode
   * - ``kvco_mhz_per_v_<point>``, ``z_fref_ohm_<point>``
     - oscillator gain and line transfer

2. Known-answer case
====================

``make test-spur-case`` runs ``tests/cases/spur_skew.sh``. It measures
differential mode at VD = 0, tt, nominal sample, with ``div`` and ``divb``
from clock sources through 50 Ω with 30 ps edges instead of ``static_div``.
``divb`` is first the ideal complement and then 2.0 ps late. The extra net
pulse of 1 ps in each pump, of opposite sign in VD half a period apart, adds
a line of I_m = 2 Icp (1 ps) fref at fref. Because the blocks' own skew gives
a fref line of its own, the case compares the complex difference of the two
conditions' fref bins with that value, and passes when the spurs agree within
1 dB. The run at tt gave the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Icp, measured in the run
     - 79.6 µA
   * - Solved skew (``skew_ps``)
     - 1.97 ps
   * - I_m expected, measured
     - 31.8 nA, 34.3 nA
   * - Spur expected, measured
     - -90.3 dBc, -89.7 dBc
   * - Error
     - +0.65 dB (pass)
   * - Spur with no delay, with 2 ps
     - -75.8 dBc, -74.2 dBc
   * - Net charge left (``residual_fc``)
     - 0.13 fC

The line that the blocks give without the delay is 14 dB above the 2 ps
part, so it is not negligible and the difference of the bins is needed. The
case took 9.5 minutes of CPU.

3. Results
==========

Only the typical corner on the nominal sample has been run. That run had
its first pass at reltol 1e-4 without the grid, and the delay it found left
0.59 fC a period in the second pass (up to about 7 ps of net phase), so the
bench failed its own residual check. The looser first pass misplaced the
lock point by about 5 ps, which is the effect of tolerances described for
this bench in the design review. Both passes now run at the tight tolerances,
which has not been run yet. A net charge q a period adds a line of up to
2 q fref (0.24 µA at 0.59 fC) at fref in in-phase mode and at 2 fref in
differential mode, which is as large as the lines themselves. The figures
of that run, listed below, are therefore provisional, in-phase mode and the
mode gain most of all.

.. list-table::
   :header-rows: 1

   * - Figure (tt, nominal)
     - VD = -0.35 V
     - VD = 0
     - VD = +0.35 V
   * - Differential spur at fref (dBc)
     - -77.5
     - -75.0
     - -79.5
   * - Differential spur at 2 fref (dBc)
     - -98.5
     - -93.7
     - -94.4
   * - In-phase spur at fref (dBc)
     - -82.0
     - -75.6
     - -75.2
   * - In-phase spur at 2 fref (dBc)
     - -99.7
     - -93.1
     - -92.2
   * - Skew (ps)
     - 3.65
     - 3.49
     - 3.53
   * - Common net charge, differential (fC)
     - -0.34
     - -0.51
     - -0.33
   * - Kvco (MHz/V)
     - 421
     - 381
     - 342
   * - \|Z(fref)\|, \|Z(2 fref)\| (Ω)
     - 2005, 535
     - 2010, 536
     - 2005, 535

The worst differential spur is -75.0 dBc, well inside the -42 dBc row.
The mode gain is -0.2 dB (``spur_gain_db``) and -0.5 dB at VD = 0
(``spur_gain_center_db``), against a limit of 10 dB, so the ``spur_gain``
row is missed in this run. The known-answer case shows that the fref line in
differential mode is already -75.8 dBc with ideal complementary divider
sources, and the measured 3.5 ps of common skew accounts for only about
-85 dBc. The common part of the ripple therefore comes mostly from the
pump pulse shapes and the reference path rather than from ``static_div``.
The filter alone would give 5421 Ω and 2395 Ω, so leaving the pump's output
admittance out of the transfer would raise every spur by 8.6 dB at fref and
13 dB at 2 fref.

4. One-off checks
=================

The tightened-tolerance check (``make spur-tight``) has not been run,
because at a tenth of the tolerances and of the grid step a run would take
several CPU hours. The duty check (``make spur-duty``) runs VD = 0 alone at
49% and 51%. Only 49% has been run, with the first pass at reltol 1e-4, and
it also failed the residual check (0.54 fC). Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure (tt, nominal, VD = 0, 49% duty)
     - Value
   * - Skew
     - 53.9 ps
   * - Differential spur at fref, 2 fref
     - -60.3 dBc, -91.5 dBc
   * - In-phase spur at fref, 2 fref
     - -76.0 dBc, -93.5 dBc
   * - Mode gain at VD = 0
     - -15.7 dB

The 1% duty error reads as 54 ps of common skew, and the differential spur
follows the known-answer case scaled by the skew (-61 dBc). It stays inside
the -42 dBc row, but the mode gain turns strongly negative.

5. Run time
===========

The table below gives the CPU time of each run on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - Oscillator gain (52 ns at 3.125 ps)
     - 2 min
   * - Known-answer case, tight second pass
     - 9.5 min
   * - Bench at tt, first pass at reltol 1e-4
     - 56 min

A bench run with both passes tight is expected to take about 1.7 CPU hours,
which is far beyond what 24 runs in CI allow.
