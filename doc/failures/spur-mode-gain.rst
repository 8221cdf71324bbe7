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
