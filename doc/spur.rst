.. ----------------------------------------------------------------------------
.. spur.rst      Reference spur measurement and results
.. ----------------------------------------------------------------------------

===============
Reference spur
===============

1. Method
=========

The spur is computed from the pump output current in lock, the line
transfer to the oscillator input and the oscillator gain, all from the same
corner and mismatch sample. ``bench/spur.sh`` runs three oscillator decks, one
``.ac`` deck and four to nine pump decks.

The oscillator (the shared oscillator fixture, with ``coil``, ``lc_vco``,
``bias`` and ``cml_div2`` as load) is held at band code 4, the band nearest
6.4 GHz at tt. The frequency is timed over 1 ns at VD = -0.35, 0 and
+0.35 V, 8 ns into a run of its own for each point, because the varactor
coupling nodes settle over about 8 ns after a step through their bias
resistors. Kvco at each point is the slope of the parabola through the
three. Kvco changes by about 3% a code, so a
neighbouring band would move a spur by about 0.3 dB.

The line transfer \|Z(f)\| from a floating 1 A test current (into ``vcp``, out
of ``vcn``) comes from ``.ac`` on ``loop_filter`` with its wire loads, the
idle ``cp_dual`` on its bias and the control port of the shared oscillator
fixture, biased and at band code 4 as in the oscillator deck. The ``.ac``
runs at the DC operating point of each VD point, with the lines at the
common mode that the pump decks hold. The pump is included because its
currents are read on held lines, so its own output admittance belongs to
the transfer. The oscillator is included because its varactor feeds load
``vcpo`` and ``vcno`` enough to place a pole below fref (design review,
DR-32). The varactors sit behind 2 kΩ feeds inside ``lc_vco``, so the
spurs take the transfer to the voltage across them, ``sa`` (the body side
of the pair on ``vcp``) less ``gb`` (the gate of the pair on ``vcn``), with
Kvco from the oscillator deck. That weights both varactor pairs alike,
which holds at VD = 0, where their slopes are equal, and only roughly at
±0.35 V. The testbench also prints the transfer to the control port
(``vcpo`` - ``vcno``), the transfer without the oscillator and the filter
alone. The drift comparators' inputs are not included, so \|Z\| is
somewhat high and the spurs somewhat pessimistic. The transfers of the
nominal sample at tt with the drawn pump (run ``build/run-pump4/spur_drawn_tt``)
are listed below in Ω.

.. list-table::
   :header-rows: 1

   * - Transfer
     - fref, VD = -0.35, 0, +0.35 V
     - 2 fref, VD = -0.35, 0, +0.35 V
   * - To the varactors (``z_fref_ohm_<point>``)
     - 408, 590, 854
     - 106, 155, 230
   * - To the control port (``z_fref_port_ohm_<point>``)
     - 717, 822, 1020
     - 321, 333, 367
   * - Without the oscillator (``z_fref_nosc_ohm_<point>``)
     - 3158, 3165, 3158
     - 1069, 1070, 1069
   * - Filter alone (``z_fref_filter_ohm``)
     - 7392
     - 3824

At the control port the oscillator lowers the transfer by 9.8 to 12.9 dB at
fref and by 9.3 to 10.4 dB at 2 fref. The feeds take a further 1.6 to
4.9 dB at fref and 3.9 to 9.6 dB at 2 fref. At VD = 0 a 2 fref line
therefore falls 17.6 dB below a fref line of the same current at the
varactors (11.6 dB from the transfer and 6.0 dB from the 1/(2 f_m) factor),
against 13.9 dB at the port and 15.4 dB without the oscillator.

The pump decks hold ``ref_buf`` (``refin`` from 50 Ω with 30 ps edges at
50.0% duty), ``static_div`` clocked from an 800 MHz source through 50 Ω
(with one early edge that takes the divider's release, so that the divider
counts from the first regular edge),
``pfd_mux``, both ``pfd``, ``cp_dual`` and ``bias`` on transistors, with the
wire loads of ``pll_core.sp``. Every block whose mismatch acts on the spur
is therefore in the same deck and on the same sample. The lines are held by
ideal sources at VCP = V_cm + VD/2 and VCN = V_cm - VD/2, so each source
current is the pump's short-circuit output current. V_cm is the common mode
that the pump's common-mode feedback produces in lock (see below), and the
current probe alone holds VDD/2.

The first deck runs two periods with the reference 200 ps late. With dn
leading, the flat part of each sink pulse gives Icp on the sample, and the
net charge gives a first lock delay. At slow the divider path is about
130 ps slower against the reference path than at tt, and 200 ps leaves dn
a lead of only about 60 ps. When up follows dn by less than 140 ps, the
deck is therefore run again with the reference later by the shortfall to
380 ps. The aim is long because at slow the sink on the low line settles
over about 300 ps. On the nominal sample at slow, before the pump current
was lowered, that sink gave 31.8 µA with a lead of 182 ps, 56.9 µA at
381 ps and 59.1 µA at 580 ps (probe decks run outside the testbench in
``build/run-spurc/probe_slow``). The tt and fast runs keep the first deck,
and ``probe_delay_ps`` prints the delay that was used. Each of the
following decks walks through the conditions listed below, changing only
at period boundaries, settling after a change and measuring one whole
period. The second deck runs every condition at the delay solved from the
first with the probe's Icp, and the third at the delay solved from the
second with the same Icp. The third is measured. Up to two more, by the
secant through the last two, follow only while too much charge is left.

