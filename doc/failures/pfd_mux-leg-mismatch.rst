pfd_mux: single select device limited the leg matching
======================================================

The first legs had the select device below the edge device drawn as one
0.13 um instance, and the output pull-ups at 0.15 um. In a twelve-leg
mismatch run the rising delay had a sigma of 0.40 ps. Both input devices and
the output pull-ups are now four 0.2 um units, which gave 0.32 ps at the cost
of 10 ps more delay.
