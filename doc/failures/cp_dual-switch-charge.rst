cp_dual switch timing set the common mode
=========================================

With a NAND and one inverter driving both steering pairs, the sink pair broke
its dump path before it made its line path. For one inverter delay the sink
cascode node had no path, fell by 0.2 V, and then drew that charge from the
line. With the 150 ps overlap pulses of lock this net charge settled the common
mode 33 mV low at tt. The sink pair now takes its line gate from the second
stage and its dump gate from a third, so each line switch closes before its
twin opens. A transmission gate matched to an inverter on the source side was
tried first and made the source on-time 40 % short at ss, because the PMOS
switch conducts only while its gate is below about 0.25 V. The chosen drivers
are sized so that a 150 ps pulse passes at ss, 1.14 V, and the weak pull-up
of the sink stage balances the source and sink charge of one pulse to within
about 1.5 fC at tt, slow and fast.