At the CI settings the decks follow a short schedule. The start-up period
settles the first condition. The second deck runs only the four
conditions at VD = ±0.35 V, and each VD = 0 condition takes the mean
charge and delay of its two neighbours of the same mode. On the 24 samples
of a whole CI run the solved delay at VD = 0 lay within 8 ps (0.5 fC) of
that mean. The second deck reads only charge, so it does not settle a
change of mode alone. At tt that moved q_d by 0.02 fC in the first period,
but at slow by up to 1.6 fC, and there the two 0.7 V steps of the second
deck left up to 0.9 fC as well. The measured deck settles every change,
because without a settling period the fref line of ``inph_p035`` moved by
3.7 dB. The second deck therefore has 7 periods and the measured deck 12,
against 13 each before. A deck added while charge is left runs only the
conditions that still hold too much, starting with the first of them, and
the others keep their measured periods. At slow such a deck followed on 4
of 8 samples, with one to three conditions.

.. list-table::
   :header-rows: 1

   * - Condition
     - inphase
     - VD (V)
   * - ``diff_m035``, ``diff_0``, ``diff_p035``
     - 0
     - -0.35, 0, +0.35
   * - ``inph_p035``, ``inph_0``, ``inph_m035``
     - 1
     - +0.35, 0, -0.35

In lock each line takes no net charge in a period. The reference delay sets
the differential part q_d = (q_p - q_n)/2, and the common-mode feedback sets
the common part q_c = (q_p + q_n)/2 by trimming both sinks, so the common
mode in lock is where q_c is zero (design review, DR-33). The testbench
solves V_cm in the same passes as the delay. The first pump deck of the
search holds the bias block's ``vcm``, read at the operating point of the
current probe. A second deck runs beside it and repeats its first condition
2 mV lower, and the two give the slope dq_c/dV_cm of the sample
(``cm_slope_fc_per_mv``). The mean q_c of that first search deck then sets
V_cm of the following deck by one step, and every later deck keeps it, so
that every measured period and the swapped deck below share one common mode
(``cm_held_mv``). A slope flatter than -0.01 fC/mV stops the testbench,
because the feedback would then have no gain, or be saturated at both common
modes, and one step would throw the lines far off.

Each deck holds a single common mode, set in the pump's averager at the
operating point. The averager's time constant of about 2.5 µs at tt is
far longer than a deck, so a step of the held lines inside a deck would
reach the common-mode amplifier only through the averager capacitors. In a
hand-run deck at tt (nominal sample, decks in ``build/run-spurh/exp_cm``) a
20 mV step moved the averager by 4.35 mV at once and by a further 0.16 mV
over the next 25 ns. The conditions of a deck change VD alone, which the
matched halves do not pass to the averaging node. The conditions differ in
q_c by up to about 1 fC, a few millivolts of common mode at the present
slope, and the common mode at which each condition alone takes no common
charge, V_cm less its q_c over the slope, is printed as
``cm_offset_mv_<condition>``. In hand-run decks of the first condition at
five common modes from 10 mV below to 5 mV above VDD/2 (same folder), q_c
lay within 0.003 fC of a line of -0.188 fC/mV. The 2 mV step is kept small
so that a common-mode feedback of more DC gain, and a steeper slope, stays
linear over it.

The delay is solved only as well as the search allows, and the common mode
by one step, so the charge left in the measured deck is removed to first
order. Each line's phasor at fref and 2 fref loses its share of q_d as an
impulse at the turn-on of its reference-driven switch (``up1`` source,
``up2`` sink), which is where a later reference adds charge, and q_c as an
impulse at the centre of its sink window. The testbench fails when more q_d
is left after the last deck than the correction can treat as small, 0.4 fC
at the tight settings and 1 fC at the CI settings, whose integration error
alone moves the charge by about 0.5 fC from one deck to the next.

The line amplitude I_m of i_d = (i_p - i_n)/2 at fref and 2 fref then gives

.. math::

   \mathrm{spur} = 20 \log_{10} \frac{K_{vco} I_m |Z(f_m)|}{2 f_m} - 6.02\ \mathrm{dB}

with Kvco at the condition's VD. Note that in differential mode the fref
line of i_d is the part that both pumps share (the common part), because
pump 2 fires half a period later, and in in-phase mode it is the part in
which they differ (the antisymmetric part). Both parts are printed for
every condition.

The testbench also separates the residue of each pump in lock (architecture,
section 5). As its effect on VD, pump 1 puts g1 = P1(up1) - N1(dn1) on
``vcp`` and pump 2 puts g2 = N2(up2) - P2(dn2) on ``vcn``, where P(x) is a
source pulse and N(x) a sink pulse driven by detector output x. One more
pump deck runs the three differential conditions with each pump's two inputs
swapped at ``cp_dual`` (``up1`` drives the ``dn1`` input and ``dn1`` the
``up1`` input, and likewise for pump 2), at the delays and common mode of
the measured deck and with the same loads on the detector outputs. It gives
g1s = P1(dn1) - N1(up1) and g2s = N2(dn2) - P2(up2). The sum g1 + g1s =
(P1 - N1)(up1) + (P1 - N1)(dn1) is a source pulse less a sink pulse of the same
timing, which differential mode leaves, and the difference g1 - g1s = (P1 +
N1)(up1) - (P1 + N1)(dn1) is an up pulse less a down pulse, which in-phase
mode leaves. Pump 2 is read in the same way. Each line's net charge in the
period is removed as an impulse at the centre of its pump's two switch
windows before the fref phasor is taken. The residues are printed only, and
no row uses them. With matched pumps the differential fref line of i_d is
half the mean of the two pumps' source less sink residues. At VD = 0 on the
nominal sample at tt it was 34.0 nA against 35.4 nA (run
``build/run-spurh/final2_tt``). Note that at VD = ±0.35 V the pumps also
replace, as net charge each period, what the averager takes across the lines
as DC (about 16 nA at tt), and that pulse charge counts in
both residues there, since the held source's current includes the
averager's.

