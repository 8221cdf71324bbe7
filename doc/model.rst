.. ----------------------------------------------------------------------------
.. model.rst      Phase-domain loop model datasheet section
.. ----------------------------------------------------------------------------

===================
Phase-domain model
===================

1. Design
=========

The model in ``model/`` is an event-driven phase-domain loop built around the
Verilated controller ``amidrift_ctrl``. Its events are the reference edges
at 200 MHz, the edges of ``refb`` half a period later, the divider edges,
the 100 MHz logic clock (``clk100``, every second reference edge), the
pump switching instants and the comparator decisions. Between two events the
pump currents are constant, the filter state is propagated exactly and the
oscillator phase is integrated in closed form.

A release of ``div_rst_n`` takes effect on the next falling reference edge,
as in ``ref_buf``. The divider's first toggle is then a rising one on the
second 800 MHz edge, where the oscillator phase reaches the second multiple
of N/4 = 8 cycles, and it toggles each time the phase advances by N/2 = 16
cycles after that. Latches and the 800 MHz recovery time are left out. A
rising toggle is a ``div`` and
``fb_clk`` edge, and a falling toggle is a ``divb`` edge. Each toggle time is
found by Newton iteration on the exact phase within the interval.

Each tri-state PFD sets ``up`` on its reference input and ``dn`` on its
divider input, and clears both ``pfd_reset_s`` after the later of the two.
Pump currents follow the PFD outputs after ``pfd_delay_s``. PFD 1 always
takes (``ref``, ``div``). PFD 2 takes the same pair in in-phase mode and
(``refb``, ``divb``) in differential mode. Pump 1 sources ``icp_up1`` into
VCP on ``up`` and sinks ``icp_dn1`` on ``dn``. Pump 2 has up and down
swapped, so PFD 2's ``up`` turns on the sink of pump 2 (``icp_dn2``) on VCN
and its ``dn`` turns on the source (``icp_up2``). ``cp_en`` low turns every
pump off, and ``pfd_rst`` holds both PFDs cleared.

``preset`` holds every filter node of VCP at VDD/2 + k·s/2 and every node of
VCN at VDD/2 - k·s/2, so VD = k·s, with k from the controller's
``vd_code`` and s from the key ``preset_step_v``. A parameter file without
that key takes s = VDD/48 from its own ``vdd``, the drawn step of the
preset ladder. The nodes take a new level at once, which stands for the
settling that the controller allows for in its final wait after it sets
the code.

1.1 Filter
----------

The filter state holds four nodes a line (pump node, inner node, first pole
node, oscillator node) and the sink current of the common-mode feedback.
The node equations are

.. math::

   C \dot v = -G v + u - i_{cm} (e_{pp} + e_{pn}), \qquad
   \tau_{cm} \dot i_{cm} = g_{cm} \frac{v_{pp} + v_{pn}}{2} - i_{cm}

where C holds ``filter_cline`` and ``filter_cdiff`` at the pump nodes,
``filter_ccm`` and ``filter_c1`` at the inner nodes, and ``filter_c3`` and
``filter_c4`` at the pole and oscillator nodes, G holds the Rz halves,
``filter_r3`` and ``filter_r4``, and u is the pump current into each line.
With x the state, the step over h at constant u is

.. math::

   x(t+h) = e^{A h} x(t) + \int_0^h e^{A s} \, ds \; B u

C1 has no path to ground, so A is singular and the input term is taken from
the exponential of the augmented matrix [[A, Bu], [0, 0]] rather than from
the inverse of A. The exponential uses scaling and squaring with the
degree-13 Padé approximant. The run itself uses the eigenbasis of A, where
the same step costs one exponential a mode. The two lines are equal, so the
differential and common-mode halves are split before the eigensystem. The
common-mode loop gives a complex pair. The tests hold the modal step to the
Padé step over steps from 1 ps to 5 ns.

1.2 Oscillator
--------------

The oscillator frequency f(code, VD, T) is a natural cubic spline through
the five ``vco_vd`` points of each table, continued straight beyond them,
and linear in temperature between the ``vco_temps`` tables. Kvco is the
local slope of the spline. VD is the difference of the two oscillator nodes.
Within an interval the exact filter solution gives the mean VD in closed
form, and the phase advances by f(mean VD)·h. An interval in which VD moves
by more than 2 mV is cut into pieces of at most 2 mV (64 at most), each
integrated the same way.

1.3 Comparators and controller
------------------------------

