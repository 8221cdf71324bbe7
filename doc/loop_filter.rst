.. ----------------------------------------------------------------------------
.. loop_filter.rst      Loop filter values and impedance check
.. ----------------------------------------------------------------------------

===========
Loop filter
===========

1. Design
=========

The filter is floating and differential, built from rppd resistors and
cap_cmim capacitors only. Rz is split into two 8.2 kΩ halves, one in each line.
C1 is made of two 9 pF halves in anti-parallel between the inner nodes, so each
line carries one bottom plate. A 1 pF capacitor from each inner node to vss
sets the common-mode capacitance and adds 0.5 pF across the lines, in
parallel with C1. Two rppd and cap_cmim sections in each line lead to the
oscillator inputs (``vcpo``, ``vcno``).

No floating C2 is placed. The capacitance across the lines comes from the
pump's common-mode averager, the comparator inputs, the routes and the pole
sections, and was measured at 0.226 pF with the whole line load in place.

The component values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Element
     - Value
     - Device
   * - Rz, each half
     - 8.2 kΩ
     - rppd, w = 1 µm, l = 31.7 µm
   * - C1, each half
     - 9 pF
     - cap_cmim, 77.4 µm square
   * - Ccm, each line
     - 1 pF
     - cap_cmim, 25.8 µm square
   * - First pole section
     - 7.5 kΩ, 20 fF
     - rppd l = 29 µm, cap_cmim 3.6 µm square
   * - Second pole section
     - 6.75 kΩ, 10 fF
     - rppd l = 26.1 µm, cap_cmim 2.5 µm square, plus the 40 fF route

Rz and both pole resistors were shortened from a first sizing of 10 kΩ,
15 kΩ and 13.5 kΩ to hold the bandwidth and margin rows over every band
code (loop bandwidth window note). Sections 2 and 3 below were worked and
run on that first sizing and have not been repeated on the present values.

2. Hand-worked impedance
========================

With C1e = C1 + Ccm/2 = 18.5 pF, the differential impedance between ``vcp``
and ``vcn`` is

.. math::

   Z(s) = \frac{1 + s R_z C_{1e}}
               {s (C_{1e} + C_2) \left(1 + s R_z \frac{C_{1e} C_2}{C_{1e} + C_2}\right)}

which places the zero at 430 kHz and, for C2 = 0.2 pF, the pole at 40.2 MHz.
The measured 0.226 pF moves the pole to 35.6 MHz, which costs about 0.5° of
phase at a 3 MHz crossover.

3. Check by ``.ac``
===================

The filter alone was driven differentially at tt with 45 fF on each output for
the route and the oscillator input. Its pole sections then add about 0.04 pF
across the lines, and the hand formula with that C2 is compared below.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Hand, \|Z\| (Ω)
     - Hand, phase
     - ``.ac``, \|Z\| (Ω)
     - ``.ac``, phase
   * - 100 kHz
     - 88 133
     - -76.9°
     - 88 113
     - -76.9°
   * - 430 kHz
     - 28 228
     - -45.1°
     - 28 289
     - -45.2°
   * - 1 MHz
     - 21 725
     - -23.6°
     - 21 739
     - -23.6°
   * - 3 MHz
     - 20 159
     - -9.0°
     - 20 166
     - -9.2°
   * - 10 MHz
     - 19 950
     - -5.3°
     - 19 840
     - -5.7°

With ``cp_dual``, both ``drift_comp`` instances and the routes of the top
level attached, the impedance at 1 MHz is 21 497 Ω at -24.9° against
21 501 Ω at -24.9° from the formula with C2 = 0.226 pF.

The transfer from the lines to the oscillator inputs is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Two ideal poles at 150 MHz
   * - Phase at 3 MHz
     - -2.25°
     - -2.29°
   * - Attenuation at 400 MHz
     - 14.6 dB
     - 18.2 dB
   * - -3 dB frequency
     - 82 MHz
     - 96 MHz

An RC ladder cannot place two equal real poles, so the sections were sized to
match the phase of two 150 MHz poles at the crossover. The attenuation at
2 fref is then 3.6 dB less than that of the ideal pair.

4. Filter bench
===============

The ``filter`` bench runs the model bench's filter fit alone: every inner
node is forced 5 mV off its neighbours, each resistor is read from its DC
current and each capacitor from the drive current of one ``.ac`` point at
10 MHz. It prints the zero 1/(2π Rz C1), which row ``filter_zero`` holds
between 0.39 and 0.74 MHz. That window is the spread of rppd and cap_cmim
over the three corners with 10% to spare on each side, so a resistor or
capacitor drawn at the wrong size leaves it. The figures below are from the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rz
     - C1
     - Zero
   * - tt
     - 16.43 kΩ
     - 18.00 pF
     - 0.538 MHz
   * - slow
     - 18.33 kΩ
     - 19.80 pF
     - 0.438 MHz
   * - fast
     - 14.67 kΩ
     - 16.20 pF
     - 0.670 MHz

The tt figures are from ``signoff sim`` of the bench (run
``build/run-coord2/filter_tt``). The slow and fast figures are the same fit
inside the ``model`` bench of the clean-clone CI run of commit 2f12e8b,
with the zero worked from its Rz and C1. With both Rz halves drawn half as
long (fault ``rz_half_length``) the bench read 0.871 MHz at slow and
1.326 MHz at fast.