That replaced charge is a fref line of twice the leak in i_d in in-phase
mode, which differential mode cancels. The line transfer deck therefore
also takes the operating point of the idle pump at each point and prints
its DC current from ``vcp`` to ``vcn`` across the lines, which is the
averager's leak (``leak_na_<point>``), and twice that leak over the
in-phase fref line of the same point (``leak_share_pct_<point>``). The
share compares magnitudes, so it can exceed 100 % where the other parts of
the line cancel part of the leak's. The swapped deck needs both pumps on one bias, so it is left out
of the known-answer case and of the spur budget's split-bias and single-pump
variants.

The worst sample of each corner can be confirmed at the tight settings
with ``make spur-confirm`` (section 2). The figures of the testbench are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``diff_spur_dbc``
     - worst differential spur over the points and both frequencies
   * - ``spur_gain_db``
     - worst in-phase spur less ``diff_spur_dbc``
   * - ``spur_gain_center_db``
     - the same at VD = 0 alone
   * - ``spur_<f>_dbc_<condition>``
     - spur at fref or 2fref of each condition
   * - ``im_``, ``common_``, ``anti_``, ``raw_<f>_na_<condition>``
     - line amplitude of i_d, its common and antisymmetric parts, and i_d
       on the held lines before the correction
   * - ``residual_fc_<condition>``, ``mismatch_fc_<condition>``
     - q_d and q_c left in the measured deck
   * - ``cm_offset_mv_<condition>``
     - common mode at which the condition takes no common charge, less
       VDD/2, in mV
   * - ``cm_held_mv``, ``cm_slope_fc_per_mv``
     - common mode held in the measured deck less VDD/2, and dq_c/dV_cm
   * - ``pn_residue<pump>_na_<point>``, ``ud_residue<pump>_na_<point>``
     - fref line of g + gs (source less sink) and g - gs (up less down) of
       pump 1 or 2
   * - ``pn_residue_na_<point>``, ``ud_residue_na_<point>``
     - the larger of the two pumps
   * - ``leak_na_<point>``, ``leak_share_pct_<point>``
     - DC current of the idle pump from ``vcp`` to ``vcn``, and twice
       that over the in-phase fref line of the point
   * - ``skew_ps``
     - twice the solved delay in differential mode less that in in-phase
       mode at VD = 0
   * - ``icp_ua``, ``kvco_mhz_per_v_<point>``
     - pump current and oscillator gain
   * - ``z_<f>_ohm_<point>``, ``z_<f>_nosc_ohm_<point>``,
       ``z_<f>_filter_ohm``
     - line transfer with the oscillator (used by the spurs), without it,
       and of the filter alone
   * - ``probe_delay_ps``
     - reference delay of the probe deck that gave Icp

2. Settings
===========

The CI settings are reltol 1e-3, the default chgtol, a largest step of 100
ps, one settling period a condition in the short schedule of section 1 and
no breakpoint grid. Their oscillator deck runs at reltol 1e-3. On tt sample
1 that moved Kvco by -1.5%, -0.6% and +0.4% at the three points against
reltol 1e-4, and both stayed within 0.8% of a run at 1e-5 (decks in
``build/run-spur2/exp``). The tight settings (``SPUR_METHOD=tight``, ``make
spur-compare``) are reltol 1e-5, chgtol 1e-18, a breakpoint every 1 ps from
250 ps before to 720 ps after each firing reference edge, a largest step of
20 ps and two settling periods after every change. They keep reltol 1e-4 in
the oscillator deck and the full schedule. The tight run has changed only in
that each pump deck runs 50 ps past its last boundary and the four transfers
come from one ``.ac`` deck, which gave the same values to every printed
digit on tt sample 1. ``make spur-tight`` tightens the tight settings
tenfold again and has not been run. The comparison below was made before the
short schedule.

Both settings were run on one netlist, the nominal sample at tt: run
``build/run-spur/cmp_fast2`` at the CI settings and run
``build/run-spur/tight2`` at the tight settings, each with its own Kvco.
The first pump deck of the tight run (18 periods) took about 55 minutes,
and its second deck was stopped to free the processor for other runs. The
tight figures below therefore come from its first deck with the
first-order correction, where up to 0.46 fC of q_d was left
(``inph_m035``). The fref lines are listed below.

.. list-table::
   :header-rows: 1

   * - Condition
     - CI settings (nA, dBc)
     - Tight settings (nA, dBc)
     - Difference (dB)
   * - ``diff_m035``
     - 37.2, -88.5
     - 36.2, -88.7
     - +0.2
   * - ``diff_0``
     - 22.7, -93.6
     - 25.2, -92.7
     - -0.9
   * - ``diff_p035``
     - 39.2, -89.7
     - 41.1, -89.4
     - -0.4
   * - ``inph_m035``
     - 34.5, -89.2
     - 43.5, -87.1
     - -2.0
   * - ``inph_0``
     - 5.0, -106.6
     - 4.6, -107.5
     - +0.9
   * - ``inph_p035``
     - 39.7, -89.6
     - 38.1, -90.1
     - +0.4

