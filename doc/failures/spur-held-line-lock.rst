Reference spur: held lines left the common charge in the spur
==============================================================

The first spur testbench held both lines with ideal sources and searched
only the reference delay, so it zeroed the differential net charge of each
period but not the common one. In the loop the common-mode feedback trims
both sinks until each line takes no net charge in a period. On held lines
the feedback sees a fixed line average and cannot do so, and the testbench
read about -0.4 fC a period on each line at tt.

In differential mode the two pumps fire half a period apart, so that charge
appears on VD at fref with an amplitude of 2 q fref, about 170 nA for
0.43 fC. This was the -75.8 dBc line that the known-answer case found with
ideal divider sources, and it set the -75.0 dBc of the first provisional
run. The in-phase figures of that run were set in the same way by the
0.59 fC of differential charge that the loose first pass left.

The testbench now removes both residual charges to first order after the
measured pass. The differential part is placed as a longer pulse at the
start of each pump's reference-driven switch, which is what a later
reference gives, and the common part as a scaled sink pulse at the centre
of each sink window, which is what the common-mode feedback gives. The held
line spectrum is still printed (``raw_*``) for comparison. On the nominal
sample at tt, with -0.39 fC of common charge left on the held lines, the
differential fref line at VD = 0 is 22.7 nA (-93.6 dBc) after the
correction against 138 nA (-77.9 dBc) before it (run
``build/run-spur/cmp_fast2``).
