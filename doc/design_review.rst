.. ----------------------------------------------------------------------------
.. design_review.rst      Design review findings and their tests
.. ----------------------------------------------------------------------------

==================
Amidrift design review
==================

1. Findings
===========

The plan was reviewed before circuit design by reading and arithmetic, with no
simulation. Every finding below was fixed in the plan, and no limit was eased.
The table gives the failing case, its severity, the fix and the run that covers
it. A row called open is not met yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A zero at 1.07 MHz and a pole at 14.9 MHz give at most 60° of lead, and
       2 pF of common-mode capacitance a line across VD leaves 40 to 42°. A
       4 MHz crossover puts the closed-loop -3 dB point at 5.7 to 6.6 MHz.
     - Breaks phase margin and bandwidth
     - Bandwidth is the closed-loop -3 dB frequency, 4.0 MHz. Icp 75 µA,
       Rz 20 kΩ, C1 18 pF, C2 0.2 pF in total, Ccm on the inner nodes, two
       extra poles at 150 MHz.
     - ``loop_filter`` against its hand-worked impedance (``.ac``); ``model``
       bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``
       in both modes
   * - DR-2
     - The -3 dB point follows Icp·Kvco, so the 2.8 to 5.2 MHz window allows
       about ±20%, with nothing budgeted for Kvco over the tuning window.
     - Breaks bandwidth
     - Icp·Rz held within ±8% (both from rppd), Kvco within ±15% over the
       window and the corners.
     - ``vco`` bench prints Kvco at VD = -0.35, 0 and +0.35 V for each code
   * - DR-3
     - Timing skew between the two PFD paths is common to both lines, so
       differential mode doubles it at fref. Kit flip-flops give about 2 ps
       a clock-to-Q edge, which reverses the mode gain at 1σ.
     - Breaks spur gain
     - Own flip-flops for the PFDs, ``div``, ``divb`` and ``fb_clk``, sized
       for 0.3 ps; equal loads on every mux input; two extra poles.
     - ``clk`` bench (row ``div_skew``, skew over 8 mismatch samples by
       hand). The ``spur`` bench over 8 samples and 3 corners
   * - DR-4
     - Ideal ``div`` and ``divb`` sources and coarse default tolerances hide
       the skew and the femtocoulomb charges being measured.
     - Spur rows not measured as claimed
     - ``ref_buf`` and ``static_div`` on transistors in the spur bench,
       tight tolerances, spur from the pump charge and the filter transfer.
     - Known-answer case in ``make check`` (``divb`` 2.0 ps late, within
       0.65 dB of the computed spur); ``make spur-tight`` for the tenfold
       tolerances, not run yet
   * - DR-5
     - A 1% reference duty error is 50 ps of common skew, about -98 dBc in
       differential mode, and turns the mode gain negative.
     - Product risk
     - Benches drive 50.0% duty. The sensitivity is stated in the
       datasheet. A duty-cycle corrector is later work.
     - ``make spur-duty`` (49% and 51% duty at VD = 0). One provisional
       run at 49% gave 54 ps of skew, -60.3 dBc differential and a mode
       gain of -15.7 dB; 51% was not run
   * - DR-6
     - A single-polarity common-mode sensor is linear to about ±0.1 V a line,
       so at VD = +0.4 V the common mode settles 0.16 V low.
     - Breaks function at the window edge
     - Common mode sensed linearly over the whole line range, error at most
       20 mV for \|VD\| ≤ 0.35 V.
     - ``cp`` bench, row ``cp_cm_error``
   * - DR-7
     - At 1.14 V and VD = +0.4 V a line leaves 0.37 V for three stacked
       devices that need 0.45 V.
     - Costs margin, can break gain
     - Window \|VD\| ≤ 0.35 V, Kvco 400 MHz/V.
     - ``cp`` bench, row ``cp_current_shift``
   * - DR-8
     - Only one varactor of the pair felt the body effect, a common-mode
       ratio of 0.049 before mismatch.
     - Eats the common-mode ratio
     - Two identical varactors, each body tied to its own source and drain,
       at one gate-to-body bias.
     - ``vcocm`` bench at 3 corners and 8 samples, with each varactor's
       shift alone
   * - DR-9
     - At ss, -40 °C and 1.14 V a core sized at typical keeps a start-up
       margin of 1.0 to 2.1, and VDD/2 + Vx lies above the supply.
     - Breaks function at a legal point
     - Core sized for a margin of 2.5 there. Vx from a replica less a fixed
       offset.
     - ``vcostart`` bench at ss, 1.14 V and -40 °C, row ``startup_cold``
   * - DR-10
     - 256-period counting leaves the code residual at up to 0.41 V, and the
       oscillator's temperature drift had no figure.
     - Breaks drift hold
     - Kvco 400 MHz/V, 95 MHz step, 2048-period counting, Vth-tracking
       varactor bias.
     - ``model`` bench temperature ramps with the residual forced to half a
       step plus one count
   * - DR-11
     - The oscillator was simulated only at each corner's own temperature,
       so a ramp could pass with no drift.
     - Row ``drift_hold`` not computable
     - The model bench simulates both temperature ends and fails when one
       is missing.
     - ``model`` bench row ``drift_hold``, four ramps a corner
   * - DR-12
     - 256-period windows miss a 20 MHz error, loss of lock sits at 100 MHz,
       and a target just past the last band is not flagged.
     - Breaks function
     - 2048-period search, running count difference, lock within ±1 and
       dropped at ±2, ``cal_fail`` for an unreachable target.
     - Logic bench checks ``nearer_upper``, ``nearer_lower``,
       ``slip_lock_dropped``, ``cal_fail_above`` and ``cal_fail_below``
   * - DR-13
     - The CI sum left out the drawn pump and the faults, about 74 minutes on
       8 cores, and the full transistor settling run cannot fit 30 minutes.
     - Costs margin
     - Two stand-in loop runs in CI, the full run as a make target, faults
       on short benches.
     - CPU time a bench at tt, recorded in the datasheet

