Spur bench run time at the tight tolerances
============================================

With reltol 1e-5 and chgtol 1e-18 the pump deck (about 550 PSP devices,
including the 800 MHz divider) takes about 3500 time steps a reference period
at about 29 ms a step, which is close to 100 s of CPU a period. The bench was
cut to one measured period a condition and two settling periods after each
change, and the known-answer case to one settling period, which brings the
case to about 10 CPU minutes. A first pass at reltol 1e-4 halved the bench
run to 56 minutes, but misplaced the lock point by about 5 ps and left
0.59 fC a period, so it was dropped again. A full run with both passes tight
is about 1.7 CPU hours, far above the 2 to 3 minutes a run that 24 runs in
CI allow. This is open.

Loose first pass misplaces the lock point
-----------------------------------------

The charge found at reltol 1e-4 differs from that at reltol 1e-5 by about
0.4 fC a period, which is 5 ps of phase at 80 µA. The search therefore runs
at the same tolerances as the measurement.

Run time at the CI settings
---------------------------

At the CI settings a run took 288 s of CPU on tt sample 1 (run
``build/run-spur2/before_tt``), against 4 CPU minutes a run.
Two pump decks of 13 periods took 99 and 100 s, the oscillator deck 52 s,
the current probe 25 s and the four ``.ac`` decks 7 s. In a pump deck
ngspice spends about 90% of its time loading the PSP devices, at about
5 Newton iterations for each of about 200 time points a period, so the
CPU follows the number of periods. The attempts are listed below. Unless
said otherwise each was made on tt sample 1 by rerunning only the measured
deck at the delays of the earlier run, two runs at a time on a shared
machine, with the runs in ``build/run-spur2/off``.

1. Tolerances of the pump deck. vntol 1e-5 (``e1``) took 87 s against
   100 s. vntol 1e-4 (``e6``) and a largest step of 200 ps (``e4``) gave no
   saving. Gear integration (``e10``) took 118 s and moved
   ``diff_spur_dbc`` by -6.8 dB. trtol 20 (``e11``) had 24% fewer time
   points but left more than 1 fC, so two more pump decks ran. None was
   kept, because the saving of vntol 1e-5 lay within the spread of CPU
   between runs on the shared machine. A largest step of 99 ps (``e3``) cost the same and moved
   ``diff_spur_dbc`` by +0.49 dB, ``inph_spur_dbc`` by +0.34 dB and the
   2 fref line of ``diff_0`` by 4.8 dB, which shows the numerical spread of
   the CI settings.
2. A second deck without settling periods, each change at the period
   boundary (``n1``, and ``n1s`` on slow sample 1). The first period after
   a VD step in in-phase mode held 1.0 to 1.4 fC more q_d than the settled
   period at the same delay, so the measured deck left more than 1 fC and a
   further pass ran. Dropped.
3. The same with each change made after the last pulse of the period
   before, 2.2 ns into the period in in-phase mode and 4.6 ns in
   differential mode (``n2``, ``n2s``). The in-phase steps then came within
   0.35 fC, but the differential steps were off by 0.6 to 1.0 fC. The error
   follows the first pulse after a step rather than the time since it, as
   charge shared with the nodes behind the output switches would. Dropped.
4. A measured deck without a settling period after the change of mode
   alone (``x1``). q_d was unchanged, but the fref line of ``inph_p035``
   moved by 3.7 dB and its 2 fref line by 6.3 dB. Dropped. The start-up
   period as the settling period of the first condition (``x2``) moved
   ``diff_spur_dbc`` by +0.26 dB and ``inph_spur_dbc`` by -0.28 dB. Kept.
5. Kept: the oscillator deck at reltol 1e-3 (19 s against 52 s), one
   ``.ac`` deck for the four transfers (3.7 s against 6.7 s), and a second
   pump deck of 7 periods that runs only the conditions at VD = ±0.35 V and
   settles no change of mode. The VD = 0 conditions take the mean of their
   neighbours.

6. On the slow samples the short second deck left more charge than the
   full one. After the 0.7 V step ``diff_p035`` read 0.6 to 0.9 fC more than
   with the earlier schedule, and after the change of mode alone
   ``inph_p035`` read up to 1.6 fC less, so 4 of the 8 slow samples needed
   a further pass (run ``build/run-spur2/after_slow``). An added pass now
   runs only the conditions still over 1 fC, which cost 15 to 48 s in
   place of 66 to 99 s on those samples (runs ``off/p3`` and ``off/p3s*``).
   That change also showed that a pump deck whose last window ended on
   its last time point failed the check that the window lies inside the
   data, so every pump deck now runs 50 ps past its last boundary.
7. A second deck that settles every change and takes the outer conditions
   in the order ``diff_m035``, ``inph_m035``, ``inph_p035``, ``diff_p035``,
   so that it has one 0.7 V step (8 periods, runs ``off/v3s2`` and
   ``off/v3s3``). Its charges came closer to the full deck, but slow
   samples 2 and 3 still needed a further pass. Dropped, because it costs a
   period on every run.

With these the run took 201 s on tt sample 1 and 206 to 226 s on tt
sample 2 and fast samples 1 and 2, on a machine with a load of about 5
(runs ``build/run-spur2/after_tt`` and ``after_fast``). The nominal
sample at tt took 293.6 s with the earlier schedule and 219.5 s with the
short one, run at the same time (``pair_before``, ``pair_after``). The
slow samples took 172 to 212 s without a further pass and 223 to 275 s
with one, under a load of 5 to 6. The 4 CPU minutes a run are therefore
kept at tt and fast on the runs made here, with 14 to 39 s to spare under
load, and not on slow samples 7 and 8.
