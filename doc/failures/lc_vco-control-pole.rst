lc_vco: low pole on the control input
=====================================

Each varactor was first placed across the whole tank, with both of its
terminals coupled through cap_cmim and biased through 39 kOhm rppd. The wider
swing gave a flat Kvco (within 6% over the drift window), but the control
lines then drove nodes that carry the full tank swing. They needed the same
large resistors, and with the 1.5 pF coupling capacitors the control input
had a pole near 2.5 MHz, inside the 4 MHz loop bandwidth.

The varactors are now back-to-back pairs. The control line drives the shared
node of each pair, which is a virtual ground for the tank swing, through
2 kOhm, and that pole moves above 200 MHz. The price is a narrower
large-signal C-V curve and a Kvco that varies more over the window.