2. Second review
================

A second reading of the plan gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - With free-running PFDs in differential mode the two detectors can
       settle one cycle apart, at -π and +π. Their effects on VD cancel, the
       count is right and lock is reported with a 2.5 ns phase error.
     - Breaks function, rarely
     - Each PFD has a reset input, held by a shared reset. The sequencer
       releases it at loop closure in in-phase mode and switches to
       differential mode after lock, again after any loss of lock.
     - The shared reset input of ``pfd``, the sequencer of the controller,
       and the logic bench checks ``cold_start`` and
       ``slip_relock_inphase``
   * - DR-15
     - The temperature ramps use only the code residual that each corner
       happens to leave, so a die whose residual is half a step can miss the
       drift row while every corner passes.
     - Breaks drift hold
     - The model shifts the oscillator so that calibration ends at plus and
       minus half a step plus one count, and both ramps run from each.
     - ``model`` bench row ``drift_hold``, four ramps a corner
   * - DR-16
     - RMS model error after a phase step over a long window passes a model
       with a half or a third of the loop's bandwidth.
     - Model agreement proves little
     - Agreement is the larger of the RMS error over the first 150 ns and
       the error in the time to fall to 37% of the step.
     - ``loop`` bench row ``model_agreement``
   * - DR-17
     - A common step in one direction lets curvature cancel a linear
       imbalance, so a ratio of 0.173 can read 0.087.
     - Can hide a miss of the common-mode row
     - Common steps of +50 mV and -50 mV, the larger shift over the
       differential shift.
     - ``vcocm`` bench

3. Review of the first closed loop
==================================

