cp_dual dump node ran to the rail
=================================

In the first version the common-mode amplifier added a one-sided trim of up
to half the sink current, and the dump buffer had a 10 µA tail. Once the
trim moved the sink 20 µA away from the source, the idle difference flowed
into the dump node, which the buffer could not hold, so the node rose to the
supply and the source cascode left saturation. Every up pulse then started
from a collapsed cascode and settled the common mode 70 mV low at tt. The
amplifier now returns the signed difference of its two halves into the sink
reference, so the nominal sink no longer depends on its tail, and the dump
buffer tail was raised to 30 µA.
