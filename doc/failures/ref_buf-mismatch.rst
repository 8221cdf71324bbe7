ref_buf: mismatch of the balanced buffer dominates the path skew
================================================================

Over eight mismatch samples at tt the spacing of the refb edge after the ref
edge, less half a period, spread from -3.9 ps to +5.3 ps (sigma 3.2 ps), and
it set most of the 3.6 ps sigma of the skew between the two PFD paths. The
ref edge follows a rising input and the refb edge a falling one, so the rise
and fall delays of every stage enter with opposite signs, and each of the
about ten devices on the two paths adds its own length and threshold error.
Splitting every device into four 0.2 um units gave only 1.6 ps to 1.1 ps in
an eight-instance run and raised the delay from 158 ps to 248 ps, so it was
not taken. The case stays open. A receiver whose two outputs both switch on
the same kind of edge, such as a differential pair against VDD/2 with
identical converters, removes the sign change and is the planned fix.

The planned receiver was tried and did not hold the spacing over the corners
(see "ref_buf: pair receiver against a mid-rail divider"). Eight further
samples of the present buffer at tt, run as four buffers to a netlist with
their mux and route loads, spread from +0.9 ps to +4.8 ps with a sigma of
1.3 ps around a mean of +2.5 ps. That spread is smaller than in the
testbench samples, and the mean is offset from the 0.68 ps with no mismatch.
The cause of the difference was not found.
