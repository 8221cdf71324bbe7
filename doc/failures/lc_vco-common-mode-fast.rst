lc_vco: common-mode ratio above 0.1 at the fast corner
======================================================

Attempt 1, first design
-----------------------

The ``vcocm`` testbench gave a common-mode ratio of 0.089 at tt and slow
and 0.120 at fast, against the specification's 0.1. Both common steps,
+50 mV and -50 mV, moved the frequency down, because each back-to-back
varactor pair worked on the rising, curved side of its C-V curve, where a
common step changes the two pairs' slopes in the same direction. Pair A,
driven from VCP on its body node, was also about 8% steeper than pair B at
fast, because the two pairs faced the tank with opposite terminals.

The same bench also drifted by -0.45 to -1.5 MHz between its first and
last base points, while the common shifts it corrected were -0.17 and
-1.6 MHz at tt. Part of that drift was the bench itself. A ``when``
measure keeps seven digits, which quantised each reading to about
0.03 MHz, and the segments did not wait out the slowest bias node.

Attempt 2, capacitance set by VD alone
--------------------------------------

Both pairs were replaced by one pair whose gates are biased from VCN
through 1 kOhm and whose bodies, sources and drains sit in one isolated
p-well on VCP. Each varactor then sees a gate-to-body voltage of exactly
-VD, so a common step cannot change its capacitance at any order. The
well is the virtual ground of the pair, and its isolation junctions, drawn
as the PDK's ``isolbox``, carry no tank swing.

The testbench was rebuilt at the same time. It finds the code that the band
search would keep, times each segment with a trig and targ measure, and
waits seven gate-node time constants after every common step.

The common-mode ratio fell to 0.0088 at tt, 0.0039 at slow and 0.0109 at
fast (runs ``build/run-osc/final/cm_tt``, ``cm_slow`` and ``cm_fast``), and
doubling every settling time moved it by 0.0004 at tt (``make
cm-settle``, runs ``build/osc/settle1`` and ``settle2``). The remaining
shifts, 0.01 to 0.18 MHz, are of opposite sign for the two steps and are
thought to come through the even harmonics of the varactor current in the
well node, but this was not isolated. The pair sits at 0 V of
gate-to-body bias, however, on the foot of its C-V curve, and an offset
cannot be added without a level shifter on a control line, which does not
fit inside the rails at ss, 1.14 V and -40 C. Kvco spans 133 to 476 MHz/V
at tt and 61 to 555 MHz/V at slow (runs ``build/run-osc/final/vco_tt`` and
``vco_slow``). At ss, 1.14 V and -40 C it falls to zero above VD = +0.2 V
and the least band overlap is 26.8% (run ``build/osc/x_ss_cold_vco``), so
the oscillator loses its gain in half of the drift window at that
crossing.

Attempt 3, pair on VD with mirrored pairs on the bias
-----------------------------------------------------

The pair on VD was cut to 30 um a device and the two mirrored pairs of the
first design were restored at half size (20 um a device, 0.75 pF
coupling), with their wells drawn as ``isolbox`` as well. The mirrored
pairs sit at the replica bias and keep their gain across the window. At ss,
1.14 V and -40 C the least overlap rose to 122% and Kvco spanned 181 to
834 MHz/V (run ``build/run-osc/a3_sscold``). At fast, however, the base
frequency drifted by -0.93 MHz between the two base points, most likely
because the mirrored pairs load vbp and vbn again and vbp has no buffer,
though this was not isolated. Both common steps gave shifts of the same
sign, about -0.5 and -1.2 MHz when interpolated by hand from the segment
readings (run ``build/run-osc/a3_cmfast``, whose differential step did not
fit its window). The capacitance no longer depends on VD alone,
and the drift brings back the measurement problem of attempt 1.

Attempt 3 was not kept.

The first design is the present one
-----------------------------------

The model bench was run at tt on attempt 2 and on the first design (runs
``build/run-params/snap/build/run-params/tt`` and ``build/run-coord/old_tt``).
With attempt 2 the least closed-loop bandwidth fell to 1.13 MHz, the least
phase margin to 52.3°, and the drift ramps failed at fast, because Kvco
collapses near VD = +0.35 V and the 1.5 pF coupling capacitors add about
0.52 pF to the filter's last capacitor. With the first design the same
bench gave 3.77 to 5.43 MHz, 60.8° and held drift at tt. The first design
misses fewer rows, so it stays in place and the common-mode ratio at fast
stays open with attempt 2's 0.0109 as its best figure. Attempt 2's
arrangement is the base for the next try, which must keep its gain across
the window,
for example with the control lines below VDD/2 so that a follower can give
the pair its offset.

Figures of the present design with the four-run testbench
---------------------------------------------------------

The common-mode figures above were read 16 ns after a step of the control
lines, before vbp had recovered (design failure note
``lc_vco-vbp-recovery``). With every operating point in a run of its own,
the present design gives 0.0470 at tt, 0.0452 at slow and 0.0638 at fast
(runs ``build/run-oscc/settle4/settle1`` and ``build/run-oscc/corners``,
schematic). The +50 mV shift is -0.90 to -1.10 MHz at the three corners and
sets the ratio.
