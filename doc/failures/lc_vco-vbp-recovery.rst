.. ----------------------------------------------------------------------------
.. lc_vco-vbp-recovery.rst      Slow vbp recovery after a common step
.. ----------------------------------------------------------------------------

lc_vco: common step read before vbp recovers
============================================

What was seen
-------------

The ``vcocm`` testbench stepped the common level of VCP and VCN inside one
transient and timed each segment 16 ns after its step. Its base frequency
fell by 0.92 MHz between the first and the last base point at tt, while the
common shifts it corrected were -0.18 and -0.37 MHz, and it gave a ratio of
0.0203 (run ``build/run-oscc/base_tt``, schematic).

Three decks were then run by hand at tt, code 4, on the schematic (runs
``build/run-oscc/probe``, decks ``drift.sp``, ``cstep.sp`` and ``cdc.sp``).
Each timed 16 cycles every 3 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Deck
     - Result
   * - Controls held at VDD/2
     - The frequency fell from 6.4131 GHz at 4 ns to 6.4020 GHz at 90 ns
       with a time constant near 16 ns, as vbn rose from 0.867 to 0.880 V.
       It then rose by 0.1 MHz up to 193 ns while vbp crept up by 0.5 mV.
   * - +50 mV common step at 60 ns
     - Against the held run, the shift was -2.5 MHz just after the step,
       crossed zero 17 ns after it, peaked at +0.21 MHz near 35 ns, crossed
       zero again near 68 ns and reached -0.14 MHz at 85 ns, still falling.
       vbp rose by 3.9 mV on the step and recovered with a time constant
       near 100 ns.
   * - +50 mV common from the start
     - Against the held run, the shift reached -0.88 MHz 37 ns after
       start-up and stayed between -0.85 and -0.87 MHz up to 94 ns.

Cause
-----

A common step of VCN moves the gate node of varactor pair B, and the
varactor capacitance carries part of it to the nodes ``sb1`` and ``sb2``,
which hang on vbp through 5 kOhm. vbp comes from the replica without a
buffer, so it returns to its own level only over about 100 ns. vbn has the
unity-gain stage and recovers within a few ns. The frequency 16 ns after a
common step therefore held the vbp disturbance as well as the static shift,
and the bench read less than a quarter of the +50 mV shift.

Attempts at a settled figure
----------------------------

1. A base point between every step, with each shift taken against its own
   neighbouring base points, was considered first and not run. With the
   step response above, each shift would still hold the vbp disturbance of
   its own step and of the return step, and would move by several tenths
   of a MHz when the settling times are doubled.
2. Each common level became a run of its own, started from its own
   operating point and read 34 ns after start-up, and the differential step
   stayed inside the base run, 6 ns before its window. The ratio at tt was
   0.0526 and 0.0476 with every settling time doubled, a change of 0.0050
   (runs ``build/run-oscc/settle/settle1`` and ``settle2``). The common
   shifts moved by 0.04 and 0.05 MHz, but the differential shift moved from
   17.137 to 18.065 MHz. It held the start-up drift between the base window
   and its own, 0.70 MHz, and the vbp disturbance of its own step. A run
   started at +50 mV on VD gave 19.20 MHz against the held run at the same
   time (deck ``dmdc.sp`` in ``build/run-oscc/probe``).
3. The differential point became a fourth run of the same kind. The ratio
   at tt was 0.0470, and 0.0446 with every settling time doubled, a change
   of 0.0024 (runs ``build/run-oscc/settle4/settle1`` and ``settle2``). The
   differential shift was 19.202 and 19.284 MHz. At slow and fast the
   ratio was 0.0452 and 0.0638 (run ``build/run-oscc/corners``).

Fix in the testbench
--------------------

Every operating point (base, +50 mV and -50 mV common, +50 mV on VD) is a
run of its own that starts from its own bias, and every shift is taken
between two runs at the same time after start-up. The start-up drift is
then nearly the same in every run and cancels. Four runs of 37 ns replace
one of 118.5 ns, and a run at tt takes 284 s of CPU time against 218 s
before.

