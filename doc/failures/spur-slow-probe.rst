Reference spur: the current probe held no sink pulse at slow
=============================================================

The spur testbench reads the pump current from a probe deck in which the
reference arrives 200 ps late, so that dn leads up and each sink pulse has
a flat part. At slow the divider path is about 130 ps slower against the
reference path than at tt. On the nominal sample at slow, before the pump
current was lowered, up followed dn by only 58 ps (pump 1) and 68 ps
(pump 2), which left less than the 20 ps of flat pulse that the testbench
accepts after its 80 ps turn-on allowance. Every slow sample therefore
stopped at the probe and ``ref_spur`` was not measured there (run
``build/run-spurc/slow0``).

The testbench now measures the gap from dn to up in the probe. When it is
below 140 ps, the probe is run again with the reference later by the
shortfall to 380 ps, at most twice more. The aim is longer than the tt gap
of about 184 ps because at slow the sink on the low line settles over about
300 ps. On the earlier pump a 180 ps aim read 31.8 µA from that sink
against 59.1 µA at 580 ps, and the low Icp placed the first lock delay 50
to 65 ps early, so that run needed a third pump deck (run
``build/run-spurc/slow2``, 364 s of CPU). On the present pump the 380 ps
aim measured the nominal sample and samples 1 to 7 at slow (runs
``build/run-spurc/slow3`` and ``build/run-spurc/slow_mc8``).
The tt and fast runs keep the first probe, and at tt the figures are
unchanged to every printed digit (run ``build/run-spurc/tt_orig`` against
``build/run-spurc/tt3``).

Slow sample 8 needed a fourth pump deck
---------------------------------------

Slow sample 8 passes the probe (a gap of 373 ps at 510 ps of delay) but
stops after its third pump deck with 1.06 fC of q_d at ``diff_p035``,
over the 1 fC that the CI settings accept (run
``build/run-spurc/slow_mc8``). The charge does not follow the delay as the
pump current predicts. At the 55 to 61 µA of the other slow samples a
reference 9 ps later should move q_d by about 0.5 fC, but ``diff_m035``
moved by 0.09 fC from 102.4 to 110.9 ps and by 1.94 fC from 110.9 to
119.9 ps. The secant therefore steps back and forth by about 1 fC a deck,
twice the integration error of about 0.5 fC that the CI settings showed
between decks at tt. The q_d of each condition and deck are listed below
in fC, with the reference delay in ps.

.. list-table::
   :header-rows: 1

   * - Deck
     - ``diff_m035``
     - ``diff_0``
     - ``diff_p035``
     - ``inph_p035``
     - ``inph_0``
     - ``inph_m035``
   * - 1
     - 0.99 at 102.4
     - 1.48 at 102.4
     - 1.24 at 102.4
     - 1.16 at 102.4
     - 0.77 at 102.4
     - 0.51 at 102.4
   * - 2
     - -1.04 at 119.9
     - -0.43 at 128.5
     - 0.33 at 124.3
     - 0.05 at 123.0
     - 0.13 at 116.0
     - -0.17 at 111.3
   * - 3
     - 0.90 at 110.9
     - -0.27 at 122.6
     - -1.06 at 132.2
     - -0.03 at 123.9
     - -0.06 at 118.9
     - 0.04 at 109.0

The guard is not eased, because it bounds the first-order correction of
the spur. The testbench instead allows a fourth pump deck while charge is
left. Run outside ``signoff sim`` on the same sample with that change (run
``build/run-spurc/s8_four``), the fourth deck left 0.75 fC at ``diff_0``
and at most 0.28 fC elsewhere, and the sample gave -83.1 dBc differential,
a gain of -0.6 dB and 502 s of CPU. Runs that finish within three decks,
which includes every tt and fast run made here, are unchanged. The slow
batch has not been rerun through ``signoff sim`` with the fourth deck.
