skew_dff: charge sharing slowed the falling output
=================================================

With the data-gated device on top of the precharged stage, the falling n2
node pulled the floating n1 node from 1.34 V to 0.76 V through the gate of
that device. The pull-down then weakened and the falling output took 430 ps
after the clock. The clocked device was moved to the top of the stack and the
input stage was widened, which brought the falling output to 185 ps before
the output stage was resized for the PFD reset.
