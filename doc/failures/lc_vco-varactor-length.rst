lc_vco: varactor loss against channel length
============================================

A varactor with 1 um channel length was tried because its C-V transition
lies lower than at 0.5 um. At the slow and cold crossing, with the varactor
bias at 0.4 V, the small-signal tank loss rose from 6.3 mS at 0.5 um to
7.7 mS at 1 um, which the core cannot overcome at any practical width.

A length of 0.25 um lowers the loss to 4.5 mS, but its capacitance ratio is
only 2.6 against about 4 at 0.5 um, and the extra fixed capacitance would
have pushed the tank below 6.4 GHz with the core that start-up needs. The
varactor stays at 0.5 um.
