lc_vco: slow settling of the varactor bias nodes
================================================

The tank-side varactor terminals are biased from vbn and vbp through rppd
resistors. With 39 kOhm and 1.5 pF coupling capacitors, the average voltage
of those nodes moved by about 90 mV when the oscillation started, because
the varactor charge is not linear in voltage, and it recovered with a time
constant near 70 ns. The frequency drifted by several MHz over that time and
a step of the control lines reached its final value only after it.

The resistors were cut to 5 kOhm, which costs about 8% of the coil's own
loss. The drift then moved to vbn itself. Its replica node has about
25 kOhm because of the offset resistor under the replica, and it carried the
4 pF of the coupling nodes, so a 100 ns drift of several MHz remained after
start-up. A unity-gain stage with an 80 uA tail now drives vbn, and the
residual drift 40 ns after start-up is below 0.05 MHz/ns at tt.
