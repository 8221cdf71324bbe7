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

Open
----

The circuit was not changed. A unity-gain stage on vbp, like the one on
vbn, would shorten the recovery and has not been tried. The ``vco``
testbench holds each VD level across eight codes, so its first codes after
a change of VD may also read part of the vbp disturbance. This was not
checked.
