.. ----------------------------------------------------------------------------
.. loop-band-residual-hump.rst      Closure at VD = 0 missed the lock bound
.. ----------------------------------------------------------------------------

loop: closure at VD = 0 missed the lock bound at the worst band residual
========================================================================

What was seen
-------------

The settling runs at the band search's own residual passed at tt and fast
and missed at slow. With the behavioural oscillator's f0 set to 6.4 GHz plus
and minus half a band step plus one count (51.8 MHz at tt, 58.2 MHz at
slow), and everything else as in the clean-clone CI run of commit 2d4675e,
the settling deck gave the peaks below, read by the lock rule that takes the
largest error after the error first stops falling. The runs were made by
hand from that CI run's settling decks, outside the repository.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual
     - Closure error
     - Peak
   * - tt
     - +51.8 MHz
     - +849 ps
     - -532 ps at 220 ns
   * - tt
     - -51.8 MHz
     - +845 ps
     - +853 ps at 5 ns
   * - slow
     - +58.2 MHz
     - +1138 ps
     - -569 ps at 205 ns
   * - slow
     - -58.2 MHz
     - +1138 ps
     - +1139 ps at 5 ns

Cause
-----

The pump's preset tied both lines to vcm, so the loop closed at VD = 0 with
the chosen band's whole residual. Against the runs at the bands' own
residuals (+12 and +26 MHz), the overshoot grows by about 7.7 ps a MHz, as
Δf/f/(ωn e) predicts with ωn near 7·10⁶ s⁻¹. Below 6.4 GHz the error first
grows from its closure value, so the closure error itself is the peak.

Fix
---

The controller keeps the signed residual count of the chosen code and
presets VD to k·VDD/48, with k = -round(r·G/64) limited to ±7 and
G = 21 at reset. A new block, ``vd_preset``, makes the levels from its own
resistor string, and the pump's preset switches now tie the lines to them
instead of to vcm. The quantisation leaves at most 12.5 mV of VD, about
5.5 MHz at the highest Kvco, and the spread of Kvco over the corners about
10 MHz at the worst residual.
