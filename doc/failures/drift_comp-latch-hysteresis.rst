drift_comp decision followed its previous state
===============================================

The first latch fed the StrongARM outputs straight into a NAND set-reset
latch. The stored state changed the gate load on one output node, so each
decision leaned toward the previous one, and the trip points came out at
+0.345 V and -0.364 V at tt instead of +-0.350 V. Inverters now buffer both
outputs into a NOR latch with a dummy load on its second output, and the trip
points are within 0.2 mV of the thresholds at tt, slow and fast.
