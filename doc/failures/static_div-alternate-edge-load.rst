static_div: alternate clock edges saw different loads
=====================================================

With three matched stages on the 400 MHz net, div and divb were 1.9 ps off
from half a reference period with no mismatch at all. On one edge two stages
switched their outputs high and one low, and on the next edge the reverse, so
the clock edge itself differed between the div and the divb edges. A fourth
stage, a load only, now starts in the set state, so two outputs rise and two
fall on every edge. The offset fell to 0.02 ps.
