Second cml_div2 stayed balanced at fast, hot and low supply
===========================================================

At ff, 105 °C and 1.14 V with 0.3 V a side from the tank, the 3.2 GHz stage
sat at its balance point even at 6.4 GHz, and a 0.28 V kick on one output
decayed back to it. The first stage gave only 0.37 V peak to peak a side, so
the clocked tails of the second stage were steered by about 0.13 V, and the
6 µm hold pairs then had too little loop gain. Longer first-stage loads and
wider tails did not help. The hold pairs of both stages were widened to 9 µm,
after which the chain divides at 6.4 and 6.8 GHz at that point.