The worst differential spur agrees within 0.2 dB (-88.5 and -88.7 dBc).
The worst in-phase spur does not agree within 1 dB (-89.2 and -87.1 dBc),
so the mode gain reads -0.7 dB at the CI settings and +1.6 dB in the tight
run. The 2 fref lines differ by up to 2.3 dB at the outer points and by
17 dB at ``diff_0``, where the tight line is only 2.4 nA. The CI settings
are therefore good for ``ref_spur``, which has about 45 dB of margin, but
not to 1 dB for ``spur_gain``. A CI run at the tight settings would need
about two CPU hours.

``make spur-confirm CORNER=<corner>`` therefore runs the testbench at the
tight settings on the 8 mismatch samples of one corner, four at a time
unless ``SPUR_JOBS`` is set, and lists each sample's ``diff_spur_dbc``,
``inph_spur_dbc``, ``spur_gain_db`` and ``spur_gain_center_db`` beside those
of the same sample in the last CI run (``build/signoff/amidrift``). It is
meant to confirm the worst sample of each corner once the CI settings put
the gain near its limit (design review, DR-31). A tight run of the full
fixture has about 55 pump periods, plus up to 38 in added passes. A period
took about one CPU minute in the start of the target described below and
about three in the tight run above, so a sample takes one to three CPU
hours, and the configuration of the make targets allows a run 360 minutes.
The target was started at tt with ``SPUR_JOBS=1`` to check that it runs (run
``build/spur/confirm_tt``). Sample 2, the first that it started, ran the
oscillator deck, the current probe and the common-mode step deck (4 periods
in 245 s) and was stopped in its first pass. No tight sample has been run to
its end with the present testbench.

3. Known-answer case
====================

``make test-spur-case`` runs ``tests/cases/spur_skew.sh``. It measures
differential mode at VD = 0, tt, nominal sample, with ``div`` and ``divb``
from clock sources through 50 Ω with 30 ps edges instead of ``static_div``.
``divb`` is first the ideal complement and then 2.0 ps late. On held lines
the extra net pulse of 1 ps in each pump, of opposite sign in VD half a
period apart, adds a line of I_m = 2 Icp (1 ps) fref at fref. The case
compares the complex difference of the two conditions' fref bins, with q_d
removed and q_c kept as the held lines have it, with that value and passes
when the spurs agree within 1 dB.

The case runs at the tight settings. At the CI settings it failed, with
+3.9 dB (default chgtol) and +2.5 dB (chgtol 1e-16), because 2 ps is
0.16 fC a pulse, which is about the integration error of those settings.

The case at the tight settings (run ``build/run-spur/case_tight``, tt,
schematic) gave the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Icp, measured in the run
     - 81.6 µA
   * - Solved skew (``skew_ps``)
     - 2.02 ps
   * - I_m expected, measured
     - 32.6 nA, 34.3 nA
   * - Spur expected, measured
     - -92.3 dBc, -91.9 dBc
   * - Error
     - +0.43 dB (pass)
   * - q_d left in the measured deck
     - 0.03 fC in both conditions

The case took 1246 CPU seconds, because each period at the tight settings
costs about 2 CPU minutes.

At the CI settings the present testbench gave a solved skew of 1.57 ps and
I_m of 52.4 nA against 33.3 nA expected, which is the +3.9 dB above.

4. Spur budget by mechanism
===========================

``make spur-budget`` runs the testbench at CI settings at tt on the nominal
sample with five fixtures and prints the fref line parts of every
condition. The runs change
one thing at a time: ideal clock edges through 50 Ω with 30 ps edges at the
detector inputs in place of ``ref_buf``, ``static_div`` and ``pfd_mux``, a
second ``cp_dual`` and ``bias`` so that each pump has its own bias and
common-mode loop, and one detector held in reset so that its pump is idle.
The fref line amplitudes of i_d from these runs (schematic, tt, nominal
sample) are listed below in nA. The differential-mode line is the common
part of the two pumps and the in-phase line the antisymmetric part.

.. list-table::
   :header-rows: 1

   * - Fixture
     - Diff., -0.35 V
     - Diff., 0
     - Diff., +0.35 V
     - In-phase, -0.35 V
     - In-phase, 0
     - In-phase, +0.35 V
   * - Timing chain, shared bias
     - 37.2
     - 22.7
     - 39.2
     - 34.5
     - 5.0
     - 39.7
   * - Ideal edges at the detectors
     - 69.4
     - 29.1
     - 41.2
     - 33.4
     - 2.8
     - 37.0
   * - Separate bias copies
     - 33.6
     - 21.0
     - 38.4
     - 35.1
     - 5.0
     - 39.8

The pump-alone runs give each pump's own fref line on its line and what it
couples onto the idle line. They are listed below in nA, in differential
mode, against the voltage of the line that the pump drives.

.. list-table::
   :header-rows: 1

   * - Pump
     - Line at 0.425 V
     - Line at 0.6 V
     - Line at 0.775 V
     - Onto the idle line
   * - Pump 1 on ``vcp``
     - 21.9
     - 18.5
     - 79.1
     - 0.8 to 6.5
   * - Pump 2 on ``vcn``
     - 15.4
     - 19.8
     - 81.0
     - 0.7 to 7.0

The budget separates the mechanisms as follows.

