cp_dual: averager shortened to fit the loop run
===============================================

The pump's common-mode feedback senses the lines through two rhigh halves
from ``vcp`` and ``vcn`` to an averaging node, each bypassed by 50 fF. The
first halves were 10 MΩ. The settling runs of the loop then ended with the
lines' common mode 19, 10 and 31 mV under VDD/2 at tt, slow and fast, where
the pump bench read 3.8, 0.8 and 7.0 mV. The pump bench holds its lines at
DC, so its averaging node has settled. In the loop the lines move, and each
half carries its own substrate capacitance, so a common step reaches the
amplifier at once only through the bypass capacitors, about a quarter of
it, and the rest with a time constant of about 2.5 µs. The loop runs last
under 0.6 µs, and the amplifier's offset of about 4 mV at tt showed in them
as 18.6 mV (mean of the lines from 200 to 360 ns, run
``build/run-dev/loop_tt``). More gain did not help, because the error is
the offset and not the trim over the gain. With the amplifier's tail
doubled the pump bench read 4.5 mV against 4.0 mV at tt (run
``build/run-pump4/cmfb_tt``), and that change was not kept.

The halves were then cut to 2 MΩ, so that the tail fitted the 600 ns
settling run. That value was chosen for the testbench's window and not for
the product. It put 87 nA across the lines at VD = ±0.35 V, which the loop
supplies as a static differential current and in-phase mode turns into a
fref line. The in-phase fref line at ±0.35 V rose from 29 to 46 nA to 149
to 153 nA (tt, nominal sample), and the mode gain measured that leak rather
than the pump (design review, DR-35).

The 2 MΩ halves are undone. The halves are 10 MΩ drawn again, 11 MΩ at tt,
and leave about 16 nA across the lines at VD = ±0.35 V. The leak is a DC
path across the lines that the loop must feed in every mode, so the halves
are kept long, and 10 MΩ holds it to a fifth of the 2 MΩ figure at an area
of two 3400 µm rhigh strips. Two other forms were considered and not
built. A sense on the gates of a pair has no DC path, but at 1.14 V the
lines span 0.395 to 0.745 V at VD = ±0.35 V, which by hand is too low for
an NMOS pair above its tail and too high for a PMOS pair below its own. Bypass capacitors that carried nine
tenths of a common step at once would need about 1.4 pF a half, which puts
0.7 pF across the lines, three times the 0.23 pF that the loop filter
counts as its C2.

The tail therefore stays, and the pump bench prints the feedback's
recovery time after a 50 mV common step on the held lines, until the
averaging node stays within 5 mV of its end level (``cm_recovery_ns``). The
loop bench prints, beside ``settle_cm_error_mv``, the time after closure at
which that figure is read (``settle_cm_read_ns``), so that a reading taken
before the recovery time is not mistaken for the loop's settled common
mode. The pump bench's figures on the 10 MΩ averager are in the pump's
datasheet section, and the spur figures in the spur mode gain note.
