ref_buf: pair receiver against a mid-rail divider
=================================================

A receiver was tried in place of the inverter buffer. A compensated divider
(rppd and cap_cmim) set ``refin`` to a half or a quarter of its swing around
0.75 V or 0.9 V, an NMOS pair compared it with a matching rppd divider, and
identical chains made ``ref`` and ``refb``. The chains were either inverters
on the two pair drains or two mirror-load converters with swapped inputs.

No version gave a small spacing that held. The reference gate is static, so
the common source of the pair follows the input gate up on a rising edge and
has to be pulled down by the tail current on a falling one. The pair then
answers the two edges differently, whatever the matching of the two halves.
The spacing errors below were measured with one buffer loaded by its mux and
route, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - Spacing error (ps)
   * - Mirror converters on the divider, half swing
     - tt
     - -14
   * - Resistor-loaded pair into inverter chains, half swing
     - tt
     - +79
   * - The same with a 9 kΩ load and a 6 um pair
     - tt
     - -2.1
   * - The same with 3.8 fF from ``refin`` to the tail
     - tt
     - +0.9
   * - The same with 3.8 fF from ``refin`` to the tail
     - ff, 1.14 V, 105 °C
     - -55
   * - The same with 3.8 fF from ``refin`` to the tail
     - ss, 1.14 V, -40 °C
     - +809
   * - Quarter swing, pair and mirror converters
     - tt
     - +10 to +23
   * - Quarter swing, degenerated pair and mirror converters
     - tt
     - -15

Only the tail capacitor version was run at the two crossings. The capacitor
cancels the charge at one corner only, and 7.9 fF in place of 3.8 fF moved
the tt figure by 95 ps. With the 9 kΩ load the input device ran in triode
and the off drain rose to 0.76 V only, so that version was dropped. Mirror
converters that fully steer carry no current in one state and need about 100
ps to recover. The quarter-swing versions drew 390 to 455 µA and took 290 to
540 ps.

The receiver was not taken and ``ref_buf`` is unchanged. A front end in
which both compared inputs move, so that the two edges are mirror images of
each other, is still needed. The case stays open.
