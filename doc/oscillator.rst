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
of a binary bank. At that code it makes four runs, each started from its
own operating point: the base, +50 mV and -50 mV on both control lines, and
+50 mV on VD. Each run starts settled, as described below, and times 16
cycles 5 ns after its start. Every shift is taken against the base run at
the same time. The ratio is the larger common shift over the differential
shift. The bench also prints how far each shift moved since the window
3 ns earlier (``cm_settle_p_mhz``, ``cm_settle_n_mhz``, ``dm_settle_mhz``)
and the base run's own drift over that time (``base_drift_mhz``).

A common step inside one transient is not used, because vbp needs about
100 ns to recover from a step of VCN. The design failure note
``lc_vco-vbp-recovery`` gives the step response.

Every run of ``vcocm`` and of the model bench's oscillator fit starts from
the deck ``vco_settle.sp``. Under the full swing the varactors move the
mean level of their coupling nodes (ga1, ga2, sb1, sb2) by up to 12 mV from
the operating point, and those nodes reach vbn and vbp only through
5 kΩ. After a kick of the tank alone the frequency therefore drifts with
vbn over about 16 ns and with vbp over about 100 ns, and at tt, code 4, it
was still 1.5 MHz above its final value 34 ns after start-up. The deck
finds the operating point and kicks the tank by 50 mV either side of its
own level. Two trial starts of 2.2 ns then read the mean of each coupling
node and of the varactor control nodes (sa, gb) over eight whole cycles and
move that node's start level by its error. A third trial of 5.5 ns, read once sa and gb have
settled, moves sb1, sb2 and vbp together by the error left on vbp, and ga1
and ga2 by their own. The run itself starts from these levels, which the
testbench sets with ``.ic`` by hierarchical node name. The circuit is not
changed. The trials add 9.9 ns to each run.

The figures of the settled start and of the earlier kicked start are
compared in the design failure note ``lc_vco-vbp-recovery``.

``vcostart`` reads the core's small-signal conductance at code 7 and compares
it with the coil's loss and with the whole tank loss from an AC run, then
records the start-up transient.

4. Results
==========

The figures of the present design at the three corners are those of the
project's results table, from the sign-off run named there, except for the
common-mode ratio. The ratio below comes from the four-run ``vcocm``
testbench with the settled start, on the schematic, with the varactor bias
replicas at their zero temperature coefficient (runs ``final_tt``,
``final_slow`` and ``final_fast`` under ``build/run-osc2``).

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 12 20

   * - Corner
     - Code
     - +50 mV common (MHz)
     - -50 mV common (MHz)
     - +50 mV on VD (MHz)
     - Ratio
     - Run
   * - tt
     - 4
     - -0.912
     - +0.190
     - 19.330
     - 0.0472
     - ``final_tt``
   * - slow
     - 5
     - -0.871
     - -0.028
     - 22.342
     - 0.0390
     - ``final_slow``
   * - fast
     - 2
     - -1.154
     - +0.276
     - 16.736
     - 0.0689
     - ``final_fast``

With the kicked start and the window 34 ns after start-up the same
testbench gave 0.0477 at tt, 0.0510 at slow and 0.0503 at fast (runs
``samples_new`` and ``corners_new`` under ``build/run-oscc``). At fast,
kicked-start runs read out to 105 ns moved toward the settled-start shifts,
so the earlier ratio at fast was low. The design failure note
``lc_vco-vbp-recovery`` gives those runs.

Over 8 mismatch samples at tt, with the kicked start, the ratio was 0.0368
to 0.0809, highest on sample 2, where the +50 mV shift reached -1.58 MHz
(run ``build/run-oscc/samples_new``). The samples have not been run with
the settled start.

The earlier testbench stepped the common level inside one transient and
gave 0.0203 at tt (run ``build/run-oscc/base_tt``). It read the shifts
16 ns after each step, before vbp had recovered, and so reported less than
a quarter of the +50 mV shift.

