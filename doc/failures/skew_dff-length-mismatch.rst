skew_dff: length mismatch set the clock-to-q spread
===================================================

The first sizing gave a clock-to-q sigma of 0.51 ps for one instance (0.73 ps
between two) at tt, and widening the rising path to 16 um did not move it.
The kit's mismatch model draws one length error of 2 nm sigma for each
instance, whatever its width or finger count, so a single wide output PMOS
at 0.13 um carried most of the spread. The rising path (clocked pull-down,
its series device and the output pull-up) now uses 0.2 um devices, each
drawn as several unit instances. The sigma fell to 0.19 ps for one instance
(32 instances over two seeds) with a sharp clock edge, and the clock drivers
were sized for that edge.
