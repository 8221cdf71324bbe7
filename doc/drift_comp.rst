.. ----------------------------------------------------------------------------
.. drift_comp.rst      Drift comparator datasheet section
.. ----------------------------------------------------------------------------

================
Drift comparator
================

1. Design
=========

``drift_comp`` is a StrongARM latch with two NMOS input pairs. The left
branch carries ``vcp`` and ``thn``, and the right branch ``vcn`` and ``thp``,
so ``out`` is high when VCP - VCN > THP - THN. At the trip point both branches
hold one high and one low gate, and the decision does not depend on how far
the inputs sit from mid-supply. Every input passes through a 100 kΩ rppd and
30 fF cap_cmim section, which spreads the kickback of each strobe over a few
nanoseconds. Inverters buffer the latch outputs into a NOR set-reset latch,
so the stored state cannot bias the next decision.

Two instances are placed. The high instance takes ``thp`` and ``thn``
straight and trips at +0.35 V, and the low instance takes them swapped and
trips at -0.35 V. The strobe is the 100 MHz logic clock divided by 64.

2. Results
==========

The ``cmp`` testbench holds each instance on its own pair of lines and
searches VD over ten trials of three strobes each, with ``thp`` and ``thn``
from the bias block. The trip points follow the bias thresholds, which are
7/48 of VDD either side of ``vcm``. The results of ``signoff sim`` are
listed below, with the current of one instance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, high instance
     - Trip, low instance
     - Current
   * - tt
     - +0.3522 V
     - -0.3522 V
     - 0.09 µA
   * - slow
     - +0.3346 V
     - -0.3346 V
     - 0.09 µA
   * - fast
     - +0.3704 V
     - -0.3701 V
     - 0.12 µA
   * - ss, 1.14 V, -40 °C
     - +0.3355 V
     - -0.3355 V
     - 0.07 µA
   * - ff, 1.14 V, 105 °C
     - +0.3343 V
     - -0.3346 V
     - 0.18 µA

The comparator draws only switching current, far below the 0.05 mA that the
plan allows. Offset from device mismatch was not simulated.
