cml2cmos first inverter lost gain at slow and cold
==================================================

The first version coupled the pair's output through cap_cmim into an inverter
held at its trip point by an rppd feedback resistor. At ss, 1.14 V and -40 °C
the sum Vtn + |Vtp| is close to the supply, so that inverter had almost no gain
and the spine stayed near the supply rail. The input stage was changed to a
pair with a PMOS mirror load, which swings nearly rail to rail into a plain
inverter chain at every corner.