The landed netlists, benches, open items and figures of the first closed
loop were read, and a whole CI run, the ``vco`` and ``vcocm`` benches at two
crossings and the spur known-answer case at a second delay were run. The
table gives the nine cases found and the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - The differential mode showed a mode gain of -0.2 dB against 10 dB,
       and nothing separated the common mechanisms that set it.
     - Breaks the mode gain row
     - A spur budget by mechanism in each mode at VD = -0.35, 0 and
       +0.35 V, then a design change at the largest common part.
     - ``make spur-budget`` (figures in the datasheet's spur section);
       third attempt in the spur mode gain note; row ``spur_gain`` open
   * - DR-19
     - One spur run took 1.7 CPU hours, so the 24 runs of the spur rows
       could not run in CI.
     - Spur rows not judged
     - A spur bench of about 4 CPU minutes with every block whose mismatch
       acts on the spur on transistors, compared once with the tight run.
     - ``spur`` bench in sign-off at 8 samples and 3 corners; the
       comparison with the tight run is recorded in the spur section and
       agreed within 1 dB in differential mode only, on the bench's
       earlier schedule; it has not been repeated on the shortened one
   * - DR-20
     - A reference 1% off 50% duty reverses the mode gain.
     - Product risk
     - Runs at 49%, 49.8%, 50.2% and 51% duty, stated in the datasheet.
     - ``make spur-duty``, figures in the spur section
   * - DR-21
     - Kvco spans 286 to 465 MHz/V at tt, against a bandwidth window that
       allows a ratio of about 1.86 over every operating point.
     - Risks the bandwidth rows
     - The model judges bandwidth and margin at every choosable code,
       across the VD window and in both modes.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin`` at 3 corners, met after the pump current, the
       extra-pole resistors and Rz were changed (loop bandwidth note)
   * - DR-22
     - The common-mode ratio is 0.120 at fast, because the two varactor
       pairs work on the curved side of their C-V curves.
     - Breaks the common-mode row
     - A varactor whose capacitance depends on VD alone.
     - ``vcocm`` at 3 corners and 8 samples, at the code the band search
       picks; the design that met the row was set aside for its Kvco, and
       the row is open
   * - DR-23
     - Varactor A's body sits on VCP with no isolation junction in the
       schematic.
     - Model gap
     - The PDK's ``isolbox`` at its estimated area in the schematic.
     - ``vco`` and ``vcocm`` with the well of pair A; the wells of pair B
       are open (see the oscillator section)
   * - DR-24
     - The ten-cycle transistor run at fast starts with the oscillator
       still settling, so the sign check fails.
     - Breaks the lock row at fast
     - Start the transistor run from a held, settled state, with the
       controller resumed in its state just before closure, so that the
       sequencer releases the detectors before the first compared edge.
     - ``loop`` bench rows ``lock`` and ``lock_typical``; the loop
       transistor start note
   * - DR-25
     - One CI run took 57 minutes with the model, spur rows, layout, flow
       and faults still to come.
     - Costs margin
     - A recorded CPU budget a bench, the known-answer case beside
       sign-off, shorter ``vcocm`` and ``loop`` benches.
     - The datasheet's run-time table from one whole ``.ci/run``; the
       clean-clone run of commit e1ddcdf took 39.6 minutes
   * - DR-26
     - The ``vcocm`` base point drifts as much as the common shifts it
       corrects.
     - Common-mode row not measured as claimed
     - Take every shift between separate runs at the same time after
       start-up, print the base drift, and check the ratio with every
       settling time doubled.
     - ``vcocm`` prints ``base_drift_mhz`` and the settling of each shift;
       ``make vcocm-settle`` moved the ratio by 0.0024 (oscillator section)

4. Review of the logic, model and corners
=========================================

The committed netlists, benches, sequencer, open items and failure notes
were read, a whole CI run was made with a DC probe of the control lines,
and the settling runs' waveforms were read. The table gives the seven cases
found. None is closed yet, and each names the part of the design that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - In differential mode the fref residue in VD is a source pulse less a
       sink pulse of the same timing, and the source and sink line switches
       are driven through different numbers of stages, couple different
       charges and change their shape with the line voltage.
     - Breaks the mode gain row
     - Mirror-image pumps: source and sink switches through the same
       number of stages with edges aligned within 1 ps, feedthrough nulled
       by dummies, stack settling within a tenth of the overlap over the
       line range, and an overlap chosen from the measured residues.
     - Attempt 4 of the spur mode gain note: mirror-image drivers reached
       9.9 to 14.2 dB on 8 samples at tt but broke ``cp_current_shift``
       and drifted at slow, so they were not taken; row ``spur_gain``
       open with four attempts (worst 9.7, 7.2 and 5.6 dB at tt, slow and
       fast in the clean-clone CI run of commit 4662ed0). The pump bench prints lone-pulse moments
       and joint-pulse skews at every corner, and the spur bench each
       pump's residues
   * - DR-28
     - The settling run ends at the peak of the pole-zero doublet's tail
       after a closure about -1.1 ns off, so its check that the error
       still falls fails, and the controller changes mode inside the tail.
     - Breaks the lock rows
     - Start the loop near its lock point and run the settling run until
       the error has turned and falls inside 5% of a period; print the
       closure, peak and mode-change errors.
     - The aligned closure: one ``clk`` period of divider reset before
       every closure, the release taken on the falling reference edge in
       ``ref_buf`` and on an 800 MHz edge in ``static_div`` (reference,
       divider, mux and PFDs section 1); the settling run closes at the
       late end of the release window, lasts 600 ns and is judged on its
       last 20 periods, and the loop bench prints the closure, peak and
       mode-change errors with the model's peak beside them (loop section
       2.1, loop transistor start note section 8); rows ``lock`` and
       ``lock_typical`` met at tt, slow and fast in the clean-clone CI run
       of commit 4662ed0
   * - DR-29
     - ``vbp`` recovers over about 100 ns from a step of VCN and its noise
       is most of the jitter estimate at tt.
     - Costs jitter and ``vco`` accuracy
     - Hold ``vbp`` and ``vbn`` at the oscillator with an rppd and cap_cmim
       section well below the loop's zero, or a buffer.
     - The varactor bias filter in ``lc_vco`` (oscillator section 1); the
       stepped and split ``vco`` figures within 0.48% at tt and 0.59% at
       slow (oscillator section 4); the jitter estimate by source at three
       corners (noise section 5); item ``vbp_recovery`` closed
   * - DR-30
     - The agreement row compares the model with a settling run whose
       oscillator is behavioural, and the whole-transistor run closes
       further off with a hump 2.6 times larger.
     - Agreement not measured as the specification asks
     - Compare the model with the whole-transistor run from the same
       closure state, outside CI, and fit the oscillator as the core
       loads it.
     - ``make loop-full`` closed by the controller, with the model from
       its closure state (loop section 3.1): 52.4% at tt, over 20%, and
       ``full_locked`` 0 on a settled tail; the fit on the core's tank load
       and the core's f0 and Kvco beside the fit's (loop oscillator fit load
       note); the CI row ``model_agreement`` keeps its settling run
   * - DR-31
     - The CI spur settings missed their own 1 dB comparison in in-phase
       mode.
     - Mode gain not measured to the accuracy it needs
     - List the miss, and confirm the worst sample of each corner with a
       tight run once the gain is near its limit.
     - Item ``spur_compare_inphase`` open. The tight confirmation target
       (``spur-confirm``) is built and was not run to its end, because
       the drawn pump's gain is not near its limit
   * - DR-32
     - The spur bench's ``.ac`` transfer leaves out the oscillator's
       control port, 0.54 pF at tt against 50 fF in the deck.
     - Spur rows computed on the wrong line
     - Hold the biased ``lc_vco`` control port in the transfer deck and
       print |Z| at fref and 2 fref with and without it.
     - The spur transfer holds the biased oscillator control port and
       reads VD across the varactors, and prints \|Z\| with and without
       the oscillator (spur section 1)
   * - DR-33
     - The lines' common mode in the settling runs is 19, 10 and 31 mV
       under VDD/2, where the ``cp`` bench reports 3.8, 0.8 and 7.0 mV.
     - Pump row not measured in the loop's condition
     - More DC gain in the common-mode feedback, and the pump row taken
       with pulses of the loop's widths.
     - The pump bench takes its row from both detectors' own pulses. The
       loop's error was the amplifier's 4 mV offset over the averager's
       capacitive share, not a lack of gain (a doubled gain left it at
       4.5 mV), so the averager halves are 2 MΩ instead of 10 MΩ, and the
       loop bench prints ``settle_cm_error_mv``: -7.4, -5.5 and -11.8 mV
       at tt, slow and fast against 19, 10 and 31 mV before (clean-clone
       CI run of commit 5dabd1c); the 2 MΩ halves were undone under DR-35