* Coupling through the shared bias, cascode references and common-mode
  nodes moves every line by 2 nA or less, and a pump couples at most 7 nA
  onto the idle line, so it is not the mechanism.
* The timing chain changes the common part at VD = 0 from 29 nA (ideal
  edges) to 23 nA. Its skew acts on the common part through the pulse
  shape only, because the common-mode feedback removes the net charge that
  a skew leaves on each line.
* Each pump's own pulse shape sets the common part. A pump on its line at
  VDD/2 gives about 19 nA at fref after its net charge is removed, so both
  pumps together give about 20 nA of common line at VD = 0. In lock the
  line current of pump 1 alone is not a pair of cancelling 75 µA
  rectangles but a train of glitches of -96 µA to +99 µA within 150 ps of
  the reference edge, which is the gate feedthrough of the line switches
  and the offset of the source and sink edges. Its first moment is about
  5e-26 C·s (20 to 27 nA at fref).
* The shape grows to about 80 nA on the line at 0.775 V, where the source
  stack has 0.425 V, against 15 to 22 nA at 0.425 V. At VD = ±0.35 V one
  pump sits on each side, so this excess appears equally in the common and
  the antisymmetric part, and the mode gain at the outer points is about
  0 dB whatever the centre does.

The first differential condition of the ideal-edge run (69 nA) is about
twice the same point in in-phase mode. The cause was not found, and that
figure is left out of the conclusions above.

5. Results
==========

The samples below were run at the CI settings at tt (run
``build/run-spur/ci_tt3``, ``signoff sim`` with 8 samples), on the
schematic with the oscillator of the shared fixture, before the pump
current was lowered to 70 µA and the extra-pole resistors were halved. The
figures of each sample are listed below in dBc, dB and ps.

.. list-table::
   :header-rows: 1

   * - Sample
     - ``diff_spur_dbc``
     - ``inph_spur_dbc``
     - ``spur_gain_db``
     - ``spur_gain_center_db``
     - ``skew_ps``
   * - tt, sample 1
     - -86.6
     - -85.0
     - 1.6
     - -0.5
     - -2.2
   * - tt, sample 2
     - -85.8
     - -85.1
     - 0.7
     - -7.6
     - 5.4
   * - tt, sample 3
     - -86.9
     - -89.0
     - -2.0
     - -22.2
     - 11.1
   * - tt, sample 4
     - -87.0
     - -87.1
     - -0.1
     - -17.9
     - 3.7
   * - tt, sample 5
     - -88.4
     - -85.6
     - 2.8
     - -13.8
     - 11.0
   * - tt, sample 6
     - -90.0
     - -88.5
     - 1.4
     - -10.7
     - -5.7
   * - tt, sample 7
     - -86.3
     - -89.6
     - -3.3
     - -15.9
     - 12.5
   * - tt, sample 8
     - -88.4
     - -90.1
     - -1.7
     - -17.3
     - 0.5

Every sample is more than 40 dB inside the -42 dBc of ``ref_spur``. The mode
gain lies between -3.3 and +2.8 dB against the 10 dB of ``spur_gain``, so
the row is missed on every sample. The gain at VD = 0 spreads from -22 to
-0.5 dB, because there the antisymmetric part is set by the sample's
mismatch while the common part is the pumps' pulse shape. Note that the CI
settings give these figures to about 2 dB only (section 2).

The nominal sample at each corner and the 8 samples at slow were run on
the present schematic, with the pump at 70 µA and the halved extra-pole
resistors, at the CI settings (runs ``build/run-spurc/tt3``, ``fast3``,
``slow3`` and ``slow_mc8``). Their figures are listed below in dBc, dB and
ps.

.. list-table::
   :header-rows: 1

   * - Sample
     - ``diff_spur_dbc``
     - ``inph_spur_dbc``
     - ``spur_gain_db``
     - ``spur_gain_center_db``
     - ``skew_ps``
     - ``probe_delay_ps``
   * - tt, nominal
     - -81.4
     - -84.9
     - -3.4
     - -16.2
     - 13.4
     - 200
   * - fast, nominal
     - -80.4
     - -85.0
     - -4.7
     - -10.0
     - 3.3
     - 200
   * - slow, nominal
     - -80.6
     - -82.4
     - -1.8
     - -5.8
     - 18.3
     - 522
   * - slow, sample 1
     - -83.9
     - -83.2
     - 0.7
     - -0.3
     - 12.4
     - 496
   * - slow, sample 2
     - -81.5
     - -82.6
     - -1.1
     - -3.3
     - 18.5
     - 524
   * - slow, sample 3
     - -78.7
     - -81.5
     - -2.8
     - -7.1
     - 9.5
     - 526
   * - slow, sample 4
     - -78.1
     - -82.1
     - -4.0
     - -6.3
     - 34.6
     - 516
   * - slow, sample 5
     - -80.1
     - -80.2
     - -0.1
     - -6.1
     - 5.9
     - 516
   * - slow, sample 6
     - -79.7
     - -82.6
     - -2.9
     - -5.5
     - 10.6
     - 517
   * - slow, sample 7
     - -81.9
     - -81.8
     - 0.2
     - -4.5
     - 66.8
     - 514

The varactor bias replicas and Rz were trimmed after these runs. The nominal
samples were then run once more with the testbench of that time (runs
``build/run-spurc/tt_final``, ``slow_final`` and ``fast_final``) and gave
``diff_spur_dbc`` of -81.5, -80.5 and -80.6 dBc and ``spur_gain_db`` of
-3.4, -1.7 and -5.3 dB at tt, slow and fast, each within 0.6 dB of the
table.

