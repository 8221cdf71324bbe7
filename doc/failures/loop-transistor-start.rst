loop: transistor run not started in lock
========================================

The ten-period transistor run must start in lock, so that its count and the
sign of its correction say something about the loop. The first version
started the whole deck from rest with the lines preset to the settling run's
values and the tank kicked. As the tank swing grew, the varactors pulled
charge through their rppd bias resistors and left some tens of millivolts
on C1, and the oscillator was still settling when the phase detectors were
released. The attempts are listed below.

1. Fresh start, reference aligned by a clock-half run
-----------------------------------------------------

A run of the clock half alone from the same start found where the divider's
edges fall, and the reference was moved so that feedback should be 50 ps
late. Because the frequency was still moving, the first error missed the
intent by about 100 ps. The ``loop`` bench of the release gave a first and
last error of -52 and -108 ps with VD falling 105 mV at tt, and +0.8 and
-87 ps with VD falling 106 mV at fast. The sign check then passed at tt and
failed at fast, in both cases on the start disturbance rather than on the
phase step.

2. Whole-deck hold, lines at the settling run's end
---------------------------------------------------

The whole deck was run with the phase detectors' reset asserted and the line
pins held through bench switches, which keeps the start's charge off C1.
Two findings came out of the first runs at tt.

* With the shorter settling run, VD at its end still carries the tail of the
  pole-zero doublet (-19.5 mV against about +45 mV at lock), so the lines
  cannot be held at the settling run's values.
* With the lines held at the VD where the fitted oscillator gives 6.4 GHz,
  the core ran at 32/4989.9 ps, 12.8 MHz high, because the fit's fixture
  loads the tank differently from the core. The error would then have
  drifted by about 80 ps over the window.

3. Probe, corrected hold and snapshot
-------------------------------------

A probe pass measured the core's frequency at the fitted VD, and a held
pass at the corrected VD saved an ngspice snapshot (``snsave``) at 18.75 ns,
which a third run loaded (``snload``) with the reference moved and the
detectors released. ngspice 45 crashed on loading a snapshot saved under
KLU, and with the sparse solver it loaded, but the state was not the saved
one. At fast the held pass ended with a divider period of 5001 ps, and from
the snapshot on the period was 4970 ps, 38 MHz high, while VD moved by only
13 mV. The error ran from +30.5 to -198 ps and C1 moved -2.0 mV against a
+30.5 ps first error, so ``locked`` was 0. The snapshot route was dropped.

4. Probe and a second whole run
-------------------------------

The probe stays, and the measured run now starts again from rest at the
corrected VD. At 6.4 GHz the divider's edges are those of the probe scaled
by the frequency ratio, so the reference can be moved without a third pass.
The results are given in the datasheet's loop section.

5. Settling run under the controller
------------------------------------

The settling run now takes its control lines from the controller, which
declares lock 320 ns after closure with the shortest lock window. In the
clean-clone CI run of commit 2f12e8b the ten-cycle transistor run passed at
tt (error +151.8 to +130.1 ps against a leftover drift of 2.8 ps) and at
fast (+151.0 to +124.3 ps), and failed at slow (+160.8 to +167.8 ps). The
settling run failed at every corner. By the time the controller moves to
differential mode, the in-phase error has settled to a constant of +159 ps
at tt, +182 ps at slow and +260 ps at fast, so the check that it still
falls over the last 20 in-phase periods fails, and at fast the error is
also over the 250 ps limit. An error that settles to a constant of this
size at the first detector's inputs is not yet explained. It points to a
net charge a period or to a delay between the detectors' inputs and the
nodes where the error is read, and the next attempt must find which before
the lock check is changed. The figure ``lock_offset_ps`` of the ``clk``
bench (+13.8, +111.8 and -57.2 ps at tt, slow and fast) does not follow
the same trend over the corners.

6. Ten-period run closed by the resumed controller
--------------------------------------------------

The ten-period run now takes ``pfd_rst``, ``preset``, ``cp_en`` and
``inphase`` from the controller through ``d_cosim``. The controller is
reset and then placed in SETTLE just short of closure, with the registers
of a manual start, so the sequencer itself closes the loop in in-phase mode
on the ``clk100`` edge that follows the reference edge before the first
compared one. The hold now also covers the pump outputs, which the preset
ties to ``vcm`` until closure, and it opens a quarter period before the
first compared edge, after closure. The settling run starts from the same
state and closes at 30.7 ns in place of 120.7 ns.

