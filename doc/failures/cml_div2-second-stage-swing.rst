Second cml_div2 stopped at slow with a small tank swing
=======================================================

At the slow corner with 0.3 V a side from the tank, the 3.2 GHz stage stayed
balanced. Each latch tail is driven directly by one clock phase, so current is
steered only as far as the clock swing allows, and the first stage gave just
0.34 V peak to peak a side. The load resistors of both stages were lengthened
from 2.0 µm to 2.8 µm, which raised that swing to about 0.48 V, and the stage
then divided at the slow corner.