Every slow run repeated the current probe, and tt and fast kept the first
one. At tt the testbench without the repeat gave the same figures to every
printed digit (run ``build/run-spurc/tt_orig``). The slow samples stay at
least 36 dB inside ``ref_spur`` and miss ``spur_gain`` as tt and fast do.

In the batch run slow sample 8 gave no figures, because after its third
pump deck 1.06 fC of q_d was left at ``diff_p035``, over the 1 fC that the
CI settings accept. The testbench now allows a fourth pump deck, and the
same sample run outside ``signoff sim`` with it (run
``build/run-spurc/s8_four``) gave -83.1 dBc, -83.6 dBc, -0.6 dB, -2.4 dB,
3.5 ps and 506 ps in the columns above, with 0.75 fC of q_d left (see
"Reference spur: the current probe held no sink pulse at slow").

Every table above predates the oscillator load on the transfer, the held
common mode and the swapped deck. The nominal samples at tt and slow were
then run with them at the CI settings (runs ``build/run-spurh/final2_tt``
and ``final2_slow``), and with the testbench before them on the same
schematic (runs ``build/run-spurh/base4_tt`` and ``base4_slow``). These
runs took the transfer to the control port. The spurs now take it to the
varactors, which lowers every spur in the table by the ratio of the two
transfers in section 1. That leaves the gain at tt as it is, because there
the worst spurs of both modes are fref lines at +0.35 V, and changes it at
slow, where they lie at different points. The figures are listed below in
dBc, dB, mV and fC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt
     - slow, before
     - slow
   * - ``diff_spur_dbc``
     - -83.1
     - -94.0
     - -80.7
     - -92.2
   * - ``inph_spur_dbc``
     - -84.4
     - -93.7
     - -78.4
     - -88.0
   * - ``spur_gain_db``
     - -1.3
     - 0.3
     - 2.4
     - 4.2
   * - ``spur_gain_center_db``
     - -14.5
     - -14.5
     - -5.8
     - -6.3
   * - ``cm_held_mv``
     - 0
     - -1.3
     - 0
     - 0.2
   * - ``cm_offset_mv`` over the conditions
     - not printed
     - -2.7 to -0.8
     - not printed
     - -3.8 to 1.8
   * - ``cm_slope_fc_per_mv``
     - not printed
     - -0.188
     - not printed
     - -0.189
   * - ``mismatch_fc`` over the conditions
     - -0.51 to -0.14
     - -0.26 to 0.09
     - -0.89 to 0.32
     - -0.76 to 0.30

The pump residues of the same two runs are listed below in nA, for pump 1
and pump 2 at each point.

.. list-table::
   :header-rows: 1

   * - Residue
     - tt, -0.35 V
     - tt, 0
     - tt, +0.35 V
     - slow, -0.35 V
     - slow, 0
     - slow, +0.35 V
   * - Source less sink (``pn_residue``)
     - 37.3, 144.9
     - 66.0, 75.8
     - 144.5, 24.2
     - 105.7, 73.0
     - 113.2, 156.3
     - 29.4, 170.0
   * - Up less down (``ud_residue``)
     - 8.7, 14.1
     - 3.7, 3.2
     - 23.1, 13.1
     - 34.0, 17.3
     - 1.7, 25.8
     - 71.8, 68.0

The worst spurs fell by 9 to 12 dB, mostly through the oscillator load, and
``ref_spur`` keeps about 50 dB of margin on these samples. The gain rose by
1.6 dB at tt and 1.8 dB at slow, which the CI settings do not resolve
(section 2), and stays far from 10 dB. The residues show the cause that the
design review names in DR-27. Each pump leaves a source pulse less a sink
pulse of 24 to 170 nA, which differential mode keeps, against an up pulse
less a down pulse of 2 to 72 nA, which in-phase mode keeps. At tt the
source less sink residue is largest on the line at 0.775 V (145 nA for
either pump), where the source stack has the least headroom, and at slow on
the line at 0.395 V (170 nA for pump 2), where the sink settles slowly.

The held common mode lay 1.3 mV under VDD/2 at tt and 0.2 mV over it at
slow, and the zero of every condition within 4 mV of VDD/2. Holding it cut
the q_c left at tt from between -0.51 and -0.14 fC to between -0.26 and
+0.09 fC. The settling runs of the loop ended 19 mV (tt) and 10 mV (slow)
under VDD/2 (design review, DR-33). The testbench finds where the pump's
feedback settles in lock, not how fast the loop gets there, and the
averager's time constant of about 2.4 µs is longer than those runs. Whether
their common mode had settled was not checked. The fast corner and the
mismatch samples were not run with the present testbench. The spur budget's
split-bias and single-pump fixtures were run once at tt, only to check that
they still run (runs ``build/run-spurh/var_split`` and ``var_pump1``), and
the budget of section 4 was not run again.

The clean-clone CI run of commit 4662ed0 ran the present testbench on 8
samples at each corner, with the transfer to the varactors, the pump's
2 MΩ averager, the varactor bias filter and the oscillator gain timed one
point a run. The worst samples are listed below. The gain of every sample
is listed in the spur mode gain note, which also explains why the
averager's 87 nA leak at ±0.35 V sets the in-phase spur.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``diff_spur_dbc``, worst
     - ``spur_gain_db``, worst
     - Samples at 10 dB or more
   * - tt
     - -90.7
     - 9.7
     - 7 of 8
   * - slow
     - -88.7
     - 7.2
     - 2 of 8
   * - fast
     - -86.7
     - 5.6
     - none

