.. ----------------------------------------------------------------------------
.. noise.rst      Phase noise and jitter estimate
.. ----------------------------------------------------------------------------

=================================
Phase noise and jitter estimate
=================================

1. Method
=========

ngspice has no periodic noise analysis, and its devices are silent in a
transient. Every noise figure of this section is therefore an estimate,
made from simulated sensitivities and from the device noise that ``.noise``
gives at frozen bias points. The figures come from the ``model`` bench
(``bench/model.sh``, functions in ``bench/fit.sh``) on the schematic, at the
corner's own temperature only. They are written on a log grid of 17 offsets
from 10 kHz to 100 MHz into the parameter file, and the phase-domain model
shapes them by the closed loop and integrates the jitter at 3.2 GHz from
10 kHz to 100 MHz.

The noise sources and the way each is estimated are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Estimate
   * - Oscillator
     - Impulse sensitivity function from 20 charge kicks of 5 fC across the
       tank in one transient, and the tank noise current from ``.noise`` at
       16 bias points of the cycle
   * - Pumps
     - ``.noise`` of the open-loop VD at the oscillator inputs with the pump
       switches held on and held off, weighted by the time in each state
   * - Filter resistors
     - The same runs, the parts of the filter resistors and of the comparator
       isolation resistors
   * - Bias
     - The same runs, the parts of the bias block, plus the noise of
       vbp_quiet - vbn_quiet at the varactor bias filter inside the
       oscillator
   * - Reference buffer, divider
     - Output noise of the last stage with its input held at the crossing,
       over the slew rate of that crossing

2. Oscillator
=============

Each charge kick is a 4 ps current pulse from ``tn`` into ``tp``. The
kicks are spaced 1.03 ns apart, so that they fall at phases about 0.59 of a
cycle apart and cover the cycle in steps of about 0.04. The phase step of
each kick is read from the delay of the zero crossings of ``tp - tn``
against a second run with the same breakpoints and no charge, between
0.7 ns after the kick and the next kick, when the amplitude has recovered.
This gives Γ(x)/q_max directly, so q_max is never estimated on its own.

The tank nodes are then held by voltage sources at 16 points of one cycle.
A noiseless behavioural source reads half the difference of the two holding
currents, which is the noise current across the tank. It is read at the
carrier, where the coil's series loss appears as its parallel equivalent,
and on the offset grid. The phase noise follows Hajimiri's formulation with
G = Γ/q_max:

.. math::

   \mathcal{L}(f) = 10 \log_{10}
   \frac{\langle G^2 S_w \rangle + \langle G \sqrt{S_{low}(f)} \rangle^2}
        {2 (2 \pi f)^2}

The first term is the white noise near the carrier and its harmonics, taken
with the noise at the carrier. The second term is the low-frequency noise,
flicker and thermal, that the mean of the ISF turns into phase noise. It
treats the low-frequency sources as one source, so that their modulation
over the cycle adds coherently, which can overstate it. Note that the
oscillator's supply and bias noise enter through the bias term of section 3,
not here.

3. Control path
===============

In lock each pump is on for the reset overlap of the phase detectors
(``pfd_reset_s``) in every reference period. The static phase error is taken
as zero, because the common-mode feedback removes the net charge. The loop
half is simulated at rest with the oscillator on the filter outputs and the
lines held at VDD/2 through large inductors, once with the four pump
switches held on and once held off. Each device's part of the VD noise is
weighted by the share of the period it spends in each state. The varactor
biases reach the tank in opposite senses to the control lines, so their
noise is counted as a VD noise of vbp_quiet - vbn_quiet, read at the
filter nodes inside the oscillator (oscillator section 1) and unfiltered
by the 5 kΩ coupling networks. The oscillator of that run is the testbench
fixture's, which has a bias block of its own, so the parts of both bias
blocks and of the filter's two resistors are counted.

4. Reference and divider
========================

The input of the output stage of ``ref_buf`` (node ``a2``) and of the
``div`` flip-flop in ``static_div`` (node ``m``) is held where the stage's
output crosses VDD/2, with the mux and the phase detectors as the load.
The output voltage noise over the slew rate of that crossing gives the
timing noise in s²/Hz. The held input hides every earlier stage, so the
figure counts the output stage alone.

