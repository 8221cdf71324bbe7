logic: lock window twice its register value
===========================================

The first lock detector built its window timer as ``{LOCKWIN, 3'b111}``,
which counts 16 clk periods for each unit of LOCKWIN where 8 are meant
(16 reference periods at 100 MHz). Lock came 640 ns after closure in the
controller's cosimulation with LOCKWIN = 1 instead of the expected 320 ns.
The timer now loads LOCKWIN × 8 - 1, and the cosimulation shows lock 320 ns
after closure.
