pfd: no operating point with the reset loop free
================================================

The first clk bench stopped at the operating point. With both flip-flops in
the PFD free, the loop through the coincidence gate and the reset has no
stable DC state while the output-stage nodes are dynamic. The bench now holds
the shared rst input high for the first 0.5 ns, as the sequencer does until
loop closure, and the operating point converges.