The averager's halves are now 10 MΩ again, every varactor well is in the
oscillator and the bench holds band code 4, the band nearest 6.4 GHz at tt
on the re-centred tank. Runs ``build/run-wells/spur2_tt``, ``spur3_slow``
and ``spur2_fast`` (8 samples a corner, schematic) give the worst figures
below. The leak falls to 15.3 to 18.2 nA at ±0.35 V, the in-phase lines
fall with it, and the gain of every sample lies under 10 dB; the spur mode
gain note lists each sample and what the row now measures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``diff_spur_dbc``, worst
     - ``spur_gain_db``, worst
     - Leak at ±0.35 V (nA)
     - CPU a sample (s)
   * - tt
     - -95.2
     - -3.2
     - 15.9
     - 120 to 124
   * - slow
     - -87.5
     - -14.2
     - 15.3
     - 128 to 151
   * - fast
     - -93.5
     - -4.8
     - 18.2
     - 129 to 139

6. Reference duty
=================

``make spur-duty`` runs VD = 0 in both modes at 49%, 49.8%, 50.2% and 51%
reference duty at tt on the nominal sample, at the CI settings. The results
(runs ``build/run-spur/duty_*``, schematic) are listed below with the
nominal duty from run ``build/run-spur/cmp_fast2``, whose oscillator was
the earlier one, so only its line amplitudes compare exactly.

.. list-table::
   :header-rows: 1

   * - Duty
     - ``skew_ps``
     - Differential fref line (nA, dBc)
     - In-phase fref line (nA, dBc)
     - Held-line differential line (nA)
     - Mode gain at VD = 0 (dB)
   * - 49%
     - 58.5
     - 60.7, -87.0
     - 10.1, -102.5
     - 986
     - -15.6
   * - 49.8%
     - 17.9
     - 30.3, -92.5
     - 7.1, -105.1
     - 300
     - -12.6
   * - 50.0%
     - 11.6
     - 22.7, -93.6
     - 5.0, -106.6
     - 138
     - -13.1
   * - 50.2%
     - -13.7
     - 17.1, -97.5
     - 0.9, -123.1
     - 19
     - -25.7
   * - 51%
     - -43.8
     - 13.6, -100.0
     - 1.3, -120.6
     - 486
     - -20.6

A duty error leaves each line a net charge of Icp times half the spacing
error (-2.6 fC at 49%). The first testbench read that charge from the held
lines as a fref line of 2 q fref, which gave the -60.3 dBc reported for
49% earlier. In the loop the common-mode feedback removes it, and what the
duty error leaves is a change of the pulse shape, -87.0 dBc at 49% and
-100.0 dBc at 51%. Both stay far inside the -42 dBc row, but the mode gain
at VD = 0 stays negative, so a user's reference within 1% cannot restore the
technique. A duty-cycle corrector is work beyond the specification.

7. Run time
===========

Each run prints ``cpu_s``, the CPU seconds of the run and its finished
children. In the clean-clone CI run of commit 4662ed0 a run of the present
testbench took 132 to 158 s. Every run listed here was made on a machine
shared with other jobs, and the CPU time of one deck grew by up to about 30%
with the load, so figures from different runs compare only roughly. The
decks of tt sample 1 are listed below in CPU seconds, with the earlier
schedule (run ``build/run-spur2/before_tt``, load about 3) and the short
schedule (run ``build/run-spur2/after_tt``, load about 5), on the schematic.

.. list-table::
   :header-rows: 1

   * - Deck
     - Earlier schedule
     - Short schedule
   * - Oscillator gain
     - 51.7 (reltol 1e-4)
     - 23.8 (reltol 1e-3)
   * - Line transfer
     - 6.7 (four decks)
     - 4.7 (one deck)
   * - Current probe, 2 periods
     - 25.3
     - 20.3
   * - Second pump deck
     - 99.4 (13 periods)
     - 56.5 (7 periods)
   * - Measured pump deck
     - 100.4 (13 periods)
     - 91.8 (12 periods)
   * - Whole run (``cpu_s``)
     - 288.4
     - 201.1

The whole runs are listed below with the figures of the same sample from
the earlier schedule, which are those of the last whole CI run (the
earlier schedule repeated them to every printed digit on tt samples 1 and
2 and slow samples 1 and 2). CPU is in seconds and the figures in dBc and
dB.

