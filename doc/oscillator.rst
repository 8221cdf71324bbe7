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
with Q = 10 at 6.4 GHz, a 3-bit binary bank and two varactor pairs. The
tank has no fixed capacitor.

Each bank unit is a pair of 40 fF cap_cmim capacitors joined by an 8 µm
NMOS switch. The switch terminals are pulled to the inverted bit through
10 kΩ, so an open switch sits at VDD and stays off on the tank swing. Code 0
has the fewest capacitors and the highest frequency.

Two varactor pairs tune the tank in opposite senses. Each varactor is an
sg13_lv_nmos device (0.5 µm long, 2 µm fingers, rfmode=1) with its body
tied to its own source and drain and coupled to the tank through
cap_cmim. Pair A has its gates biased at ``vbn`` and its bodies on VCP
through 2 kΩ, and pair B has its bodies biased at ``vbp`` and its gates on
VCN through 2 kΩ. A rise of VCP lowers pair A's capacitance and a fall of
VCN lowers pair B's, so the frequency follows VD = VCP - VCN.

Every NMOS whose body is off the substrate sits in an isolated p-well,
drawn in the schematic as the PDK's ``isolbox`` with its n-ring at VDD.
Both A devices share one well on the control node sa, which carries no
tank swing. Each B device has a well of its own on its coupling node, and
that well's junction, about 0.13 pF, loads the tank side of pair B only.
Pair B therefore has one finger more and a larger coupling capacitor than
pair A, so that the two pairs keep equal tuning and a common step on the
lines still cancels. The design failure note ``lc_vco-isolated-wells``
gives the figures without this correction. The varactor devices and their
wells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Device
     - Size
     - Node of the well
   * - ``XVA1``, ``XVA2``
     - 40 µm, 20 fingers, 1.5 pF coupling (31.6 µm square)
     - sa, shared, ``XISA`` 24 µm by 14 µm
   * - ``XVB1``, ``XVB2``
     - 42 µm, 21 fingers, 1.84 pF coupling (35 µm square)
     - sb1 and sb2, ``XISB1`` and ``XISB2`` 25 µm by 9 µm each
   * - ``XMRN``, ``XMRP`` in ``bias``
     - 0.8 µm, 1 finger
     - sn and vbp, ``XISN`` and ``XISP`` 7 µm by 7 µm each

Each well is the device's drawn row (17.9 µm for 20 fingers and 18.8 µm
for 21 fingers in the PDK's cell) with pair A's spacing to the ring.

The bias block derives every current from one rppd divider. A reference
loop forces thp across a 37 kΩ rppd and mirrors 20 µA to each of five
outputs (``ib_cp``, ``ib_div1``, ``ib_div2``, ``ib_buf1``, ``ib_buf2``). The
same divider gives ``vcm`` at VDD/2 and the drift thresholds ``thp`` and
``thn`` 7/48 of VDD either side. A replica of the varactor sets ``vbn`` and
``vbp``, so that both pairs sit at the same gate-to-body voltage at
VD = 0 over process and temperature.

The varactor biases reach the 5 kΩ coupling resistors through a filter
inside ``lc_vco``. A step of VD carries charge through both varactor pairs
onto their bias nodes, with opposite signs on the two, and without the
filter the unbuffered ``vbp`` took it back over about 100 ns. The filter
holds the difference ``vbp_quiet`` - ``vbn_quiet``, which is what the tank
sees, on a floating capacitor. For the same hold that needs a quarter of
the area of grounded capacitors. The filter devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Device
     - Size
     - Purpose
   * - ``XRQP``, ``XRQN``
     - rppd, 0.5 µm by 77.6 µm, 40 kΩ
     - Series resistors from ``vbp`` and ``vbn`` to the filter nodes
   * - ``XCQP``, ``XCQN``
     - cap_cmim, 81.6 µm square, 10 pF
     - Filter node to ground, for the common charge of start-up
   * - ``XCQ1`` to ``XCQ4``
     - cap_cmim, 81.6 µm square, 10 pF each
     - Between the filter nodes, two in each direction so that each node
       carries two bottom plates

