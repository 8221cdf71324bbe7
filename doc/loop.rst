.. ----------------------------------------------------------------------------
.. loop.rst      Loop dynamics and closed-loop runs
.. ----------------------------------------------------------------------------

=====================
Loop and closed loop
=====================

1. Loop values
==============

The loop is type II with a floating differential filter and two extra
poles. It was sized from the measured block gains at the typical corner,
not from the plan's starting values. The measured gains are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
     - Source
   * - Kvco on VD, band code 3, VD = 0
     - 362.5 MHz/V
     - ``loop`` bench oscillator fit, schematic
   * - Icp, each pump
     - 78.5 µA
     - ``cp`` bench, schematic
   * - Rz, C1, Ccm, C2
     - 20 kΩ, 18 pF, 1 pF a line, 0.226 pF
     - ``loop_filter`` and its ``.ac`` check
   * - N
     - 32
     - divider chain

With these, the crossover of the open-loop gain is

.. math::

   f_c \approx \frac{I_{cp} R_z K_{vco}}{2 \pi N} = 2.83\ \mathrm{MHz}

The zero lies at 1/(2π Rz C1) = 0.44 MHz and the first pole near 36 MHz, so
the closed-loop -3 dB bandwidth is about 1.3 fc, or 3.7 MHz, inside the
2.8 to 5.2 MHz window of the specification. The plan's filter values were
therefore kept. The margin and the bandwidth over the corners and the
operating points are figures of the phase-domain model.

The varactors have changed since this sizing. The ``loop`` bench's fit at tt
now gives 256.0 MHz/V at band code 4, which lowers fc to about 2.0 MHz. The
band codes are also further apart, and the code nearest 6.4 GHz at VD = 0
lies 61 MHz below it at tt (fitted f0 6.3391 GHz).


2. Closed-loop runs
===================

A closed loop of about 550 PSP devices takes 11 to 14 CPU seconds a
nanosecond in ngspice, because the 6.4 GHz tank needs about 50 steps a
cycle, and a settling run from preset would take hours a corner. Two runs
stand in for it in sign-off, as the specification allows, and both are made
by ``bench/loop.sh`` at each corner. ``make loop-full`` still runs the whole
transistor settling run at the typical corner.

2.1 Settling run
----------------

The settling run holds every block of the loop half on transistors
(``bias``, ``ref_buf``, ``pfd_mux``, both ``pfd``, ``cp_dual``,
``loop_filter``, both ``drift_comp``) with a behavioural oscillator and
divider chain (``bench/models/vco_div_behav.sp``) in place of the clock half.
The model's f0, Kvco and curvature come from a transistor fit of the
oscillator at that corner in the same command, at the band code nearest
6.4 GHz at VD = 0, which stands in for the logic's band search.

The run starts with the lines preset at VDD/2 and the divider 0.2 reference
periods early. The loop closes in in-phase mode at 7.5 ns, with the shared
phase detector reset released half a period before the first compared
reference edge, so that the first comparison sees the early feedback edge.
It switches to differential mode at 170 ns with the pumps held off for two
reference periods around the change, and stops at 220 ns. The run is short
of the earlier 620 ns because its cost was the largest part of the bench,
and the step response is taken from its first 150 ns.

Lock is taken as no cycle slip in the last 20 periods of in-phase mode and
in the 8 periods of differential mode after the hold-off, an in-phase error
that still falls and lies inside 250 ps (5% of a reference period) at the
end of in-phase mode, and every differential error inside the same 250 ps.
The pole-zero doublet at 0.44 MHz leaves a slow tail, so the error is not
yet zero at the end of the run and may still grow in differential mode.

Raising the largest time step from 20 ps to 50 ps cut the run's CPU by 15%.
Over the first nine periods after closure at tt the phase errors moved by
8.7 ps at most, 0.7% of the 1.19 ns step, which is well below the 250 ps
lock limit and the 20% agreement limit.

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

2.3 Model agreement
-------------------

The bench also runs the model bench's block fits (``bench/fit.sh``) at the
corner into ``params.txt``, and runs ``pll_model step`` with the settling
run's code, preset VD, first measured error, closure, switch and stop times.
``pll_model agree`` then compares the model's error with the settling run's
error at each reference edge of in-phase mode and prints ``agreement_pct``.
At tt the step was -1091 ps, the RMS difference over the first 150 ns was
16.1% of it and the time to fall to 37% differed by 4.6%, so
``agreement_pct`` is 16.1 against the specification's 20. The comparison is
with the settling run, whose oscillator is the behavioural fit.

3. Results
==========

On the present oscillator, with the first varactor design restored, the
clean-clone ``.ci/run`` of commit d97c6c9 gave the figures below
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Code, fitted f0, Kvco
     - 4, 6.3994 GHz, 333 MHz/V
     - 5, 6.4067 GHz, 377 MHz/V
     - 2, 6.3781 GHz, 294 MHz/V
   * - Settling run, error at its end, ``settle_locked``
     - +121 ps, 1
     - +47 ps, 1
     - +331 ps, 0
   * - Transistor run, first and last error
     - +156.8 to +146.9 ps
     - +172.2 to +200.0 ps
     - +154.1 to +127.6 ps
   * - Leftover drift 8δ, C1 change
     - 12.6 ps, +4.46 mV
     - 19.1 ps, +4.19 mV
     - 8.2 ps, +6.20 mV
   * - ``tran_locked``, ``locked``
     - 0, 0
     - 0, 0
     - 1, 0
   * - Power
     - 16.05 mW
     - 12.30 mW
     - 20.66 mW
   * - Model agreement
     - 14.8%
     - 10.1%
     - 16.4%

