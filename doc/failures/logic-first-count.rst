logic: band code 0 counted before the varactor biases settle
============================================================

The sequencer's first wait after enable used SETTLE, 10.24 µs at its reset
value, and the search then waited SETTLE again before counting code 0. The
count of code 0 therefore began 20.5 µs after the release of ``rst_n``. The
varactor bias filter in ``lc_vco`` (40 kΩ into 10 pF to ground and 40 pF
between the two nodes) settles much more slowly. In the ``bias_settle``
bench at ss, 1.14 V and -40 °C, on the schematic, ``vbp_quiet`` -
``vbn_quiet`` was still 48 mV from its final level when that count began
and stayed within 1 mV only from 42.3 µs after the bias enable. Its mean
error over the count was 22.2 mV. By the conversion of the oscillator
section at tt (9.3 mV is about 4 MHz) that is about three counts high, an
estimate that was not simulated with the controller on transistors. Every
later code is counted after the filter has settled.

Raising SETTLE to 0x2C would start code 0 as late, but it lengthens all ten
waits of a calibration, by 179 µs in all. The first wait now has its own register,
STARTUP, with a reset value of 0x48 (46.08 µs). Code 0 is counted from
56.3 µs after the release, 14.0 µs after the settling time, when the error
is 0.08 mV. Calibration ends about 36 µs later than before. The logic bench
check ``first_count_settled`` fails if the count of code 0 starts before
the settling time recorded in ``tests/cases/bias_settle_slow_cold.txt``.