Start of the runs
-----------------

Four runs of 37 ns made ``vcocm`` one of the longest testbenches, and the
oscillator fit of the model bench waited 34 ns before its first code in
each of its runs. A run with the controls held at VDD/2 was read to 120 ns
at tt, code 4 (deck ``long.sp`` in ``build/run-osc2/probe``, schematic).
The bias block's own nodes (pg, xn, tq, the filter capacitors on vbn and
vbp) started at their final levels. What moved were the coupling nodes of
the varactors. Under the full swing the varactors shift the mean level of
ga1, ga2, sb1 and sb2 by up to 12 mV from the operating point, and those
nodes reach vbn and vbp only through 5 kOhm. At 4 ns ga1 sat at 0.823 V
against 0.880 V and pulled vbn down to 0.866 V. vbn came back with a time
constant near 16 ns, and vbp, 1.4 mV low at first, was still 0.4 mV low at
116 ns. The frequency read 6403.10 MHz at 34 ns and 6401.59 MHz from 90 to
115 ns.

The same decks read with +50 mV and -50 mV common and +50 mV on VD gave
shifts of -0.873, -0.083 and 19.317 MHz at 115 ns against -0.916, -0.192
and 19.217 MHz at 34 ns (decks ``Lcmp``, ``Lcmn`` and ``Ldm``). The ratio
at 115 ns was 0.0452.

Attempts at a short start, each read against the held run above:

1. The kick was centred on the tank's own operating level (0.582 V) rather
   than on VDD/2 (deck ``C``). The frequency was 6406.30 MHz at 34 ns, and
   vbp rose by 10 mV at the start, so the kick's common level had been
   partly cancelling the varactors' own shift.
2. ga1, ga2, sb1 and sb2 were also moved with the tank by the kick (deck
   ``B``). The frequency was 6406.09 MHz at 34 ns.
3. Trial starts of 2 ns moved the start level of each coupling node by its
   mean error. With windows that did not hold whole cycles the means were
   up to 20 mV wrong (decks ``E`` and ``F``). With eight whole cycles and
   vbn and vbp held at their operating points (deck ``G``) the frequency
   still fell from 6404.79 MHz at 6 ns to 6402.84 MHz at 38 ns, because sa
   and gb settled through 2 kOhm after the window and moved vbn by 2 mV and
   vbp by 3 mV.
4. sa and gb were added to the trial starts (decks ``I``, ``J`` and ``M``).
   The frequency stayed within 0.1 MHz from 6 to 38 ns. In ``vcocm`` with
   three trials and the steps on sa and gb doubled the ratio was 0.0412
   (run ``build/run-osc2/new1_tt``), and with a step of 3.5 on gb it was
   0.0723 (run ``new2_tt``), because gb overshot at ±50 mV common. The sb
   nodes were left 1 to 3 mV off in different directions in different runs.
5. Two short trials as in attempt 4 were followed by one of 5.5 ns, read
   after sa and gb have settled, which moves sb1, sb2 and vbp together by
   the error left on vbp and ga1 and ga2 by their own. With the window
   6 ns after the start the ratio was 0.0480 and 0.0470 with every
   settling time doubled (runs ``new3_tt`` and ``new3_tt_x2``). Adding vbp
   to the short trials (decks ``K`` and ``N``) did not help, because the sb
   nodes and vbp pull on each other within the trial.

Attempt 5 is the start of the testbenches, in the deck ``vco_settle.sp``,
with the window 5 ns after the start. At tt the ratio was 0.0472, and
0.0464 with every settling time doubled (runs ``final_tt`` and
``final_tt_x2``). The shifts were -0.912, +0.190 and 19.330 MHz. Against
the readings at 115 ns above, the +50 mV common and differential shifts
agree within 0.04 MHz, but the -50 mV common shift is 0.27 MHz apart. vbp
still starts about 0.7 mV below its operating point and creeps back over
about 100 ns, and the kicked start at 115 ns has not settled either, so
which of the two is nearer the final -50 mV shift is open.