With the bias block's output resistance the difference of the two nodes
settles with a time constant of 4.8 µs, a corner of 33 kHz, more than a
decade below the loop filter's zero near 0.5 MHz. Their common mode has its
corner near 200 kHz with the coupling networks' own capacitance. A step of
VD moves ``vbp_quiet`` - ``vbn_quiet`` by about 0.35% of the step. The
filter holds 60 pF of cap_cmim, about 0.040 mm².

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
The model's oscillator fits use ``bench/decks/osc_core_fixture.sp`` in its
place, which loads the tank with the core's own first stages and reads
0.4 to 1.7 MHz lower at tt (loop oscillator fit load note).
Every run uses trap integration with a largest step of 3.125 ps (50 steps a
cycle).

``vco`` visits all codes in one transient, from the settled start
described below. VD is held at -0.35, 0 and +0.35 V in turn while the code
walks one step at a time, and each point is timed over 10 cycles. Code 0 is
timed 6 ns after the start, every later code 3 ns after its step, and the
first code after each change of VD 40 ns after it. A step of VD moves the
varactor coupling nodes as well as the control nodes, and the coupling
nodes settle through 5 kΩ with a time constant near 8 ns. Kvco at each
point is the slope of the parabola through the three points of its code.
With ``VCO_SPLIT=1`` each VD level is a run of its own, started settled at
that level, with the same code schedule. ``make vco-split`` runs the
testbench both ways at one corner (``VCO_CORNER``, tt by default) and
fails when band_low, band_high or any Kvco of the two differs by 1% or
more.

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

A common step inside one transient is not used, because it leaves charge on
the varactor bias filter that decays over microseconds. The design failure
note ``lc_vco-vbp-recovery`` gives the step response.

Every run of ``vco``, ``vcocm`` and of the model bench's oscillator fit
starts from the deck ``vco_settle.sp``. Under the full swing the varactors
move the mean level of their coupling nodes (ga1, ga2, sb1, sb2) by up to
12 mV from the operating point, and those nodes reach the filter nodes
through 5 kΩ. After a kick of the tank alone the charge that brings them
back lands on the filter and stays there for microseconds. The deck finds
the operating point, starts the filter nodes there and kicks the tank by
50 mV either side of its own level. Two trial starts of 2.2 ns then read
the mean of each coupling node and of the varactor control nodes (sa, gb)
over eight whole cycles and move that node's start level by its error. A
third trial of 5.5 ns, read once sa and gb have settled, moves each
coupling node by the error left on it. The run itself starts from these
levels, which the testbench sets with ``.ic`` by hierarchical node name.
The circuit is not changed. The trials add 9.9 ns to each run.

The figures of the settled start and of the earlier kicked start are
compared in the design failure note ``lc_vco-vbp-recovery``.

``vcostart`` reads the core's small-signal conductance at code 7 and compares
it with the coil's loss and with the whole tank loss from an AC run, then
records the start-up transient.

4. Results
==========

4.1 Isolated wells
------------------

The design with every well in (section 1) was run with ``signoff sim`` on
the schematic of commit 3b5aeda, one bench and one corner a run. The run
folders named in this subsection are under ``build/run-wells``. The
``vco`` figures are listed below, with Kvco at VD = 0 at the code nearest
6.4 GHz, which the band search would keep.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 12 18 18 14

   * - Corner
     - band_low (GHz)
     - band_high (GHz)
     - Overlap
     - Kvco, all points (MHz/V)
     - Kvco near 6.4 GHz (MHz/V)
     - Run
   * - tt
     - 6.0171
     - 6.9790
     - 165.9%
     - 309.4 to 487.6
     - 380.8 (code 4)
     - ``vco_tt``
   * - slow
     - 6.0703
     - 7.2011
     - 171.9%
     - 356.0 to 609.9
     - 441.6 (code 5)
     - ``vco_slow``
   * - fast
     - 5.8949
     - 6.6795
     - 170.4%
     - 258.8 to 392.3
     - 331.8 (code 2)
     - ``vco_fast``

