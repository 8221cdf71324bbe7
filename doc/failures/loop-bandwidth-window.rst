Loop: bandwidth and phase margin outside their window
=====================================================

The closed-loop bandwidth must stay between 2.8 and 5.2 MHz, with at least
55 degrees of phase margin, at every code that the band search can choose,
over VD from -0.35 to +0.35 V and in both modes. All figures below are from
the phase-domain model on block fits of the schematic (``model`` bench).

First design
------------

With 75 µA a pump, Rz of 20 kΩ and extra-pole sections of 15 and 13.5 kΩ,
the model bench gave the figures below (clean-clone sign-off run of commit
d97c6c9). The highest bandwidth and the least margin came at the same point,
VD = -0.35 V, where Kvco is highest. There the crossover of 2.6 MHz lies close
enough to the second extra pole (the 13.5 kΩ section into the varactor
input, about 0.55 pF) that this pole took about 15 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least bandwidth (MHz)
     - Greatest bandwidth (MHz)
     - Least margin (deg)
   * - tt
     - 3.62
     - 5.37
     - 53.1
   * - slow
     - 3.82
     - 5.23
     - 51.4
   * - fast
     - 3.68
     - 5.31
     - 54.9

Second attempt: pump current and extra poles
--------------------------------------------

The Kvco spread over codes and VD (about 1.5 : 1) fits the 1.86 : 1 window,
so the window was missed on its centring and not on its width. Scaling the
pump currents and the extra-pole resistors in the model's parameter files
of all three corners showed that the resistors set the margin and the
current sets the bandwidth. The pumps went from 15 to 14 unit fingers
(70 µA), and both extra-pole resistors were halved (7.5 and 6.75 kΩ). The
model bench at tt then gave 3.17 to 4.96 MHz and 61.2 degrees, with a
jitter estimate of 1.03 ps (``make model-params``, commit 78974d8).

The same change run with the zero-temperature bias of the varactors (see
the oscillator drift note) gave 5.22 MHz at fast, where the band search now
also picks code 1 at 105 °C, whose Kvco at VD = -0.35 V is the highest of
that corner.

Third attempt: Rz
-----------------

The model on the parameter files of that run showed that trimming Rz by
4.5% centres the window over the corners (fast 2.93 to 4.95 MHz, tt 3.02 to
4.74 MHz) and raises the least margin slightly, because the crossover moves
away from the extra poles. Both Rz halves went from 38.7 to 37 µm. The
model bench then gave 3.04 to 4.72 MHz at tt, 3.25 to 4.74 MHz at slow and
2.97 to 4.96 MHz at fast, with 60.3 degrees or more (commit 274c838, runs
``build/run-model/v3``).

Fourth attempt: the oscillator fit read Kvco low
------------------------------------------------

Those figures rested on a fit that read Kvco low. The oscillator fit
stepped VD every 2.5 ns inside one transient, and each VCN step kicks vbp
through the B varactors, which recovers over about 100 ns (see the lc_vco
vbp recovery note). At tt and code 4 the fit gave 349 MHz/V between
-0.35 and -0.175 V, where a ``vco`` run with 60 ns of settling after each
VD step gave 430 MHz/V. The fit now makes one run for each control point
from its own operating point, and gives 428 MHz/V there (run
``build/run-model/v4/tt``).

With the settled Kvco the model bench gave 3.54 to 5.45 MHz at tt, 3.66 to
5.57 MHz at slow and 3.43 to 5.77 MHz at fast, with at least 58.2 degrees
(runs ``build/run-model/v4``, ``v4_slow`` and ``v4_fast``). The ratio of
5.77 to 3.43 still fits the window, so only the centre moved. Scaling Rz
by 0.857 in those parameter files gave 3.03 to 4.60 MHz at tt, 3.11 to
4.73 MHz at slow and 2.99 to 4.87 MHz at fast, with at least 60.4 degrees,
and every drift ramp held. Both Rz halves went from 37 to 31.7 µm. The
figures of the ``model`` bench on this design are those of the CI run
listed in the datasheet.