At fast (code 2, -40 °C, 1.26 V) the settled start gave -1.154, +0.276 and
16.736 MHz, a ratio of 0.0689, and 0.0686 with every settling time doubled
(runs ``final_fast`` and ``final_fast_x2``). The kicked start read at 34 ns
had given 0.0503. Kicked-start runs read to 105 ns at fast (decks
``Fbase``, ``Fcmp`` and ``Fcmn`` in ``build/run-osc2/probef``) moved from
-0.808 and -0.263 MHz at 34 ns to -1.008 and +0.107 MHz at 105 ns, toward
the settled-start figures, and their base frequency was still falling by
0.03 MHz a nanosecond. The ratio read 34 ns after a kicked start was
therefore low at fast. At slow the settled start gave 0.0390 against
0.0510, and no long run was made there.

The oscillator fit of the model bench was run alone at tt for -40, 27 and
105 °C with the kicked start and code 0 at 34 ns, and with the settled
start and code 0 at 6 ns (runs ``build/run-osc2/fit_base`` and
``fit_final``). Every Kvco stayed within 0.68% of the earlier fit. The
frequency entries moved by up to 2.20 MHz, and 30 of the 120 moved by more
than 1 MHz, mostly at the first codes, which the kicked start read
earliest. At code 0, VD = -0.175 V and -40 °C a kicked-start run fell by
2.1 MHz from 34 ns to 100 ns (deck ``R1`` in ``build/run-osc2/probe``),
against 2.2 MHz between the two fits at that point. The other entries were
not checked against long runs.

Fix in the circuit
------------------

The biases now reach the coupling resistors through a filter inside the
oscillator (oscillator section 1). Each of vbp and vbn passes a 40 kOhm
rppd to its filter node, which has 10 pF to ground, and 40 pF of cap_cmim
floats between the two nodes. A step of VD moves the two coupling networks
in opposite directions, so most of its charge lands on the floating
capacitor.

Two hand-run decks at tt, code 4, stepped VD from -0.35 to 0 V at 60 ns
after a kicked start (``step_base.sp`` on the circuit before the filter and
``step_final.sp`` on the present one, in ``build/probe-bias``, schematic).
Before the filter, vbp fell by 11.7 mV and vbn rose by 6.5 mV on the step,
and vbp was still 2.0 mV low 100 ns later. With the filter the bias
block's own vbp and vbn moved by less than 0.1 mV, vbn_quiet rose by
1.45 mV and vbp_quiet by 0.1 mV, so vbp - vbn at the varactors moved by
0.39% of the step. The frequency then came back with the coupling nodes
alone, through their 5 kOhm with a time constant near 8 ns. It was 3.4 MHz
below its final value 13 ns after the step, 0.19 MHz below at 38 ns and
within 0.01 MHz from 60 ns on.

A unity-gain stage on vbp, like the one on vbn, would have held vbp but
not its noise, which was most of the jitter estimate at tt (noise
section 5), so the filter was chosen. Its cost is 0.040 mm² of cap_cmim
and a settling of 34 µs from the bias block's enable to within 1 mV
(oscillator section 7).

VD steps in the vco testbench
-----------------------------

The ``vco`` testbench read the first code after each change of VD 12 ns
later, which its comment counted as five time constants of the control
nodes sa and gb. The coupling nodes ga1, ga2, sb1 and sb2 are moved by the
same step and settle through 5 kOhm, so 12 ns left about 3 MHz on that code
even with the filter in place. The testbench now starts from the settled
start of ``vco_settle.sp``, waits 40 ns after each change of VD and 3 ns
after each code step, and has a mode with each VD level a run of its own
(``VCO_SPLIT=1``). The two modes are compared by ``make vco-split``
(oscillator section 4). At tt every Kvco of the stepped run lies 0.23 to
0.48% below that of the separate runs, and band_low and band_high agree
within 0.02%. At slow the largest difference is 0.59%. The common offset
is the charge that each step leaves on the filter, about 0.35% of the step
in vbp - vbn, which decays over microseconds.