5. Review of the near-lock start, the bias filter and the whole run
===================================================================

The landed netlists of ``lc_vco``, ``bias``, ``cp_dual``, ``ref_buf``,
``static_div`` and ``pll_core``, the sequencer, the loop, spur and whole-run
benches, the model's step and agreement code and the open items were read,
one whole CI run was made on a clean clone, and the whole transistor loop was
run at tt with a 500 ps reference step. The table gives the seven cases
found. Each is closed by the runs named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - Varactor pair B in ``lc_vco`` and the two varactor replicas in
       ``bias`` have their NMOS bodies off the substrate with no isolated
       well. Drawn as 14 µm by 14 µm wells, the B wells lower the top band
       at fast from 6.61 to 6.30 GHz.
     - Band rows met on a netlist that cannot be built
     - Every NMOS whose body is off the substrate gets its ``isolbox`` at
       its estimated area, and the tank is re-centred with the bank and
       the fixed capacitance.
     - Closed. Wells ``XISB1``, ``XISB2``, ``XISN`` and ``XISP`` are in
       the schematic, the fixed capacitors are gone and pair B has one
       finger more and 1.84 pF of coupling; ``vco`` and ``vcocm`` at 3
       corners and ``vcocm`` at 8 samples at tt (runs under
       ``build/run-wells``, oscillator section 4.1)
   * - DR-35
     - The averager halves were cut to 2 MΩ so that a 2.4 µs common-mode
       tail fitted a 600 ns run. They put 87 nA across the lines at
       VD = ±0.35 V, and the mode gain now measures that leak.
     - Spur gain row not measuring the pump
     - Averager halves of at least 10 MΩ, or a sense with no DC path
       across the lines, and the feedback's recovery time after a 50 mV
       common step printed by the pump bench.
     - Closed. 10 MΩ halves (11 MΩ at tt, 16 nA across the lines at
       ±0.35 V); ``cp`` at 3 corners prints ``cm_recovery_ns``, 4.5 to
       5.4 µs; the loop bench prints ``settle_cm_read_ns``; ``spur`` at
       8 samples and 3 corners prints the leak's share, and ``spur_gain``
       stays open with its figures restated (runs under ``build/run-wells``)
   * - DR-36
     - The agreement row compares the model with a settling run whose
       oscillator and dividers are behavioural. On the whole transistor
       deck with a 500 ps reference step at tt the model is about 18%
       faster (17.4%).
     - Agreement not measured on transistors
     - Judge ``model_agreement`` on the whole transistor deck at each
       corner, started settled and stepped by 500 ps, with the same step
       in the model.
     - Closed. The ``loop`` bench at 3 corners runs the whole transistor
       deck resumed locked in differential mode, held 50 ns and stepped by
       500 ps, and ``pll_model refstep`` runs the same step; the row reads
       7.5, 1.9 and 16.3% at tt, slow and fast (clean-clone CI run of commit d98e80e, loop section 3.2). A test of
       ``refstep`` against the linear loop's own step response is in
       ``make test-model``
   * - DR-37
     - The lock rule needs the error still falling over the last 20
       periods, so a loop settled flat at +4.6 ps fails, while a spread
       test alone would pass a window centred on a flat extremum.
     - Lock rows misjudge settled and flat tails
     - Over the last 20 periods the error lies inside the bound and
       either falls or is settled, with spread and the change of C1 both
       inside stated bounds, written in C++ with known-trace tests.
     - Closed. ``meas judge`` holds the rule, with the bounds stated in
       the bench (2 ps, 0.2 mV), and ``make test-meas`` runs its known
       traces: a flat extremum centred in the window, the +4.6 ps plateau,
       a falling tail, a slow rise and a slip; the rows ``lock`` and
       ``lock_typical`` read it on four runs a corner (clean-clone CI run of commit d98e80e)
   * - DR-38
     - The preset holds VD = 0 at closure, so the loop starts with the
       band's residual frequency (up to about 50 MHz), and the error can
       grow to about 420 ps without changing sign. ``hump`` then returns
       the closure error, so the bound never applies.
     - Lock rows blind at the worst band residual
     - Take the peak after the error first stops falling, run settling
       runs at plus and minus half a band step plus a count, and preset
       VD from the residual count where the hump exceeds the bound.
     - Closed. Without a preset the worst-residual runs peaked at -532 and
       +853 ps at tt and -569 and +1139 ps at slow (loop band residual
       note). VD is now preset from the residual count (``vd_preset``,
       controller register RESIDUAL and PRESET_GAIN, ``make rtl-preset``
       and the logic bench's preset checks), and the settling runs at the
       worst residual either side peak at -81 and -152 ps at tt, -91 and -159 ps at slow and -123 and -86 ps at fast, all locked (clean-clone CI run of commit d98e80e)
   * - DR-39
     - The varactor bias filter settles within 1 mV about 34 µs after
       enable, and the sequencer's first wait is 10.24 µs, so band code 0
       is counted about one count high.
     - Calibration at start-up off by a count
     - A first wait that covers the filter, or a start-up bypass of its
       resistors, sized at ss, 1.14 V and -40 °C from bias enable.
     - Closed. Register STARTUP (0x48, 46.08 µs) sets the first wait;
       ``bias_settle`` reads 42.3 µs at ss, 1.14 V and -40 °C (run
       ``build/run-wells/bias_settle_slow``), and the logic bench's check
       ``first_count_settled`` passes with code 0 counted from 56.3 µs
   * - DR-40
     - ``tests/cases/model_tt.params`` was regenerated after the bias
       filter but not after the fit moved to the core's tank load.
     - Logic bench inputs stale
     - Regenerate it with ``make model-params`` on the landed design.
     - Closed. Regenerated by ``make model-params`` on the design with
       every well and the 10 MΩ averager; its second line names the run
       and the commit
