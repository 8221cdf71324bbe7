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
operating points are figures of the phase-domain model, which is not built
yet.

2. Closed-loop runs
===================

A closed loop of about 550 PSP devices takes about 11 CPU seconds a
nanosecond in ngspice, because the 6.4 GHz tank needs about 50 steps a
cycle. A settling run of 620 ns would therefore take about two hours a
corner. Two runs stand in for it in sign-off, as the specification allows,
and both are made by ``bench/loop.sh`` at each corner.

The settling run holds every block of the loop half on transistors
(``bias``, ``ref_buf``, ``pfd_mux``, both ``pfd``, ``cp_dual``,
``loop_filter``, both ``drift_comp``) with a behavioural oscillator and
divider chain (``bench/models/vco_div_behav.sp``) in place of the clock half.
The model's f0, Kvco and curvature come from a transistor fit of the
oscillator at that corner in the same command, at the band code nearest
6.4 GHz at VD = 0, which stands in for the logic's band search. The run
starts with the lines preset at VDD/2 and a phase error of 0.2 reference
periods. The loop closes in in-phase mode at 20 ns, with the shared phase
detector reset released, and switches to differential mode at 320 ns with
the pumps held off for two reference periods around the change. Lock is
taken as no cycle slip in the last 20 periods of in-phase mode and the last
40 periods of differential mode, a phase error inside 250 ps (5% of a
reference period) at the end of each, and an error still falling in
differential mode. The pole-zero doublet at 0.44 MHz leaves a slow tail, so
the error is not yet zero at the end of the run.

The transistor run holds the whole core on transistors, started in lock:
the lines are preset to the settled values of the settling run, the tank is
kicked by 0.1 V, the static divider leaves reset at 0.3 ns, and the phase
detectors leave reset a quarter period before the first compared reference
edge, for ten reference periods. A first run of the clock half alone finds
where the divider's edges fall, and the reference is moved so that feedback
should be 50 ps late. The figures are the edge counts of reference and
feedback, the phase error at the first and last edge, and the change of VD
over the window, whose sign must be that of the first error. Supply power
is taken over the same window.

The oscillator's start disturbs the lines. As the tank swing grows, the
varactors' average voltage moves and pulls charge through their rppd bias
resistors, so VD at the oscillator input starts about 0.24 V high and
returns to the line voltage with a time constant of about 12 ns, leaving
some tens of millivolts on C1. The first compared feedback edge therefore
lands about 100 ps from the intended place, and the loop spends the window
pulling the frequency back.

3. Results
==========

The closed-loop figures of ``signoff sim`` of the ``loop`` bench at each
corner are listed below. Phase errors are feedback less reference at the
first phase detector's inputs, positive when feedback is late.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band code, fitted f0
     - 3, 6.4017 GHz
     - 4, 6.3984 GHz
     - 1, 6.3899 GHz
   * - Fitted Kvco
     - 354.7 MHz/V
     - 390.5 MHz/V
     - 320.0 MHz/V
   * - Settling run, in-phase error at the switch
     - 120 ps
     - 123 ps
     - 214 ps
   * - Settling run, differential error, start and end of the last 40 periods
     - 98 to 57 ps
     - 102 to 66 ps
     - 151 to 71 ps
   * - Settling run, cycle slips in either window
     - 0
     - 0
     - 0
   * - Transistor run, first and last error of ten periods
     - -52 to -108 ps
     - -42 to -86 ps
     - +0.8 to -87 ps
   * - Transistor run, reference and feedback edges
     - 10 and 10
     - 10 and 10
     - 10 and 10
   * - Transistor run, change of VD over the window
     - -105 mV
     - -85 mV
     - -106 mV
   * - Supply power in lock
     - 16.0 mW
     - 12.2 mW
     - 20.6 mW
   * - ``locked``
     - 1
     - 1
     - 0

In the transistor run the error grows over the window while VD moves the
way it asks, because the oscillator's start leaves a frequency error that
the loop is still pulling back. The count is right at every corner, so no
cycle was slipped. At fast the first error is only +0.8 ps, so the start
disturbance alone sets the direction of VD, which then fails the sign check.
