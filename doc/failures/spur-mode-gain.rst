Reference spur: no mode gain in differential mode
=================================================

The ``spur_gain`` row asks that the worst in-phase spur exceed the worst
differential spur by 10 dB on every sample. Three attempts are recorded
below. Every figure is from the schematic.

Attempt 1, balanced reference buffer
------------------------------------

The first provisional run at tt on the nominal sample gave -75.0 dBc in
differential mode and about the same in in-phase mode, a gain of -0.2 dB.
The reference buffer's ``ref`` to ``refb`` spacing was taken as the cause
(sigma 3.3 ps over 8 samples), because ``ref`` follows a rising input edge
and ``refb`` a falling one. That run later proved to rest on the testbench.
The held lines kept about -0.4 fC of common charge a period, which the
common-mode feedback removes in the loop, and that charge alone made the
-75.8 dBc line (see "Reference spur: held lines left the common charge in
the spur").

Attempt 2, pair receiver in the reference buffer
------------------------------------------------

A differential pair against a mid-rail divider with identical converters
was tried in ``ref_buf`` to remove the sign change between the two edges.
It did not hold the spacing over the corners and was not taken (see
"ref_buf: pair receiver against a mid-rail divider").

Attempt 3, pump switch sizes
----------------------------

The spur budget found each pump's own pulse shape to be the largest common
mechanism (see the datasheet's reference spur section). In lock the line
current of a pump is a train of glitches from the gate feedthrough of its
PMOS source and NMOS sink line switches and the offset of their edges, so
the sizes of those switches and the sink stage's weak pull-up, which sets
when the sink switch turns on, were swept. The fixture held ``cp_dual`` and
``bias`` with ideal detector outputs (170 ps pulses through 50 Ω, 30 ps
edges) in differential mode at tt, nominal sample, reltol 1e-4, and removed
the net charge of each line as the testbench does. The table lists the fref
line parts in nA at VD = -0.35, 0 and +0.35 V and the mode gain that they
give (worst antisymmetric part over worst common part).

.. list-table::
   :header-rows: 1

   * - Sink pull-up, PMOS switch, NMOS switch (µm)
     - Common part
     - Antisymmetric part
     - Gain (dB)
   * - 2.5, 8, 4 (drawn)
     - 31.3, 20.6, 35.1
     - 41.4, 0.0, 41.4
     - 1.4
   * - 1.5, 8, 4
     - 10.8, 29.9, 10.0
     - 33.6, 0.0, 33.5
     - 1.0
   * - 2.0, 8, 4
     - 19.8, 8.3, 23.5
     - 37.4, 0.1, 37.5
     - 4.1
   * - 4.0, 8, 4
     - 43.0, 41.8, 45.7
     - 51.2, 0.0, 51.2
     - 1.0
   * - 1.5, 7.5, 4
     - 37.8, 62.6, 35.3
     - 31.6, 0.0, 31.6
     - -6.0
   * - 1.5, 8.5, 4
     - 34.2, 10.7, 38.0
     - 36.2, 0.0, 36.2
     - -0.4
   * - 2.0, 8.5, 4
     - 53.7, 31.7, 58.2
     - 40.6, 0.1, 40.6
     - -3.1
   * - 2.5, 4, 4
     - 248, 259, 247
     - 30.7, 0.1, 30.7
     - -18
   * - 2.5, 8, 2
     - 164, 142, 166
     - 36.4, 0.1, 36.4
     - -13
   * - 2.5, 8, 8
     - 269, 263, 258
     - 70.2, 0.1, 70.0
     - -12

The drawn sizes sit close to the point where the feedthrough of the two
line switches cancels, and a change of either switch by 0.5 µm moves the
common part by 20 to 40 nA. The pull-up moves the common part at VD = 0
and at the outer points in opposite directions, so one knob cannot null
both. The best point, a 2.0 µm pull-up, gives 4.1 dB in the fixture.

The 2.0 µm pull-up was then run in the spur testbench at the CI settings
(run ``build/run-spur/att3``) on the same netlist as the drawn pump (run
``build/run-spur/cmp_fast2``), tt, nominal sample. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - 2.0 µm pull-up
   * - Differential fref line at -0.35, 0, +0.35 V (nA)
     - 37.2, 22.7, 39.2
     - 36.2, 13.8, 37.7
   * - In-phase fref line at -0.35, 0, +0.35 V (nA)
     - 34.5, 5.0, 39.7
     - 32.1, 4.3, 35.4
   * - ``diff_spur_dbc``
     - -88.5
     - -88.7
   * - ``spur_gain_db``
     - -0.7
     - -1.0
   * - ``spur_gain_center_db``
     - -13.1
     - -10.1

With the real detectors and timing chain the pull-up lowered the common
part at VD = 0 by 4.3 dB but left it at the outer points, where the fixture
had shown a 3 to 4 dB drop. The gain did not improve, so the change was not
taken and ``cp_dual`` is unchanged. The pump rows were not rerun for it.

Attempt 4, mirror-image switch drivers
--------------------------------------

The design review of the logic, model and corners (DR-27) showed that in
differential mode the fref residue in VD is a source pulse less a sink
pulse of the same timing. This attempt rebuilt the switch drivers of
``cp_dual`` to that rule and left the current sources, cascodes, dumps and
common-mode feedback as they are. Every pump input drove the same driver:
the NAND with ``en``, a complementary pair from an inverter and a pass gate
tied by weak cross-coupled inverters, and a last stage of two equal
inverters, again cross-coupled, giving ``sc`` (low while on) and ``st``
(high while on). A source pair took ``sc`` on its line switch and ``st`` on
its dump switch and a sink pair the reverse, so both pairs steer at the
crossing of the same two edges at any line voltage. The weak pull-up was
removed, and each line and dump switch had a half-size dummy of its own
type on the opposite phase. Every figure below is from the schematic. The
runs are kept in ``build/run-pump4``.

The pump bench's joint pulses (a source and a sink of one pump fired by the
same input) give the source-less-sink skew of each pump, the moment of the
residue over the source pulse's charge. In differential mode the skews of
the pump on VDD/2 + VD/2 and the pump on VDD/2 - VD/2 add. The table lists,
at tt, the skew of each pump at VD = 0, the sum of the two at VD = -0.35
and +0.35 V, and the pump bench's rows.

.. list-table::
   :header-rows: 1

   * - Pump (run)
     - Skew at VD = 0 (ps)
     - Sum at -0.35, +0.35 V (ps)
     - ``cp_current_shift``
     - ``cp_cm_error``
   * - Drawn pump (``drawn_tt``)
     - 3.3, 3.5
     - 11.3, 11.2
     - 0.83 %
     - 4.0 mV
   * - New drivers, PMOS and NMOS switches 8 µm (``mid_tt``)
     - 12.6, 12.9
     - 19.9, 19.7
     - 3.34 %
     - 7.2 mV
   * - PMOS 12 µm, NMOS 3.2 µm, 0.13 V cascode offsets (``b2_tt``)
     - 0.5, 0.8
     - -1.4, -1.6
     - 2.51 %
     - 6.3 mV
   * - PMOS 12 µm, NMOS 3.6 µm, 0.2 V offsets (``b10_tt``)
     - 0.1, 0.3
     - -2.1, -2.3
     - 2.17 %
     - 2.1 mV
   * - As above, NMOS 5 µm (``b15_tt``)
     - -0.8, -0.6
     - -5.5, -5.7
     - 2.22 %
     - 3.0 mV
   * - As ``b10``, PMOS cascodes 84 µm (``casc84_tt``)
     - 2.6, 2.7
     - 2.0, 1.8
     - 2.28 %
     - 1.8 mV

With 8 µm switches of both types the PMOS pair turns about 12 ps later than
the NMOS pair, because at a mid-supply crossing both PMOS switches are off
until the common source node has risen by most of a threshold. Switch
widths that carry the pump current at equal gate drive removed that lag at
tt. A NOR and NAND latch in place of the last stage, so that each pair
makes before it breaks, gave a 1.22 % current shift but a 50 ps skew and
20.1 mV of common-mode error before any resizing (run ``latch_tt``), and
was left there.

In the spur testbench (tt, nominal sample, lines at the solved common mode,
transfer to the varactors) the drawn pump gives a gain of 0.3 dB (run
``spur_drawn_tt``) and the ``b2`` pump 12.8 dB (run ``spur_b2_tt``), with
the differential fref line at 9.3, 9.5 and 1.8 nA against 42.1, 34.0 and
44.6 nA for the drawn pump. On 8 samples at tt (run ``spur8_tt``) the
``b10`` pump gives 9.9 to 14.2 dB, with 7 of 8 samples at 10 dB or more,
and ``ref_spur`` at -103.8 dBc or lower.

The drivers were not taken, for two reasons.

- ``cp_current_shift`` is 2.17 % at tt and 3.79 % at slow (run
  ``b10_slow``), and every variant with aligned moments lay between 2.2 and
  3.7 % at tt, against 2 %. The common-mode feedback trims both sinks to
  the lock pulses, and that trim changes with VD, because the source
  pulse's width follows the line more than the sink pulse's: the lone
  pulses of ``b10_tt`` carry the charge of 185, 180 and 165 ps of source
  current on lines at 0.425, 0.6 and 0.775 V, and of 174, 169 and 166 ps of
  sink current. On the high line the source's common node rises at each
  crossing until the PMOS cascode leaves saturation. Wider PMOS cascodes
  (84 and 112 µm) and a lower source cascode offset did not change the
  current shift by more than 0.1 %.
- At slow the source pulse lags the sink pulse by 6.5 ps a pump at VD = 0
  (``b10_slow``), against 0.2 ps at tt, so the balance of PMOS and NMOS
  pairs drifts with the corner. On 8 samples at slow the spur testbench's
  lock search did not converge (245 fC of differential charge left in its
  last pass, run ``spur8_slow``). That failure was not traced. At fast the
  pump bench's lone-pulse deck stopped on a time step too small at its
  first point (run ``b10_fast``), which was not traced either.

``cp_dual`` therefore keeps its drivers. A fifth attempt would keep the
identical drivers and equal-drive switch widths, which settle the skew at
tt, and change three things: pairs that make before they break, so that
neither common node starves at the crossing, with the source pair's
crossing low and the sink pair's high, both taken from the one
complementary pair so that they stay mirror images; more source headroom on
the high line, so that the source pulse's width stops following the line;
and a check of the skew at slow and fast in the pump bench before any spur
run.

State after the averager change
------------------------------

After attempt 4 the halves of the pump's common-mode averager were
shortened from 10 to 2 MΩ, so that the loop's common mode follows within
its settling run (see "cp_dual: common mode of the loop held off by the
averager"). The averager then carries 87 nA across the lines at
VD = ±0.35 V instead of 17 nA, and in lock the pumps replace that charge
each period. Differential mode cancels such net-charge ripple at fref,
in-phase mode does not, so the in-phase fref line at ±0.35 V rose from 29
to 46 nA to 149 to 153 nA with the drawn pump (tt, nominal sample, runs
``build/run-pump4/spur_drawn_tt`` and ``spur_tt``), and the worst
differential spur from -95.6 to -92.4 dBc. The gain of the drawn pump on
that sample rose from 0.3 to 11.1 dB. It now measures how well
differential mode cancels the averager's leak, and at VD = 0, where there
is no leak, the gain is still set by the pump's pulse shape
(``spur_gain_center_db``).

The clean-clone CI run of commit 5dabd1c (8 samples a corner, the drawn
pump with the 2 MΩ averager, transfer to the varactors) gives the gains
listed below in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 8
     - Worst
   * - tt
     - 8.8, 10.2, 12.9, 12.6, 10.6, 10.7, 10.8, 10.9
     - 8.8
   * - slow
     - 12.9, 11.1, 0.2, 6.9, 9.2, 10.3, 10.4, 16.5
     - 0.2
   * - fast
     - 7.0, 8.6, 9.0, 8.7, 8.6, 8.1, 8.4, 7.9
     - 7.0

The row holds on two residues. At slow, sample 3, the differential fref
line at VD = 0 reads -81.6 dBc against an in-phase fref line of -81.3 dBc
at +0.35 V. There the solved reference delays of the two modes differ by
7.6 ps (``skew_ps`` 15.3 ps), a skew between the paths of the two
detectors on that sample, and the source-less-sink residue of the drawn
pump adds to it. At fast every sample lies between 7.0 and 9.0 dB. There the worst
differential spur is the fref line at +0.35 V (-88.1 dBc on sample 1)
against the in-phase line of -81.1 dBc, and the pump bench puts the drawn
pump's source-less-sink skew at 7.4 and 7.6 ps a pump at VD = 0 and 17.2
and 17.5 ps for the two together at ±0.35 V (run
``build/run-pump4/cp_fast``), against 3.3 to 3.5 ps and 11.2 ps at tt.
The mirror-image drivers of attempt 4 removed that skew at tt. A fifth
attempt is the one named at the end of attempt 4, and it is to be judged
with the 2 MΩ averager in place.

The clean-clone CI run of commit 4662ed0 has the varactor bias filter in
the oscillator, the oscillator gain timed one point a run, and the
divider's release taken on an 800 MHz edge. Together the first two moved
the bench's Kvco at -0.35, 0 and +0.35 V from 393, 371 and 349 MHz/V to
455, 401 and 347 MHz/V (tt, nominal sample, runs
``build/run-near/spur_tt3`` and ``spur_tt4``). The run gives the gains
below in dB, with the same pump.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 8
     - Worst
   * - tt
     - 11.8, 12.4, 11.8, 11.1, 10.9, 9.7, 12.1, 10.3
     - 9.7
   * - slow
     - 8.3, 7.9, 7.2, 9.8, 8.7, 14.4, 9.8, 10.6
     - 7.2
   * - fast
     - 8.6, 9.1, 8.5, 8.5, 7.7, 7.8, 8.5, 5.6
     - 5.6

The row stays open with the same four attempts. Which residue moved slow
from 0.2 to 7.2 dB at its worst sample and fast from 7.0 to 5.6 dB was not
traced.

State on the product averager
-----------------------------

The 2 MΩ halves were chosen so that a tail fitted a testbench's window, and
they are undone (see "cp_dual: averager shortened to fit the loop run").
With 10 MΩ halves the averager carries 15.3 to 18.2 nA across the lines at
VD = ±0.35 V over the corners, about a fifth of the 87 nA before. The
design also has every varactor well (oscillator section 4.1), and the spur
bench holds band code 4, the band nearest 6.4 GHz at tt on the re-centred
tank. The runs ``build/run-wells/spur2_tt``, ``spur3_slow`` and
``spur2_fast`` (8 samples a corner, on the schematic; tt and fast on
commit 6fb23b2, slow on commit 8eef705, which adds the spur bench's third
added pass, a pass that no tt or fast sample reached) give the gains below
in dB, with the same pump and drivers as attempt 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 8
     - Worst
   * - tt
     - -0.1, -0.7, 3.4, -3.2, -0.3, 1.6, -0.2, -1.8
     - -3.2
   * - slow
     - -3.3, 5.4, -14.2, -5.1, 4.2, 9.8, 3.7, -1.6
     - -14.2
   * - fast
     - -4.5, -4.8, -4.2, -3.6, -4.2, -1.8, -4.2, -2.4
     - -4.8

Both modes' worst lines now lie near -94 to -99 dBc at tt and fast. The
spur bench prints the leak and twice the leak over the in-phase fref line
of the same point (``leak_share_pct_<point>``): at ±0.35 V the leak's share
is 48 to 110 % at tt, 24 to 195 % at slow and 69 to 105 % at fast, so the
in-phase line there is mostly the averager's leak. In differential mode
the worst line is the fref line at ±0.35 V on most samples, carried by one
line: on tt sample 4 at +0.35 V the fref current on ``vcp`` is 90 nA and on
``vcn`` 13 nA, so the two pumps' residues no longer match when one line is
high and the other low. At slow sample 3 the differential fref line at
VD = 0 (-87.5 dBc) is the worst line of all, with a solved skew of the two
detectors' paths of 4.6 ps, as on the same sample before. The row therefore
measures the pumps' per-line residue at the ends of the VD range in
differential mode against in-phase lines set mostly by the leak, and it is
missed by 13 to 24 dB. The gain at VD = 0 alone (``spur_gain_center``)
reads -25.1 to 5.6 dB over the corners. The row stays open with the same
four attempts; the fifth, named at the end of attempt 4, waits until every
part of the specification is built.

Analysis
--------

With the common charge removed as in the loop, the nominal sample at tt
gives about -88 to -90 dBc in both modes at VD = ±0.35 V and a gain of
-0.7 dB. The spur budget in the datasheet's reference spur section
separates the mechanisms. Bias coupling between the pumps is 2 nA or less
and the timing chain moves the common part by about 6 nA. The common part
is each pump's own pulse shape, about 19 nA at fref on a line at VDD/2 and
about 80 nA on a line at 0.775 V, where the source stack has 0.425 V.

At VD = ±0.35 V one pump sits on each side of VDD/2, so the large shape
of the pump on the high line appears equally in the common part (the
differential spur) and in the antisymmetric part (the in-phase spur). The
mode gain at the outer points is therefore about 0 dB, whatever the
matching of the two pumps. The technique can reach 10 dB only when each
pump's fref line is much smaller than the antisymmetric part at every
point. That needs a pulse shape that does not depend on the line voltage
(more headroom for the source stack, or switches whose gate feedthrough
does not reach the line), and the antisymmetric part that the row then
compares with is itself set by that dependence. At VD = 0 the common part
is 20 nA against an antisymmetric part of 5 to 10 nA, which gives the
-13 dB of ``spur_gain_center_db``.

The row is open. Note also that the CI settings cannot resolve the
2 ps known-answer skew, so a figure near the 10 dB limit from them would
not be trusted without a tight run.

Reach of the 10 dB row
----------------------

This section estimates from recorded figures whether ``spur_gain`` can reach
10 dB without a worse pump. No circuit was changed or simulated for it. The
figures are from the tt batch of run ``build/run-spur/ci_tt3`` (CI settings,
schematic, 8 samples, the pump before its source and sink fingers were
reduced) and from the spur budget in the datasheet's reference spur section
(tt, nominal sample). The slow and fast batches were not used, and no
estimate below has been checked by a run.

In lock each pump leaves a fref error on its own line, a_1 from pump 1 on
``vcp`` and a_2 from pump 2 on ``vcn``, as phasors with the signs that the
testbench uses. The differential fref line is the part that the two errors
share, :math:`C = |a_1 + a_2|/2`, and the in-phase fref line is the part in
which they differ, :math:`A = |a_1 - a_2|/2`. The gain at one point is 20
log10(A/C). The row takes the worst in-phase spur over the three points
against the worst differential spur, which also includes the 2 fref line.

At VD = 0 the pump has no current error across VD, and A is random mismatch
alone. The gain there (``spur_gain_center_db``) is therefore close to what
the row would read with a pump whose current does not depend on the line
voltage. On the batch it lies between -22.2 and -0.5 dB, with A from 2.9 to
27.5 nA against C from 22.3 to 36.8 nA. A pump with less current error
across VD moves the outer points towards these figures, so a better pump
lowers the gain.

The present error at the outer points is one-sided. Pump 1 alone gives
21.9, 18.5 and 79.1 nA on its line at 0.425, 0.6 and 0.775 V, and pump 2
gives 15.4, 19.8 and 81.0 nA. The excess of about 60 nA appears only on the
line at 0.775 V, where the source stack has 0.425 V, and the sink stack
shows none at 0.425 V. At VD = ±0.35 V one pump sits on each of these
lines, so the excess enters C and A in equal shares. On the batch C is 31
to 51 nA and A is 31 to 56 nA at the outer points, and the gain lies
between -3.3 and +2.8 dB.

For A to exceed C by 10 dB at a point, a_2 must be close to -a_1. With equal
magnitudes the two errors must be in antiphase within 35°, and whatever
their phase the smaller must be at least 0.52 of the larger. Such an error
is odd in the line voltage about VDD/2, as a mismatch of source and sink
currents that changes sign at VDD/2 would give. The part of each pump's
shape that does not depend on VD (about 19 nA at VDD/2) must at the same
time stay below A/3.16.

A zero common part would still leave the 2 fref line. The line transfer is
2.0 kΩ at fref and 535 Ω at 2 fref with the idle pump, so a 2 fref line
gives a spur 17.5 dB below a fref line of the same current (11.5 dB from
the transfer and 6.0 dB from the 1/(2 f_m) factor). A short error that
carries no net charge has a 2 fref line about twice its fref line, which
leaves about 11.5 dB. The figures of each sample are listed below in dB.
The cut is how far the worst differential fref spur must fall for 10 dB
with the in-phase spur unchanged, and the ceiling is the worst in-phase
spur less the worst differential 2 fref spur.

.. list-table::
   :header-rows: 1

   * - Sample
     - ``spur_gain_db``
     - Cut for 10 dB
     - Ceiling
   * - 1
     - 1.6
     - 8.4
     - 16.2
   * - 2
     - 0.7
     - 9.3
     - 12.2
   * - 3
     - -2.0
     - 12.0
     - 9.2
   * - 4
     - -0.1
     - 10.1
     - 10.3
   * - 5
     - 2.8
     - 7.2
     - 15.5
   * - 6
     - 1.4
     - 8.6
     - 13.9
   * - 7
     - -3.3
     - 13.3
     - 12.4
   * - 8
     - -1.7
     - 11.7
     - 8.2

Samples 3 and 8 stay under 10 dB even with no common part. The other six
need the differential fref spur 7.2 to 13.3 dB lower while the in-phase
spur stays where it is.

The batch above predates the present filter, whose extra-pole resistors
are half as long, and the present pump of 14 fingers. On the nominal
sample at tt with both (run ``build/run-spurc/tt3``, CI settings,
schematic) the transfer is 3.22 kΩ at fref and 1.08 kΩ at 2 fref, so a
2 fref line falls 15.5 dB below a fref line of the same current instead of
17.5 dB. Each ceiling drops by about 2.0 dB on that account, to 6.2 to
14.2 dB, and samples 3, 4 and 8 would then stay under 10 dB. That run gives
a gain of -3.4 dB. The batch was not rerun on the present design.

With the present pump no cut of the common part alone reaches the row. At
the outer points the in-phase spur is the high line's excess, and the same
excess makes half of the common part, so removing the VD-independent shape
leaves a gain of about 0 dB there. Removing the excess instead, which is
the better pump, takes A down to random mismatch and the gain towards the
-22.2 to -0.5 dB of the centre point.

The one route found on paper is a pump whose source and sink stacks have
equal headroom, so that each loses the same current at its own end of the
line range. The error then becomes odd. If the present total of about
60 nA is shared equally, A stays near 30 nA at the outer points, and the
pump's error at 0.775 V halves while a new error of the same size appears
at 0.425 V. The gain then rests on the VD-independent shape, which would
have to fall below about 10 nA at the outer points and 13 nA at VD = 0,
where Kvco is 294 MHz/V against 404 MHz/V at -0.35 V. At VD = 0 the common
part is 22.3 to 36.8 nA on the batch. Attempt 3 moved it by 20 to 40 nA
for 0.5 µm of switch width and found no size that lowered it at every
point. The samples under the ceiling would also need more attenuation at
2 fref, up to 1.8 dB on the earlier filter and about 3.8 dB on the present
one. The extra-pole sections that would give it also set the phase margin,
and their resistors were halved to raise it. This route keeps a deliberate
current error across VD in the pump, and it was neither built nor run. The
estimate therefore finds no route to 10 dB with a pump no worse than the
present one.

This estimate treats each pump's residue as one current error on its own
line. The design review of the logic, model and corners (DR-27) showed that
it leaves out the part that decides the row. With pump 2's up and down
swapped, the devices that raise VD are pump 1's source and pump 2's sink,
so in differential mode the residue in VD is a source pulse less a sink
pulse of the same timing, and a DC current error of either kind cancels to
first order. What is left is pulse shape. In the present ``cp_dual`` the
source line switch is driven by the NAND alone and the sink line switch by
the NAND and an inverter with a weak pull-up, so their edges are a stage
apart, the two switches couple different charges onto the lines, and the
source stack still settles within the overlap at 0.775 V. None of the
three attempts touched these. The conclusion above is therefore withdrawn,
the row is not claimed out of reach, and the next attempt is a pump whose
source and sink switching are mirror images. Attempt 4 above is that
pump.
