.. ----------------------------------------------------------------------------
.. vd_preset.rst      VD preset levels datasheet section
.. ----------------------------------------------------------------------------

================
VD preset levels
================

1. Design
=========

``vd_preset`` gives the pump's preset switches their two levels, so the loop
closes with VD already near the value that the chosen band needs. The
controller's two's complement code k (``c3`` to ``c0``, ``c3`` the sign)
sets

.. math::

   V_{prep} = \frac{V_{DD}}{2} + k \frac{V_{DD}}{96}, \qquad
   V_{pren} = \frac{V_{DD}}{2} - k \frac{V_{DD}}{96}

so the preset VD is k·VDD/48, 25 mV a step at 1.2 V. Codes -8 to 7 are
decoded, and the controller uses -7 to 7.

The levels come from a string of 96 equal rppd units (w = 1 µm,
l = 5 µm) of its own between ``vdd`` and ``vss``, so the thresholds of
``bias`` carry no extra load. Its 17 taps lie 16 units apart in the middle,
with 40 units at each end. Each end is a chain of the same unit, because a
unit's contacts add about 5 % to its resistance and one long end resistor
would stretch every step by as much. The string draws 9.2 µA at tt.

Two binary trees of transmission gates, 16 leaves each, pass one tap to
each output. The leaf index is the offset-binary code {~c3, c2, c1, c0}.
Leaf i of the ``prep`` tree is tap i - 8 and leaf i of the ``pren`` tree is
tap 8 - i. Each code bit is buffered by two local inverters, which drive
both trees with the bit and its complement. A level passes four gates in
series and then the pump's preset switch. At ss, 1.14 V and -40 °C both
devices of a gate are near threshold around VDD/2, so the gates are
24 µm wide for each device.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``c0`` to ``c3``
     - in
     - Code k from the controller, CMOS, ``c3`` the sign
   * - ``prep``
     - out
     - VDD/2 + k·VDD/96 to the preset switch of ``vcp``
   * - ``pren``
     - out
     - VDD/2 - k·VDD/96 to the preset switch of ``vcn``

2. Levels
=========

The ``preset`` testbench runs the block with ``cp_dual`` in preset, the
loop filter and ``bias`` as in the loop, and reads both outputs at every
code from the operating point. The code enters through 1 kΩ and a 40 fF
route. The testbench prints the mean of VD/k (``step_mv``), the largest
error of VD against k·VDD/48 (``step_error_mv``), the largest offset of
the output mean from the ``vcm`` of ``bias`` (``centre_error_mv``), the
smallest step between neighbouring codes and the string current. The
results of ``signoff sim`` on the schematic, at the three corners and at
the other end of the temperature range for slow and fast, are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Largest VD error
     - Centre against ``vcm``
     - Smallest step
     - String current
   * - tt
     - 24.986 mV
     - 0.184 mV
     - -1.62 mV
     - 24.963 mV
     - 9.23 µA
   * - slow
     - 23.732 mV
     - 0.213 mV
     - -0.62 mV
     - 23.710 mV
     - 7.94 µA
   * - slow, -40 °C
     - 23.735 mV
     - 0.146 mV
     - -1.48 mV
     - 23.727 mV
     - 8.06 µA
   * - fast
     - 26.234 mV
     - 0.202 mV
     - -1.60 mV
     - 26.209 mV
     - 10.77 µA
   * - fast, 105 °C
     - 26.223 mV
     - 0.318 mV
     - -0.82 mV
     - 26.190 mV
     - 10.77 µA

The step is VDD/48 within 0.1 % at every corner, and VD rises with k at
every code. The centre sits below ``vcm`` because the divider of ``bias``
has its enable switch at the foot, which lifts ``vcm`` by about 1.6 mV. At
105 °C the leakage of the wide gates lifts the string's own centre by
about 1.3 mV, which brings the two closer.

3. Settling
===========

The same testbench steps the code from 0 to +7 and from 0 to -7 with
50 ps edges and reads the time from the step until VD comes within 1 mV of
its final value, both on the lines (``vcp`` - ``vcn``) and on the filter's
inner nodes. The final value is the mean over the last microsecond of
15 µs after the step, and the run fails if either mean moved by more than
50 µV from the microsecond before. The pumps are off and the preset is
asserted, as the sequencer holds them before closure. The varactor inputs
are left out, because they add about 0.5 pF a side against the 18 pF of
C1. The times are listed below in µs, and the two signs agree within 3 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lines, 0 to +7
     - Inner nodes, 0 to +7
     - Final VD at +7
   * - tt
     - 3.29
     - 3.68
     - 174.82 mV
   * - slow
     - 4.30
     - 4.78
     - 166.03 mV
   * - slow, -40 °C
     - 5.47
     - 5.91
     - 166.06 mV
   * - fast
     - 2.54
     - 2.86
     - 183.57 mV
   * - fast, 105 °C
     - 2.51
     - 2.84
     - 183.47 mV

The controller waits 10.24 µs after it chooses the code, so the slowest
case leaves more than 4 µs in hand. Most of the path resistance is Rz and
the string between the two taps. In hand runs of the same circuit at ss,
1.14 V and -40 °C, the lines took about 3.5 µs with 200 µm gates and
preset switches of 80 µm and 160 µm, and 4.3 µs with preset switches
four times as wide as the pump's own (2 µm and 4 µm).
