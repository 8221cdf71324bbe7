cml_div2 held at its balance point
==================================

The first sizing (rppd loads of 1.4 µm, hold pairs of 4 µm, tails of 8 µm)
left both latches at their common balance point in a noise-free transient at
6.4 GHz, with the outputs moving only in common mode. The hold pairs' loop
gain was below one, so a start-up imbalance of 0.15 V decayed. The loads were
lengthened to 2 µm, the hold pairs widened to 6 µm and the tails to 12 µm,
after which the stage divides. The divider testbench still starts the latches
unbalanced with ``.ic``, because a symmetric circuit without noise can sit at
the balance point however large its gain.
