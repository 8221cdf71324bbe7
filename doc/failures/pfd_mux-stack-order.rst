pfd_mux: stack order of the output NAND added skew
==================================================

The output NAND of each mux leg had the a input on top of the series pair and
b below it. In differential mode PFD2 takes the b path, whose rising edge also
charged the node between the two devices, and both PFD2 edges arrived 3.7 ps
late. Each series pair is now split into two halves of opposite order, which
removed the offset.