Half a ``clk100`` period after ``strobe`` rises, ``cmp_hi`` is set when VD
exceeds ``cmp_hi_t{T}`` and ``cmp_lo`` when VD is below ``cmp_lo_t{T}``, both
interpolated to the present temperature. The comparators see the lines
through their own isolation filter, so the oscillator-side VD stands in for
their input. The controller is evaluated on both edges of ``clk100`` and
of ``fb_clk``, and its outputs act from the same instant. Register writes
are presented before a rising ``clk100`` edge.

2. Loop gain and noise
======================

The open-loop gain at an operating point is

.. math::

   G(s) = \frac{I_{cp} \, Z_d(s) \, K_{vco}}{N s} \, e^{-s \tau}

where Z_d is the VD per ampere pumped into VCP and out of VCN, taken from
the same state space, I_cp is the mean of the four pump currents at the
point's temperature, and τ is ``pfd_delay_s`` plus the sampling delay, half
a reference period in in-phase mode and a quarter in differential mode. The
bandwidth is the first frequency at which \|G/(1+G)\| falls to -3 dB, and
the phase margin is taken at \|G\| = 1.

The phase noise at the 3.2 GHz output is the oscillator's phase PSD divided
by 4. Its parts are shaped as listed below. Every part is an estimate from
the noise keys of the parameter file, not from a transient run.

.. list-table::
   :header-rows: 1

   * - Source
     - Key
     - Phase PSD at the oscillator
   * - Oscillator
     - ``noise_vco_dbc``
     - 2·10^(L/10) · \|1/(1+G)\|²
   * - Pumps, filter resistors, bias
     - ``noise_vd_cp_v2hz``, ``noise_vd_lf_v2hz``, ``noise_vd_bias_v2hz``
     - S_v · (Kvco/f)² · \|1/(1+G)\|²
   * - Reference, divider
     - ``noise_ref_s2hz``, ``noise_div_s2hz``
     - S_t · (2π·6.4 GHz)² · \|G/(1+G)\|²

The sources are interpolated log-log from the table onto a grid of 40
points a decade, and the total is integrated from 10 kHz to 100 MHz with
each segment taken as a power law (trapezoid in log-log). The jitter is the
square root of that integral over 2π·3.2 GHz. The loop is taken in
differential mode at the code nearest 6.4 GHz at the corner temperature,
at the VD where that code gives 6.4 GHz.

3. Commands
===========

The model is built by ``make model`` into ``build/bin/pll_model`` and
``build/bin/logic_bench``. Its commands are listed below. A parameter file
with a missing key, a garbled number or no table at -40 or 105 °C makes every
command exit with status 2.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``pll_model figures PARAMS``
     - Section 4 figures as ``name = value``
   * - ``pll_model step PARAMS --code K --vd0 V --phase0 S --close T --switch T --stop T --out FILE``
     - ``time phase_error_s vd_v`` a reference period
   * - ``pll_model refstep PARAMS --code K --step S --hold T --after T [--vd V] [--mode differential|inphase] --out FILE``
     - The same records from the step on, and ``refstep_*`` figures
   * - ``pll_model agree MODEL_FILE TRANSISTOR_FILE --step S``
     - ``agreement_pct``, ``agreement_rms_pct``, ``agreement_fall_pct``
   * - ``pll_model noise PARAMS --out FILE``
     - dBc/Hz of each source and the total at 3.2 GHz against offset
   * - ``logic_bench PARAMS``
     - ``check NAME = 0|1``, ``failures``, ``cal_fail_flagged``

``step`` runs without the controller. The lines start at VD0 with the pumps
off and the PFDs cleared, and the divider edge lands PHASE0 after the first
reference edge at or after ``--close``. The PFDs are released at ``--close``
(for an early divider, half a period before that reference edge) in
in-phase mode. ``cp_en`` is low from one reference period before
``--switch`` to one after, and ``inphase`` falls at ``--switch``. The
phase error is the ``div`` edge less the ``ref`` edge at PFD 1, positive
when the divider is late, with VD at the reference edge.

``refstep`` also runs without the controller, but starts from the settled
loop. The lines are locked on code K in differential mode (in-phase with
``--mode inphase``), the pumps are enabled, and every filter node sits at
the lock VD, where code K gives 6.4 GHz at the corner temperature. With
``--vd`` the loop starts at that VD instead, and every code is moved by
``refstep_vco_shift_mhz`` so that code K gives 6.4 GHz there. The divider is
aligned to the static error of the pumps. At that error the charge raising
VD (``icp_up1`` and ``icp_dn2``) cancels the charge lowering it (``icp_dn1``
and ``icp_up2``) over the reset pulse, and the common-mode feedback starts
at the sink current that this leaves on each line. The PFDs are released
before the first compared pair at 5 ns. Every reference edge from the first
rising edge at least HOLD after that pair is delayed by S, so PFD 1 sees the
step half a period before PFD 2. A positive S is a later reference, which
makes the first error after the step the static error less S. The file
holds the pairs of PFD 1 from the first delayed edge on, and the run goes
on one period past AFTER so that ``agree`` can interpolate at the end of
its window.

