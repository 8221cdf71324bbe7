lc_vco: temperature drift at fast breaks the drift ramps
========================================================

Row ``drift_hold`` calibrates at one temperature extreme with the code
residual forced to half a step plus one count (about 52 MHz), then ramps to
the other extreme. At fast the model lost lock on the ramp from 105 to
-40 °C with the negative residual: VD had to reach +0.371 V, beyond the
comparators' 0.352 V, and the drift flag stepped the band. The oscillator at
fast rose by 67 MHz from -40 to 105 °C at code 2 and VD = 0, against 12 MHz
at tt and -11 MHz at slow, and Kvco at positive VD is lowest at fast (about
300 MHz/V). The first attempt, the loop gain change of the bandwidth note,
left the case failing.

Cause
-----

The frequency at code 2 (fast) or at the code picked at tt and slow was
simulated at -40 and 105 °C in the oscillator fixture, once as designed and
once with ``vbn`` and ``vbp`` held at their -40 °C values by bench sources.
This splits the drift into the tank's own part and the part from the
varactor bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, as designed (MHz)
     - Drift, bias held (MHz)
     - Part from the bias (MHz)
   * - tt
     - +12.1
     - -18.4
     - +30.5
   * - slow
     - -10.7
     - -51.3
     - +40.6
   * - fast
     - +67.4
     - +42.3
     - +25.1

The varactor bias offsets ``vbn`` and ``vbp`` from ``vcm`` by the Vgs of a
replica finger at 20 µA. That density lies below the zero temperature
coefficient point, so Vx fell by 32 to 48 mV over the range and raised the
frequency at every corner. At fast, where the tank's own drift is already
positive, the two added up.

Fix
---

A DC sweep of the replica at 20 µA over width gave a Vgs that is flat
within 3 mV from -40 to 105 °C at every corner for 0.8 µm (2 µm had fallen
by 37 to 39 mV). Both replicas are now 0.8 µm wide, and the offset
resistors were shortened from 42 and 41 µm to 30.6 and 29.6 µm, so that
``vbn`` at tt and 27 °C stays within 1 mV of the first design (0.8753
against 0.8750 V, and 0.2 MHz lower). With the resistors at 31 and 30 µm
the same fixture gave a fast drift of +42.6 MHz and a slow drift of -32.9
MHz. The replicas still follow the varactor threshold over process. The
figures of the drift ramps at every corner are those of the ``model``
bench, listed in the datasheet.
