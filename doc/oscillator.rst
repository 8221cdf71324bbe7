.. ----------------------------------------------------------------------------
.. oscillator.rst      Coil, LC oscillator and bias block
.. ----------------------------------------------------------------------------

==========================================
Amidrift oscillator, coil and bias
==========================================

1. Design
=========

The oscillator is a complementary cross-coupled pair without a tail. The
NMOS pair (65 µm, 0.16 µm) and the PMOS pair (130 µm, 0.16 µm) set a
small-signal conductance of at least 2.5 times the coil's 2.49 mS at ss,
1.14 V and -40 °C, and the PMOS pair twice the NMOS width keeps the tank's
common mode near VDD/2. The tank is the ``coil`` model, 1.0 nH differential
with Q = 10 at 6.4 GHz, a fixed cap_cmim on each side, a 3-bit binary
bank and two varactor pairs.

Each bank unit is a pair of 40 fF cap_cmim capacitors joined by an 8 µm
NMOS switch. The switch terminals are pulled to the inverted bit through
10 kΩ, so an open switch sits at VDD and stays off on the tank swing. Code 0
has the fewest capacitors and the highest frequency. The fixed capacitor
is a 9 µm by 9 µm cap_cmim on each side.

Two varactor pairs tune the tank in opposite senses. Each varactor is an
sg13_lv_nmos device (40 µm, 0.5 µm, 20 fingers, rfmode=1) with its body
tied to its own source and drain, coupled to the tank through 1.5 pF. Pair
A has its gates biased at ``vbn`` and its bodies on VCP through 2 kΩ, and
pair B has its bodies biased at ``vbp`` and its gates on VCN through 2 kΩ.
A rise of VCP lowers pair A's capacitance and a fall of VCN lowers pair
B's, so the frequency follows VD = VCP - VCN. Both A devices share one
isolated p-well on the control line, drawn in the schematic as the PDK's
``isolbox`` of 24 µm by 14 µm with its n-ring at VDD. Each B device needs a
well of its own on a tank-side node as well. Drawn as ``isolbox`` of 14 µm
by 14 µm, those two wells lowered the top band at fast from 6.61 to
6.30 GHz, below the 6.56 GHz of the bands row, so they are not in the
schematic yet and the B pair's isolation is an open item.

The bias block derives every current from one rppd divider. A reference
loop forces thp across a 37 kΩ rppd and mirrors 20 µA to each of five
outputs (``ib_cp``, ``ib_div1``, ``ib_div2``, ``ib_buf1``, ``ib_buf2``). The
same divider gives ``vcm`` at VDD/2 and the drift thresholds ``thp`` and
``thn`` 7/48 of VDD either side. A replica of the varactor sets ``vbn`` and
``vbp``, so that both pairs sit at the same gate-to-body voltage at
VD = 0 over process and temperature.

2. Ports
========

The ports follow the block interfaces of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Ports
   * - ``coil``
     - ``p n sub``
   * - ``lc_vco``
     - ``vdd vss tp tn vcp vcn vbp vbn b0 b1 b2``
   * - ``bias``
     - ``vdd vss en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn``

3. Testbenches
==============

The three testbenches share one fixture, ``bench/decks/osc_fixture.sp``. It
holds the coil, the oscillator, 10 fF of route on each tank node, the bias
block with its unused outputs in stand-in mirror diodes, and the first
``cml_div2`` with 10 fF on each output as the tank's next stage. The core
supply passes through a 0 V source, so the core current can be read alone.
Every run uses trap integration with a largest step of 3.125 ps (50 steps a
cycle).

``vco`` visits all codes in one transient. VD is held at -0.35, 0 and
+0.35 V in turn while the code walks one step at a time, and each point is
timed over 10 cycles. Kvco at each point is the slope of the parabola
through the three points of its code.

``vcocm`` first counts codes 0 and 7 at VD = 0 and keeps the code whose
predicted frequency is nearest 6.4 GHz, because 1/f² is linear in the code
of a binary bank. At that code it times 16 cycles at a base point, after a
+50 mV and a -50 mV common step, at a second base point, and after a
+50 mV step of VD. The base is interpolated in time between the two base
points. The ratio is the larger common shift over the differential shift.
``make cm-settle`` runs it again with every settling time doubled and
fails if the ratio moves by 0.005 or more.

``vcostart`` reads the core's small-signal conductance at code 7 and compares
it with the coil's loss and with the whole tank loss from an AC run, then
records the start-up transient.

4. Results
==========

The figures of the present design at the three corners are those of the
project's results table, from the sign-off run named there.

A second design, whose single varactor pair sees exactly -VD between gate
and body, met the common-mode ratio at every corner (0.0088 at tt, 0.0039
at slow and 0.0109 at fast, runs ``build/run-osc/final/cm_CORNER``), but
its Kvco spanned 133 to 476 MHz/V at tt and 61 to 555 MHz/V at slow and fell
to zero above VD = +0.2 V at ss, 1.14 V and -40 °C, where the least band
overlap was 26.8%. The model bench then gave a least bandwidth of 1.13 MHz
and a least phase margin of 52.3° at tt, so that design was set aside. The
design failure note ``lc_vco-common-mode-fast`` records both designs and the
third that was tried.

5. Crossings
============

``make crossings-osc`` runs the three testbenches outside CI at the
crossings: slow devices with cold and fast devices with hot at 1.14 V, and
each device corner with the opposite corner of the passives. The crossings
were run on the second design only, and are to be run again on the present
one.

6. Run time
===========

The CPU time of each testbench in a CI run is given in the datasheet's
run-time table. On the second design one run took 226 to 281 s (``vco``),
135 to 172 s (``vcocm``) and 77 to 81 s (``vcostart``).

7. Known limits
===============

The common-mode ratio of the present design is above 0.1 at the fast
corner, because the two pairs work on the curved side of their C-V curves
and face the tank with opposite terminals. Kvco varies over codes and VD by
a ratio of about 1.6 at tt. The design failure notes
``lc_vco-common-mode-fast`` and ``lc_vco-kvco-flatness`` record the
attempts. The tuning figure ``doc/img/tuning.png`` was made from an
earlier run of the present design and has not been generated again.