``make vcocm-settle`` runs the testbench at tt as written and with every
settling time doubled, and fails if the ratio moves by 0.005 or more. It
was run with the bias replicas at a varactor finger's width, before they
were narrowed. The ratio was 0.0470 as written and 0.0446 doubled, a change
of 0.0024 (runs ``build/run-oscc/settle4/settle1`` and ``settle2``). The
common shifts moved by 0.041 and 0.051 MHz and the differential shift by
0.082 MHz. With that bias the ratio was 0.0452 at slow and 0.0638 at fast
(run ``build/run-oscc/corners``). On the narrowed replicas (commit 8fd6b6d)
the ratio was 0.0477 as written and 0.0451 doubled, a change of 0.0026 (run
``build/run-coord/osc``).
With the settled start the ratio at tt was 0.0472 as written and 0.0464
doubled, a change of 0.0008 (runs ``build/run-osc2/final_tt`` and
``final_tt_x2``).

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

``make crossings-osc`` runs ``vco``, ``vcocm`` and ``vcostart`` outside CI
through ``bench/crossings.sh``, which writes a configuration with the four
crossings below on top of the project's own and judges every row there.
The passives keep the corner of the devices in the first two and take the
opposite corner in the last two.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD (V)
     - Temperature (°C)
     - Resistors, capacitors, HBT
   * - ``ss_cold``
     - ss
     - 1.14
     - -40
     - wcs
   * - ``ff_hot``
     - ff
     - 1.14
     - 105
     - bcs
   * - ``ss_bcs``
     - ss
     - 1.14
     - 105
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.26
     - -40
     - wcs

The ``vcocm`` and ``vcostart`` figures at the crossings are listed below,
from the schematic with the bias replicas at a varactor finger's width
and the kicked start (run ``build/run-oscc/crossings/vcostart-vcocm``).
Every row met its limit. The start-up row carries its own temperature of -40 °C,
so ``vcostart`` ran at -40 °C at every crossing and its figures at
``ff_hot`` and ``ss_bcs`` are not those of 105 °C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - +50 mV common (MHz)
     - -50 mV common (MHz)
     - +50 mV on VD (MHz)
     - Ratio
     - Start-up margin
   * - ``ss_cold``
     - 5
     - +0.121
     - -0.738
     - 21.712
     - 0.0340
     - 2.629
   * - ``ff_hot``
     - 4
     - -1.812
     - +0.185
     - 20.640
     - 0.0878
     - 6.293
   * - ``ss_bcs``
     - 7
     - -1.048
     - -0.342
     - 21.870
     - 0.0479
     - 2.629
   * - ``ff_wcs``
     - 1
     - -1.215
     - -0.236
     - 16.420
     - 0.0740
     - 8.714

The ratio is largest with fast devices hot, 0.0878 against the
specification's 0.1, where the +50 mV shift reaches -1.81 MHz.

The ``vco`` testbench has not been run at the crossings of the present
design.

6. Run time
===========

The CPU time of each testbench in a CI run is given in the datasheet's
run-time table. On the second design one run took 226 to 281 s (``vco``),
135 to 172 s (``vcocm``) and 77 to 81 s (``vcostart``). On the present
design the earlier ``vcocm`` took 218 s at tt, and the four-run ``vcocm``
took 284 s a run on average over the nominal run and 8 samples at tt, with
two runs at a time.

With the settled start a ``vcocm`` run simulates 86 ns in place of 162 ns.
At tt it took 158 s against 266 s for the kicked start run beside it on the
same machine (runs ``final_tt`` and ``base_tt2`` under ``build/run-osc2``),
and 149 s at slow and 196 s at fast. The oscillator fit of the model bench
simulates 41 ns a run in place of 59 ns, and the fit alone at tt took 750 s
against 1011 s (runs ``fit_final`` and ``fit_base``).

7. Known limits
===============

Both common steps lower the frequency at tt and slow, because the two pairs
work on the curved side of their C-V curves and face the tank with opposite
terminals. vbp is not buffered and recovers
from a step of VCN over about 100 ns, which is why the common-mode ratio is
measured from separate runs. Kvco varies over codes and VD by a ratio of
about 1.6 at tt. The design failure notes ``lc_vco-common-mode-fast``,
``lc_vco-kvco-flatness`` and ``lc_vco-vbp-recovery`` record the attempts.
The tuning figure ``doc/img/tuning.png`` was made from an earlier run of the
present design and has not been generated again.
