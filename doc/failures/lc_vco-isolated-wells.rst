lc_vco: isolated wells of varactor pair B lower the bands
========================================================

The bodies of XVB1 and XVB2 sit on the tank-side coupling nodes sb1 and
sb2, so each device needs an isolated p-well of its own. The wells were
missing from the schematic, as were those of the two varactor replicas in
``bias``. Drawn as the PDK's ``isolbox`` of 24 µm by 9 µm with the n-ring
at VDD, each well adds its p-well to n-ring junction to its coupling node.
From the model's junction parameters that is about 0.13 pF at the working
reverse bias of about 0.9 V, next to a varactor of similar size behind
1.5 pF of coupling. The n-ring to substrate junction sits on the supply and
does not load the tank.

With the wells on the tank as it was, the bands fell by about 5% and the
top band at fast missed the specification's 6.56 GHz. Pair B also lost
about a tenth of its tuning against pair A. Before the wells a +50 mV
common step lowered the frequency, and with them it raised it, so the
first-order part of the common shift no longer cancelled. The figures
below are from the schematic, runs ``vco_wells0_CORNER`` and
``vcocm_wells0_CORNER``. These runs and the trial runs named below were made
in a working folder outside the build that was not kept, so only the
figures recorded here remain of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - band_low (GHz)
     - band_high (GHz)
     - Kvco, code 4, VD = 0 (MHz/V)
     - cm_ratio
   * - tt
     - 5.7869
     - 6.6258
     - 334.4
     - 0.0900
   * - slow
     - 5.8093
     - 6.7751
     - 392.5
     - 0.0981
   * - fast
     - 5.7003
     - 6.3994
     - 281.5
     - 0.0827

Over the first six mismatch samples at tt the ratio read 0.0815 to 0.0962
(the other two were not run).

The fixed capacitors XCF1 and XCF2 (9 µm square, about 0.12 pF a side)
were removed, which raises every band by about 5%. A first try that also
widened XCB1 and XCB2 from 31.6 µm to 35 µm (1.84 pF) left pair B 4% short
of pair A, with a ratio of 0.0672 at tt (run ``vcocm_it1_tt``), because a
larger coupling capacitor also lets more swing onto the varactor. Each B
varactor was then given one finger more (42 µm, 21 fingers), with its well
widened to 25 µm for the longer row. The ratio fell to 0.0402 at tt and
0.0124 at fast on 24 µm wells (runs ``vcocm_it2_tt`` and
``vcocm_it2_fast``). The final design widens each B well to 25 µm. Its
figures are in the oscillator section, section 4.1.
