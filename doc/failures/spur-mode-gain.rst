Reference spur: no mode gain in differential mode
=================================================

One run of the spur testbench at tt on the nominal sample gave a
differential spur of -75.0 dBc and an in-phase spur about as large, so the
mode gain was -0.2 dB against the 10 dB of the specification. The
differential fref line is -75.8 dBc even with ideal complementary ``div``
and ``divb`` sources, while the 3.5 ps of measured skew would give only
about -85 dBc. The common ripple therefore comes mostly from the pumps'
pulse shapes and the reference path, not from ``static_div``.

Over 8 mismatch samples at tt the ``ref`` to ``refb`` spacing of
``ref_buf`` has a sigma of 3.3 ps, because ``ref`` follows a rising input
edge and ``refb`` a falling one. A pair receiver was tried as a second
design and gave larger systematic errors, so the first design was kept.
The pump's common pulse shape was not yet separated from the reference
path in its own run. Both causes are open, and the spur bench does not fit
CI yet, because one run takes about 1.7 CPU hours.