A code outside 0 to 7, a code that does not reach 6.4 GHz inside the
oscillator table (without ``--vd``), a HOLD or AFTER that is not positive,
an AFTER under 150 ns, a step of zero or of half a period or more, and a
missing option make ``refstep`` exit with a non-zero status. Its figures
are listed below. Times are taken from the first delayed reference edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``refstep_vd_v``
     - Lock VD of the run
   * - ``refstep_vco_shift_mhz``
     - Shift of every code for a given VD, 0 without ``--vd``
   * - ``refstep_error_before_ps``
     - Last error before the step
   * - ``refstep_first_error_ps``, ``refstep_last_error_ps``
     - First and last error in the file
   * - ``refstep_records``
     - Records in the file
   * - ``refstep_zero_cross_ns``
     - First sign change of the recorded error, static error included
   * - ``refstep_fall_37_ns``
     - First time \|error\| falls to 37 % of \|S\|, as in ``agree``

When the error keeps its sign over the run, a line saying so takes the
place of ``refstep_zero_cross_ns``. When it never falls to 37 % of \|S\|, a
line says so and the command exits with status 1.

``agree`` takes the first record of each file as the step instant. It
interpolates the model's error at the times of the transistor records in
the first 150 ns, and reports the RMS difference in percent of \|S\|. It
also finds the time at which each error first falls to 37 % of \|S\| and
reports their difference in percent of the transistor time.
``agreement_pct`` is the larger of the two.

4. Figures
==========

``figures`` prints the rows below, with detail lines for each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vco_f0_cold_ghz``, ``vco_f0_hot_ghz``
     - f(code, 0, T) of the code nearest 6.4 GHz at -40 and 105 °C
   * - ``jitter_ps``
     - Integrated jitter estimate of section 2
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``
     - Extremes of the closed-loop -3 dB bandwidth
   * - ``phase_margin_deg``
     - Least phase margin
   * - ``ramp_<case>_peak_vd``
     - Peak \|VD\| during each temperature ramp
   * - ``ramp_held``
     - 1 only when every ramp holds lock with no band change and no drift flag

The bandwidth and margin are judged at every code the band search can
choose at the corner. These are the code nearest 6.4 GHz at VD = 0 at each
table temperature, and each neighbour of it that holds 6.4 GHz inside the
VD window at that temperature, because a drift band step can move the loop
onto it. Each is taken at 15 VD points from -0.35 to +0.35 V and in both
modes, and the worst point's code, VD, temperature and mode are printed.

Each ramp starts with a calibration by the controller at one end of the
temperature range. When ``cal_done`` rises, every code is moved so that the
chosen code sits half a band step plus one count (3.125 MHz) above or below
6.4 GHz at VD = 0, the step being that to the neighbour on the same side.
After lock in differential mode and 10 µs more, the temperature moves
linearly to the other end over 1 ms, with 10 µs held at the end. The four
cases are the two ends with either sign of the residual.

5. Logic bench
==============

``logic_bench`` closes the Verilated controller around the model at the
corner temperature with the registers at their reset values. Every case
starts from reset. The checks are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Case and condition
   * - ``cold_start``
     - Calibrates to the code nearest 6.4 GHz, locks and enters differential mode
   * - ``close_aligned``
     - The first compared error after the closure lies within one 800 MHz period (1.25 ns)
   * - ``nearer_upper``, ``nearer_lower``
     - 6.4 GHz placed 30 % and 70 % of a step below one code, the nearer code is chosen
   * - ``slip_lock_dropped``
     - With the pumps held off, a 10 MHz oscillator step drops lock within 10 µs
   * - ``slip_relock_inphase``
     - With the pumps back, the loop relocks through in-phase mode
   * - ``slip_reclose_aligned``
     - The first compared error after that reclosure lies within 1.25 ns
   * - ``drift_flag_high``, ``drift_flag_low``
     - An oscillator drift of 2 MHz/µs down (up) raises ``drift_hi`` (``drift_lo``)
   * - ``drift_step_high``, ``drift_step_low``
     - The band steps one code toward the needed frequency and the loop relocks
   * - ``cal_fail_above``, ``cal_fail_below``
     - 6.4 GHz 10 MHz beyond code 0 (code 7) ends in ``cal_fail`` without lock
   * - ``preset_above``, ``preset_below``
     - The chosen code placed 45 MHz above (below) 6.4 GHz gives k = -round(r·21/64)
       of 4 or 5 levels down (up), VD = 0 during the counts, VD = k·s before closure,
       and a smaller hump than the same case with PRESET_GAIN = 0

