cp_dual: common mode of the loop held off by the averager
=========================================================

The settling runs of the loop ended with the lines' common mode 19, 10 and
31 mV under VDD/2 at tt, slow and fast, where the pump bench read 3.8, 0.8
and 7.0 mV. The pump bench holds its lines at DC, so the averaging node has
settled. In the loop the lines move, and each 10 MΩ rhigh half of the
averager carries its own distributed capacitance, so a common-mode step
reached the amplifier at once only through the 50 fF bypass capacitors,
about a fifth of it, and the rest with a time constant of about 2.4 µs. The
loop runs last under 0.5 µs. The amplifier's offset of about 4 mV at tt
therefore showed in them as about five times as much, 18.6 mV at tt (mean
of the lines from 200 to 360 ns, run ``build/run-dev/loop_tt``).

More gain does not help, because the error is the offset and not the trim
over the gain. With the amplifier's tail doubled the pump bench read 4.5 mV
against 4.0 mV at tt (run ``build/run-pump4/cmfb_tt``), and that change was
not kept. The fix is 2 MΩ halves, which carry a fifth of the capacitance.
The settling run at fast then ends 11.8 mV under the preset level (run
``build/run-pump4/loop_fast``), against 31 mV. The averager now places
about 87 nA across the lines at VD = 0.35 V, against 17 nA, which the loop
supplies as a static differential current. The pump bench's rows moved by
0.2 mV and 0.1 % at most (runs ``build/run-pump4/cp_tt``, ``cp_slow`` and
``cp_fast``).