In run ``build/run-loop2/r1`` at tt the ten-period run passed: closure at
23.23 ns, error +153.9 to +135.5 ps against a drift of -0.45 ps, C1 change
+4.44 mV against a bound of 0.016 mV, 16.06 mW. The settling run gave the
same figures as before with the earlier closure: in-phase error +132.5 to
+159.0 ps over the last 20 periods, differential error +170.4 to +158.7 ps,
so ``settle_locked`` stays 0 and the ``lock`` and ``lock_typical`` rows stay
unmet. Over the in-phase part the error runs from -1173 ps at closure
through zero at about 170 ns and then levels off near +159 ps. The cause of
that level was not looked into further.

In run ``build/run-loop2/r2`` at slow the ten-period run failed as before:
error +159.5 to +166.9 ps against a drift of +0.56 ps, C1 change +3.75 mV.
Its divider periods show why. Over the last held periods they move from
5012.3 to 5000.1 and then 5003.7 ps, in the first period after closure the
period is 5008.5 ps, and it then falls by about 1 ps a period as C1
charges. The error therefore grows for about six periods before the
correction turns it. The oscillator is still settling at 18.75 ns, and the
drift bound taken from the last held period (δ = 0.07 ps) does not show it.
A bound from the spread of the last few held periods, or a longer hold,
would be the next step for the ten-period check.

In run ``build/run-loop2/r3`` at fast the ten-period run passed (error
+152.4 to +127.6 ps against a drift of -1.58 ps, C1 change +5.86 mV), and
the settling run failed as before, with the in-phase error at +254.9 to
+272.2 ps and the largest differential error 276.9 ps, both over 250 ps.

7. The level is the tail of the doublet
---------------------------------------

The design review of the logic, model and corners (DR-28) read the settling
runs' waveforms of the CI run of commit 6741f04 and found that the mean VD
at the oscillator inputs was still moving when the controller changed mode,
so the "constant" of section 5 is the tail of the pole-zero doublet (Rz·C1
about 300 ns) after a closure about -1.1 ns off, and not a static error. A
DC probe of the lines in that review read 10 pA at VD = 0.

Run ``build/run-dev/loop_tt`` (tt, schematic, the bench of this section)
shows the same. The error runs from -1178 ps at closure through zero near
175 ns to a peak of +163.2 ps at 315 ns, and the controller changes mode
at 355.7 ns. The mean VD over successive 40 ns windows is -47.9, -25.3,
-11.7, -3.2 and -0.9 mV up to 360 ns and +2.4 mV from 360 to 400 ns, so the
loop is still in its tail when it is judged. The in-phase check reads
+137.0 to +162.9 ps over the last 20 periods, and ``settle_locked`` is 0.
The fix that DR-28 gives, a start near the lock point and a settling run
that lasts until the error has turned and falls inside 5% of a period, is
not built yet, and the ``lock`` and ``lock_typical`` rows stay open.

8. Near-lock start
------------------

The fix of DR-28 is built in the product and in the bench. The sequencer
holds the divider in reset for one ``clk`` period before every closure and
releases it on the closing edge, ``ref_buf`` takes the release again on the
falling reference edge, and ``static_div`` takes it on an 800 MHz edge, so
the first feedback edge falls within one 800 MHz period of the next rising
reference edge (reference, divider, mux and PFDs section). The settling run
closes at the late end of that window, which is the larger error, and now
lasts until the tail has turned. Its lock check is taken on the last 20
periods of the run. The frequency residual of the band search was not
preset into VD, because the chosen bands lie within 11 MHz of 6.4 GHz at
the three corners and the tails below stay far inside the limit.

The runs ``build/run-near/loop_tt4``, ``loop_slow4`` and ``loop_fast4``
(schematic, 500 ns after closure, before the oscillator fit was moved to
the core's tank load) gave the figures below, in ps and ns after closure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Closure error
     - +841.7
     - +1139.5
     - +599.2
   * - Peak of the tail, its time
     - -126.0 at 364.5
     - -96.6 at 359.5
     - -49.0 at 389.6
   * - Model's peak, its time
     - -124.3 at 244.3
     - -108.2 at 249.1
     - -35.5 at 374.4
   * - Error at the mode change
     - -119.3
     - -91.0
     - -44.1
   * - Last 20 periods, first and last
     - -113.8, -86.7
     - -88.3, -72.0
     - -48.7, -42.4
   * - Transistor run, first and last
     - +154.5, +130.4
     - +157.0, +144.4
     - +153.6, +124.3

``locked`` was 1 at every corner. A closure with feedback late is pulled
in without the large overshoot of the earlier early closure, so the hump is
about a tenth of the closure error. At fast the tail is so flat that the
peak fell 3 ns before the last 20 periods, and the run was lengthened to
600 ns after closure so that the check does not rest on that margin. The
transistor run at slow now passes as well, with a leftover drift of
+0.22 ps. The varactor bias filter changed the oscillator's start in the
same design, and the cause was not traced further.