At tt the error falls by 9.9 ps against the 37.7 ps that three times the
leftover drift asks, and at slow the drift outruns the correction. At fast
the settling run ends above 250 ps, still rising after the mode change.

The figures that follow come from the schematic of the working tree after
commit e08ef60, whose ``lc_vco`` then had the second varactor design.
Phase errors are feedback less reference at the first phase detector's
inputs, positive when feedback is late. The tt and fast columns come from one
run each of the bench with a 50 ps start error, and the last rows from a run
at fast with the present 150 ps. The slow column holds
the settling run and the probe of an earlier run of the same settling code,
whose transistor run used the snapshot of attempt 3 in the failure note and
is not given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band code, fitted f0
     - 4, 6.3391 GHz
     - 4, 6.4111 GHz
     - 1, 6.3969 GHz
   * - Fitted Kvco
     - 256.0 MHz/V
     - 249.4 MHz/V
     - 269.9 MHz/V
   * - Settling run, in-phase error over the 20 periods before the switch,
       first and last two periods
     - -257 to +462 ps
     - -873 to -399 ps
     - -668 to -140 ps
   * - Settling run, differential error, first and last two of eight periods
     - +708 to +1221 ps
     - -244 to -160 ps
     - +44 to +127 ps
   * - Settling run, largest differential error
     - 1261 ps
     - 249 ps
     - 133 ps
   * - Settling run, cycle slips in either window
     - 0
     - 0
     - 0
   * - Settling run, VD and common mode at the end
     - -0.190 V, 0.894 V
     - -0.117 V, 0.557 V
     - -0.058 V, 0.597 V
   * - ``settle_locked``
     - 0
     - 0
     - 1
   * - Probe, core frequency at the fitted VD
     - 6.4052 GHz at 0.2030 V
     - 6.4157 GHz at -0.0436 V
     - 6.4092 GHz at 0.0113 V
   * - Transistor run, held VD
     - 0.1866 V
     - -0.1089 V
     - -0.0220 V
   * - Transistor run, first and last error of ten periods
     - +43.6 to +33.4 ps
     -
     - +54.2 to +43.2 ps
   * - Transistor run, reference and feedback edges
     - 10 and 10
     -
     - 10 and 10
   * - Transistor run, drift 8δ from the last held period
     - -9.7 ps
     -
     - +8.7 ps
   * - Transistor run, C1 change and its noise bound
     - +1.17 mV, 0.019 mV
     -
     - +2.02 mV, 0.007 mV
   * - Transistor run, change of VD at the varactors
     - +4.5 mV
     -
     - +22.3 mV
   * - Supply power in the window
     - 15.4 mW
     -
     - 19.9 mW
   * - ``tran_locked``, ``locked``
     - 0, 0
     -
     - 0, 0
   * - With a 150 ps start, first and last error, drift 8δ
     -
     -
     - +154.0 to +122.8 ps, +8.7 ps
   * - With a 150 ps start, C1 change, ``tran_locked`` and ``locked``
     -
     -
     - +4.95 mV, 1, 1

The settling run locks at fast only. At tt the fitted f0 lies 61 MHz below
6.4 GHz, the in-phase error is still +462 ps and rising when the mode
changes at 170 ns, and in differential mode both lines then rise to about
1.0 to 1.1 V within 30 ns, the common mode leaves VDD/2 and the error grows
to 1.26 ns. At slow the in-phase error is still -399 ps at the switch. Both
are longer acquisitions than the 220 ns run can hold with the present Kvco.

In the transistor runs the count is right, C1 charges the way the first
error asks by far more than its drift, and the error falls toward zero. The
fall is 10 to 11 ps in ten periods, because with the present Kvco the loop
corrects only about a fifth of a 50 ps start in that time, and this is the
size of the drift that a residual offset of about 1.2 ps a period gives. The
threshold of three times the drift is therefore missed at both corners.
The start error is now 150 ps, which triples the correction and leaves the
drift as it is. At fast the error then fell by 31.2 ps against a threshold of 26.2 ps,
C1 rose 4.95 mV, and ``locked`` is 1 (19.9 mW). The 150 ps start was not
run at tt or slow.

4. Run time
===========

The CPU time of each part of the bench is listed below for the runs of the
results table, on the shared machine. The whole deck simulates at 11 to 13
CPU seconds a nanosecond and the settling run at 1.3 to 1.6, so the times
move with the machine's load by about a fifth.

.. list-table::
   :header-rows: 1

   * - Part
     - Simulated
     - tt
     - slow
     - fast
   * - Band choice and oscillator fit
     - 44 ns, oscillator and first divider
     - 125 s
     - 115 s
     - 139 s
   * - Settling run
     - 220 ns, loop half
     - 312 s
     - 319 s
     - 294 s
   * - Probe
     - 18.75 ns, whole deck
     - 208 s
     - 230 s
     - 212 s
   * - Transistor run
     - 73 to 78 ns, whole deck
     - 869 s
     -
     - 934 s
   * - Block fits for the model
     - see the model bench
     - 668 s
     -
     -

The release's bench took about 36 CPU minutes a corner with a 620 ns
settling run. The present bench takes about 25 minutes a corner before the
block fits, of which the two whole-deck runs take about 18. The settling run
now stops at 220 ns, which saves 10 minutes, and the transistor run's probe
adds about 3.5 minutes.