.. list-table::
   :header-rows: 1

   * - Sample
     - CPU before, after
     - ``diff_spur_dbc`` before, after
     - ``inph_spur_dbc`` before, after
     - ``spur_gain_db`` before, after
   * - tt, nominal
     - 293.6, 219.5
     - -81.6, -83.1
     - -85.0, -84.4
     - -3.4, -1.3
   * - tt, sample 1
     - 288.4, 201.1
     - -80.7, -79.6
     - -86.3, -86.2
     - -5.5, -6.6
   * - tt, sample 2
     - 293.2, 205.6
     - -80.6, -79.9
     - -83.6, -80.3
     - -3.0, -0.4
   * - fast, sample 1
     - not run, 210.5
     - -79.2, -79.5
     - -85.4, -85.6
     - -6.2, -6.1
   * - fast, sample 2
     - not run, 225.8
     - -80.1, -80.3
     - -84.7, -82.9
     - -4.6, -2.7
   * - slow, sample 1
     - 225.6, 211.5
     - -83.9, -83.6
     - -83.2, -83.5
     - 0.7, 0.1
   * - slow, sample 2 (a)
     - 237.6, 222.8
     - -81.4, -81.8
     - -82.6, -80.8
     - -1.1, 1.0
   * - slow, sample 3 (a)
     - not run, 222.8
     - -78.7, -79.9
     - -81.5, -75.1
     - -2.8, 4.8
   * - slow, sample 4
     - not run, 177.4
     - -78.1, -80.4
     - -82.1, -79.6
     - -4.1, 0.8
   * - slow, sample 5
     - not run, 171.6
     - -80.0, -80.5
     - -80.2, -84.1
     - -0.1, -3.6
   * - slow, sample 6
     - not run, 181.2
     - -79.6, -79.9
     - -82.4, -79.5
     - -2.8, 0.5
   * - slow, sample 7 (a)
     - not run, 275.3
     - -79.9, -79.6
     - -81.8, -69.3
     - -1.9, 10.3
   * - slow, sample 8 (a)
     - not run, 248.8
     - -83.3, -83.3
     - -83.3, -67.9
     - 0.0, 15.5

The runs are ``build/run-spur2/pair_before`` and ``pair_after`` (the
nominal sample, both at once), ``before_tt``, ``before_slow``,
``after_tt``, ``after_fast`` and ``after_slow``. The samples marked (a)
needed a further pass. The batch ran it over all six conditions, and it
was run again from the same second and measured decks with only the
conditions left (runs ``build/run-spur2/off/p3`` and ``off/p3s*``), which
gives the figures and the CPU listed. The slow batch ran with a load of 5
to 6 on the machine, when one measured deck took up to 94 s against 68 s
in ``before_slow``.

At the CI settings the figures are good to about 1 dB in differential mode
and a few dB in in-phase mode, so these changes do not come from the
schedule alone. On tt sample 1 with the earlier schedule, a largest step of
99 ps in place of 100 ps moved ``diff_spur_dbc`` by +0.49 dB and the 2 fref
line of ``diff_0`` by 4.8 dB, and 200 ps moved ``inph_spur_dbc`` by +2.2 dB.
Run at the delays that the short schedule found, which lie within 1.25 ps of
its own, the earlier measured deck moved ``diff_spur_dbc`` by +0.57 dB and
single fref lines by up to 2.5 dB (runs in ``build/run-spur2/off``). At slow
the lines of one sample moved by up to 10 dB between two measured decks that
both met the 1 fC limit. On slow sample 8 the measured deck gave an in-phase
line at ``inph_0`` of 247 nA (-67.9 dBc) where the added pass over all
conditions gave 31 nA, with q_d of 0.16 and -0.05 fC and delays 1.4 ps
apart, and slow sample 7 behaved alike. The cause was not found, and the
mode gains of 10.3 and 15.5 dB on those samples rest on it. Every sample
stays more than 35 dB inside ``ref_spur``, and ``spur_gain`` stays missed on
the worst sample at every corner.

The present testbench adds the common-mode step deck (2 periods at the CI
settings) beside the first pump deck, the swapped deck (6 periods) beside
the ``.ac`` deck, and the oscillator in the ``.ac`` deck, whose seven runs
change the held lines and links with ``alter`` rather than rebuilding the
circuit. The decks of the nominal tt sample, rerun two at a time on the
shared machine (decks in ``build/run-spurh/exp_cpu``), took the CPU seconds
listed below.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (s)
   * - Oscillator gain
     - 11.9
   * - Current probe, 2 periods
     - 8.7
   * - First pump deck, 7 periods
     - 21.4
   * - Common-mode step deck, 2 periods
     - 10.9
   * - Measured pump deck, 12 periods
     - 33.1
   * - Swapped deck, 6 periods
     - 17.6
   * - Line transfer, seven ``.ac`` runs
     - 4.5 (2.4 with the four runs before)

Each whole run was made right after a run of the testbench before the
change, from a copy of the committed tree, on the same netlist. The last
pairs took 80.0 and 107.1 s at tt (runs ``build/run-spurh/base4_tt`` and
``final2_tt``) and 84.2 and 109.3 s at slow (``base4_slow`` and
``final2_slow``), with a load of 3 to 9 on the machine. Earlier pairs gave
74.2 and 108.6 s and 83.2 and 114.5 s at tt, and 87.2 and 103.7 s and 83.1
and 139.1 s at slow (runs ``base3_*``, ``final_*``, ``base2_*`` and
``t2_*``, whose testbench lacked only the check of a flat slope and gave the
same figures). The growth lay between 19% and 67% with the load, about 40%
on average, and the decks above add about 30 s.

The known-answer case and ``make spur-compare`` run at the tight settings,
which the short schedule leaves unchanged. The case passed again with the
short schedule at +0.39 dB and a solved skew of 2.02 ps, in 1333 s of CPU
(run ``build/run-spur2/case_tight``). A run that needs a further pass adds
its own periods, about 7 s each. A pump deck of 18 periods at the tight
settings takes about 55 minutes.

The case also runs the common-mode step deck (3 periods at the tight
settings, beside its first pump deck) and the oscillator in the ``.ac``
deck, but not the swapped deck. With the present testbench it passed at
+0.30 dB with a solved skew of 2.02 ps and the lines held 2.6 mV under
VDD/2, in 584.5 s of CPU and 8 minutes on a lightly loaded machine (run
``build/run-spurh/case_tight``).