Every band row is met with at least 119 MHz to spare, least at the top
band at fast and at the bottom band at slow (170 MHz). Before the wells
the top band at fast was 6.61 GHz, 50 MHz above the limit. At tt the LSB
step is 94 to 113 MHz and the core draws 5.77 mW. Kvco at tt lies 2.6 to
3.4% under the figures of the design before the wells (section 4.2), and
Kvco of code 4 at VD = 0 is 380.8 MHz/V against the 390 MHz/V on which
the loop was designed. The model bench at tt on this design (run
``build/run-wells/model/tt``, made by ``make model-params``) reads a
bandwidth of 3.02 to 4.39 MHz against 2.8 to 5.2 MHz, a phase margin of
61.6° and a jitter estimate of 0.305 ps; the slow and fast corners of that
bench were not run on it outside CI.

The common-mode figures at the code that the bench keeps are listed below.
The shifts are in MHz.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 14 14 12 28

   * - Corner
     - Code
     - +50 mV common
     - -50 mV common
     - +50 mV on VD
     - Ratio
     - Run
   * - tt
     - 4
     - +0.008
     - -0.815
     - 18.745
     - 0.0435
     - ``vcocm_tt``
   * - slow
     - 5
     - +0.165
     - -1.084
     - 21.980
     - 0.0493
     - ``vcocm_slow``
   * - fast
     - 2
     - +0.283
     - -0.247
     - 16.431
     - 0.0172
     - ``vcocm_fast``

Over eight mismatch samples at tt (run ``vcocm_mc``, the default seed),
every sample kept code 4 and the ratio read 0.0376 to 0.0460 (0.0460 on
sample 5), against 0.1 for ``cm_ratio_mismatch``. Each sample took 61 to
67 s of CPU.

At ss, 1.14 V and -40 °C the start-up margin is 2.629, the same as before
the wells because the core is unchanged, the amplitude is 1.064 V and the
tank reaches half of it in 2.76 ns (run ``vcostart_slow``). The whole
small-signal tank loss is 4.31 mS there, and the core exceeds it 1.52
times.

The ``vcocm`` bench reads each frequency twice, over two windows after its
settling time, and prints the change of the base frequency and of each
shift between them (``base_drift_mhz`` and the ``*_settle_mhz`` figures).
On these runs the base frequency moved by 0.14 to 0.17 MHz and each shift
by at most 0.10 MHz between the windows. A change of 0.10 MHz in the larger
common shift moves a ratio by at most 0.006, and every ratio lies at least
0.05 under the limit. With every settling time of the bench doubled
(``make vcocm-settle``, runs ``build/run-wells/osc/settle1`` and
``settle2``) the ratio at tt read 0.0450 against 0.0435, a change of 0.0015
against the 0.005 that the check allows.

4.2 Before the isolated wells
-----------------------------

The figures from here to the end of section 5 are from designs without
the B wells, with the fixed capacitors and with identical varactor pairs.
The varactor bias filter was added after the sign-off run named in the
project's results table. On the filtered design each oscillator row was
run again at one corner, on the schematic of commit 855f1a3, and every row
met its limit. Runs named without a folder in this subsection and in
section 6 are under ``build/run-bias``. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 12 28

   * - Row
     - Limit
     - Figure
     - Corner
     - Run under ``build/run-bias``
   * - band_low
     - ≤ 6.24 GHz
     - 6.0024 GHz (6.0381 at slow)
     - tt
     - ``split1_tt/stepped``, ``split1_slow/stepped``
   * - band_high
     - ≥ 6.56 GHz
     - 6.9680 GHz (7.1620 at slow)
     - tt
     - as above
   * - band_overlap
     - ≥ 30%
     - 175.1% (181.4% at slow)
     - tt
     - as above
   * - cm_ratio
     - ≤ 0.1
     - 0.0474
     - tt
     - ``vcocm1_tt``
   * - startup_cold
     - ≥ 2.5
     - 2.629
     - slow, -40 °C
     - ``vcostart1_slow``

The ``loop`` bench was run once at tt on the same design (run
``loop1_tt``, 1200 s of CPU). Its ten-cycle transistor run passed, with a
phase error from +152.9 to +122.1 ps. The settling run, whose oscillator is
behavioural, ended in the pole-zero doublet's tail as before, so the lock
rows stay unmet for the reason given in ``signoff/pending``. The power was
16.05 mW and the model agreement 7.0%.

