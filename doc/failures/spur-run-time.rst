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