5. Results
==========

The estimates below come from the ``model`` bench at tt on the schematic
of commit 8f8dc87 (``make model-params``, run ``build/run-bias/params/tt``),
band code 4, the code nearest 6.4 GHz at VD = 0. They are estimates from
simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity (estimate)
     - At 10 kHz
     - At 1 MHz
   * - Free-running phase noise at 6.4 GHz
     - -70.4 dBc/Hz
     - -111.8 dBc/Hz
   * - Open-loop VD noise, pumps
     - 2.2e-11 V²/Hz
     - 3.8e-16 V²/Hz
   * - Open-loop VD noise, filter resistors
     - 7.1e-16 V²/Hz
     - 7.2e-16 V²/Hz
   * - Open-loop VD noise, bias
     - 2.9e-13 V²/Hz
     - 1.9e-17 V²/Hz
   * - Reference buffer timing noise
     - 3.2e-32 s²/Hz
     - 3.4e-34 s²/Hz
   * - Divider timing noise
     - 7.6e-33 s²/Hz
     - 8.1e-35 s²/Hz

The measured ISF has an RMS value of 1.03e12 per coulomb (Γ/q_max) and a
mean of 2.6e10 per coulomb. The pumps are on for 3.4% of each reference
period (169 ps). Above the bias filter's corner (33 kHz) the bias term
falls by about 20 dB a decade. At 1 MHz it is 1.9e-17 V²/Hz, almost all of
it from vbp_quiet - vbn_quiet, against 1.5e-14 V²/Hz at the unfiltered
bias outputs before the filter. The oscillator's own noise at that offset
is worth about 9e-17 V²/Hz of VD at the fitted Kvco.

The jitter from 10 kHz to 100 MHz at 3.2 GHz, integrated by the model, is
listed below for each corner. Every figure is a model estimate from the
schematic's block fits, not a transient result. Before the filter the
figures come from the model bench at tt on the schematic of commit
016a2b3 and, at slow and fast, from the clean-clone CI run of commit
5dabd1c.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 44

   * - Corner
     - Jitter (ps)
     - Before the filter (ps)
     - Run
   * - tt
     - 0.304
     - 1.049
     - ``build/run-bias/params/tt`` (before, ``build/run-bias/base_model_tt``)
   * - slow
     - 0.394
     - 1.13
     - ``build/run-bias/model2_slow``
   * - fast
     - 0.233
     - 0.81
     - ``build/run-bias/model2_fast``

At tt the closed-loop phase noise by source integrates, by hand from the
table of ``pll_model noise``, to 0.23 ps from the filter resistors,
0.17 ps from the pumps, 0.085 ps from the oscillator, 0.047 ps from the
reference buffer, 0.039 ps from the bias and 0.023 ps from the divider.
Before the filter the bias alone gave 1.0 ps. The bias lies under the
oscillator's own noise above about 0.5 MHz and at least 10 dB under the
total at every offset. The phase noise by source at tt is plotted in
``doc/img/noise.png`` (``make plots PLOTS_RUNS='--only noise'``, from
``pll_model noise`` on the parameter case in ``tests/cases``, which
``make model-params`` regenerated in the run above).

On the same design the oscillator's own estimate is 0.5 dB higher at 1 MHz
and 1.7 dB higher at 10 kHz than before the filter (-112.3 and
-72.1 dBc/Hz in run ``build/run-bias/base_model_tt``), because the ISF's
RMS rose from 9.7e11 and its mean from -1.7e8 per coulomb. The ISF testbench
starts from a kicked tank, and the cause of the change was not isolated.

6. Caveats
==========

The figures are estimates and carry the following limits:

* The cyclostationary noise is sampled at 16 frozen bias points, and the
  ISF is interpolated linearly between 20 kicks.
* Device noise at the carrier's harmonics is taken equal to that at the
  carrier.
* The pump noise takes no account of the switching edges themselves.
* The reference and divider figures count only the output stage.