In ``vcocm1_tt`` the code was 4 and the shifts were -0.917 MHz (+50 mV
common), +0.213 MHz (-50 mV common) and 19.324 MHz (+50 mV on VD). The
start-up run gave an amplitude of 1.062 V and 2.93 ns to half amplitude,
the same as before the filter (run ``base_vcostart_slow``), because both
start from the operating point, where the filter nodes already sit at
their levels.

The stepped ``vco`` figures and those with each VD level a run of its own
(``make vco-split``) are compared below at tt, Kvco in MHz/V as stepped
and split. band_low is 6.0024 GHz in both, and band_high is 6.9680 GHz
stepped and 6.9693 GHz split.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Code
     - Kvco at -0.35 V
     - Kvco at 0 V
     - Kvco at +0.35 V
   * - 0
     - 498.8 / 500.4
     - 448.3 / 450.0
     - 397.7 / 399.6
   * - 1
     - 481.2 / 482.7
     - 432.7 / 434.3
     - 384.3 / 385.8
   * - 2
     - 463.4 / 464.9
     - 418.1 / 419.5
     - 372.8 / 374.2
   * - 3
     - 449.3 / 450.9
     - 404.1 / 405.5
     - 359.0 / 360.1
   * - 4
     - 431.5 / 432.9
     - 391.0 / 392.3
     - 350.5 / 351.6
   * - 5
     - 418.5 / 419.8
     - 378.6 / 379.8
     - 338.7 / 339.9
   * - 6
     - 404.2 / 405.3
     - 366.8 / 367.9
     - 329.3 / 330.6
   * - 7
     - 391.2 / 392.1
     - 355.6 / 356.7
     - 320.0 / 321.3

Every stepped Kvco at tt lies 0.23 to 0.48% below its split value (runs
``split1_tt/stepped`` and ``split1_tt/split``). At slow the differences
are -0.59 to +0.14%, and band_low and band_high agree within 0.02% (runs
under ``split1_slow``). The common offset is the charge that each VD step
leaves on the filter. In the stepped run at tt, read again by hand with its
waveforms written (``build/probe-bias/wave1``), vbp_quiet - vbn_quiet fell
by 1.29 mV at the first change of VD and 1.15 mV at the second, while the
bias block's own vbp and vbn moved by less than 0.3 mV over the whole run.

The same testbench on the oscillator before the filter (runs under
``oldsplit_tt``, with the settled start of that design) gave split figures
within 0.8% of the filtered design's, with the same band_high and a
band_low 0.3 MHz lower. Its stepped figures were up to 4.9% off their split values
(Kvco of code 7 at -0.35 V), because vbp was still recovering from each
change of VD. The longer wait at each change of VD alone would therefore
not have met the 1% agreement.

Before the filter the stepped testbench, with 12 ns after each change of
VD and a kicked start, read Kvco from 351.4 to 478.7 MHz/V at tt and a
band_high of 6.9577 GHz (run ``base_vco_tt``). The wider spread of the
filtered design, 320.0 to 498.8 MHz/V, is that of the split runs too. The
Kvco at VD = 0 of every code agrees within 0.8% with the model bench's
oscillator fit at tt (run ``params/tt``), which runs each control point on
its own.

The common-mode ratio at the three corners before the filter is listed
below. It comes from the four-run ``vcocm``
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

With the bias filter the ``vco`` testbench simulates 207 ns, trials
included, in place of 174 ns. The runs below were made side by side at tt,
each against a copy of commit 016a2b3, the design before the filter.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Testbench
     - Before (s)
     - With the filter (s)
     - Runs under ``build/run-bias``
   * - ``vco``
     - 130.5
     - 142.3
     - ``cpu_vco_base_tt``, ``cpu_vco_new_tt``
   * - ``vcocm``
     - 64.0
     - 64.3
     - ``cpu_vcocm_base_tt``, ``cpu_vcocm_new_tt``
   * - ``model``
     - 545.4
     - 568.7
     - ``cpu_model_base_tt``, ``cpu_model_new_tt``

``make vco-split`` runs the stepped testbench and three separate runs,
which took 157.3 s and 113.5 s at tt (runs under ``split1_tt``).

7. Known limits
===============