A working loop takes up a 10 MHz step without a cycle slip (the phase
error peaks far below a reference period), so the slip case holds the pumps
off until lock is dropped, as a stuck pump would. ``cal_fail_flagged`` is 1
when both calibration failure cases pass.

In the preset cases the divider restart would leave the closure error
anywhere within 1.25 ns, which hides the residual's effect. The first
divider edge is therefore placed on the first compared reference edge, and
the hump is the peak \|error\| over the 3 µs after closure. The results with
the typical corner's parameter file, where code 4 is chosen and its Kvco is
380 MHz/V at VD = 0, are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - r (counts)
     - k
     - Preset VD (V)
     - Hump (ps)
     - Hump with k = 0 (ps)
   * - ``preset_above``
     - +15
     - -5
     - -0.125
     - 32.8
     - 393.2
   * - ``preset_below``
     - -14
     - +5
     - +0.125
     - 9.7
     - 420.0

With k = 0 the hump is 8.7 to 9.3 ps per MHz of residual.

6. Tests
========

``make test-model`` runs the tests in ``model/tests`` and ends with a line
``N passed, N failed``. They are listed below.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - Matrix exponential and eigensystem
     - A rotation, a stiff triangular matrix, the roots of a cubic
   * - Modal step
     - Equal to the Padé step of the augmented matrix for 20 random steps
   * - Filter
     - VD slews at Icp over the total capacitance across the lines, \|Z_d\| at 1 kHz and 3 MHz
   * - Textbook type-II loop
     - R, C1, C2 on one line with crossover at the geometric mean of zero and
       pole: crossover, margin and bandwidth within 2 %, and a doubled gain is seen
   * - Frequency step
     - With the pumps off, the error changes by N/f - Tref a period, and its sign
   * - Step sign
     - A late divider raises VD and an early one lowers it
   * - Pump charge
     - With an oscillator deaf to VD, a held 100 ps error moves VD by Icp·100 ps
       a period over the capacitance across the lines, in both modes, within 1 %
   * - Lock and pump sign
     - A 1 ns step settles within 30 ps in 1.5 µs, and a swapped pump sign fails to lock
   * - Linear step answer
     - For G = ωc/s the cosine transform of the causal error gives -S·exp(-ωc·t) within 0.1 %
   * - Reference step
     - 500 ps at code 3, pumps mismatched as at the typical corner. The start lies within
       1 ps of its mean and of the static error, and the first error is the static error
       less S. The RMS difference from S times the inverse transform of -1/(s(1+G)) over
       150 ns is under 3 % of S (5 % in in-phase mode), and a doubled or halved G and the
       opposite step all miss 3 %. Steps of 50 ps and 500 ps scale within 2 %
   * - Comparator ramp
     - A trip point moving across a held VD trips at the first strobe after the computed 5 µs
   * - VD preset
     - ``preset_step_v`` is VDD/48 when absent and refused when negative, and
       k = -5 holds VD at five steps and leaves it there on release with the pumps off
   * - Temperature ramp
     - Calibrated cold with the residual below 6.4 GHz, the ramp holds at -50 ppm/°C
       and raises the drift flag at -150 ppm/°C, and the residual is 50.6 MHz
   * - Noise integration
     - Flat, 1/f and 1/f² PSDs, and flat -130 dBc/Hz with no loop gain gives 111.2 fs
   * - Worst-case picking
     - Unequal values in both orders, and each part of the agreement in turn
   * - Parameter file and command line
     - Missing key, garbled number, no -40 or 105 °C table, short row, garbled record,
       and every ``refstep`` error above

The tolerance of the reference step allows for the sampled PFDs, which the
linear loop treats as a delay (section 2). That difference alone is about
2 % in differential mode and 3.5 % in in-phase mode, and it is the same for
50 ps as for 500 ps, so it does not come from the curvature of f(VD).

7. Approximations
=================

The model leaves out the following, each small against the figures it
feeds:

* The common-mode feedback trims the sink currents continuously rather
  than during the sink pulses, so it acts on the average common charge.
* The oscillator frequency within a piece of an interval is taken at the
  piece's mean VD, which drops a term in the curvature of f(VD) times the
  variance of VD within the piece.
* The loop gain treats the PFD sampling as a pure delay.
* The temperature is held at its value at the middle of each interval.