Both common steps lower the frequency at tt and slow, because the two pairs
work on the curved side of their C-V curves and face the tank with opposite
terminals. Kvco varies over codes and VD by a ratio of about 1.6 at tt.
The design failure notes ``lc_vco-common-mode-fast``,
``lc_vco-kvco-flatness`` and ``lc_vco-vbp-recovery`` record the attempts.
The tuning figure ``doc/img/tuning.png`` was made from a run before the
bias filter and has not been generated again.

A step of VD leaves about 0.35% of itself on vbp_quiet - vbn_quiet, which
decays with a time constant of 4.8 µs, so the oscillator's gain above about
33 kHz is lower than its static Kvco by that much. A testbench that steps VD
inside one run must wait about 40 ns for the coupling nodes. The spur bench
therefore times each of its three control points in a run of its own
(reference spur section 1).

While ``en`` is low the varactor bias outputs float, and they drift toward
vbp at VDD and vbn at ground (1.10 V and 0.06 V at tt in an earlier hand
run). The ``bias_settle`` bench starts them and their filter nodes at the
rails, the largest error they can start from, and raises ``en`` with a
50 ps edge through 1 kΩ. It holds ``bias`` with stand-in mirror diodes on
its current outputs and the wire loads of the core, ``lc_vco`` with the
coil and its filter, and the first ``cml_div2`` on the tank. It prints the
time from the enable until ``vbp_quiet`` - ``vbn_quiet``, each of the two
nodes, and the bias block's own vbp - vbn stay within 1 mV of their
settled levels. The settled level is the mean of the last 10 µs of a
200 µs run, and the bench fails if it moved by more than 10 µV from the
10 µs before. In every run below it moved by under 0.1 µV. The waveform
was read at the slow crossing, where the error falls without overshoot, with
a time constant near 5.6 µs, to below 1 µV by about 85 µs. With ``en`` low
the bias replica's well and drain sit at ground, and the settling deck
starts them there, because at tt the operating point otherwise settles with
that well near -7 V and the run stops at the enable edge. The figures are
listed below, from the schematic with every varactor well on commit 7247eaa
(``signoff sim signoff/amidrift.toml bias_settle``, runs
``build/run-wells/bias_settle_slow``, ``bias_settle_tt`` and
``bias_settle_fast`` with ``--at temp=105``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vbp_quiet - vbn_quiet (µs)
     - vbp_quiet (µs)
     - vbn_quiet (µs)
     - vbp - vbn at the bias (µs)
     - CPU (s)
   * - ss, 1.14 V, -40 °C
     - 42.29
     - 39.43
     - 37.12
     - 33.52
     - 12.7
   * - tt
     - 35.79
     - 33.39
     - 31.37
     - 28.61
     - 11.0
   * - ff, 1.26 V, 105 °C
     - 30.09
     - 28.09
     - 26.33
     - 24.32
     - 11.2

The sequencer's first wait, 46.08 µs, covers the slow crossing's 42.3 µs (controller
logic section 4).

The tank is held at rest in that bench by 20 Ω across it, because a
growing swing stops its 20 ns steps. The tank's own start-up moves charge
onto the filter, as the design failure note ``lc_vco-bias-settling``
describes. ``BIAS_SETTLE_KICK=1`` runs the same fixture with ``en`` high
from the start, the filter at the settled levels of the slow crossing and
the tank kicked at 1 ns, for 400 ns (``make bias-kick`` runs both). At ss,
1.14 V and -40 °C the start-up moved vbp_quiet - vbn_quiet by at most
0.921 mV, vbp_quiet by 1.45 mV and vbn_quiet by 2.32 mV, and the difference
ended the run 0.852 mV from its level before the kick (run
``build/run-wells/kick/bias_kick`` on the design with every varactor well,
175 s of CPU). The oscillator has no
enable and starts within a few nanoseconds of the supply, so its start-up
charge lands before or with the bias enable, while the difference is still
more than 1.7 V from its level, and it decays with the filter long before
the settling figure is reached. Even on a settled filter the difference,
which is what the tank sees, would stay within the 1 mV of the figure. The
settling bench therefore leaves the start-up out. Whether the tank starts
with the biases at the rails was not simulated, and a run with the tank
oscillating through the whole settling was not made, since it would take
several CPU hours.
