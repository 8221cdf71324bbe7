pfd: reset pulse far too wide
=============================

The first PFD built its reset from the flip-flops' qb outputs through a NOR,
two delay inverters and a NOR-inverter pair. The up and dn overlap was 450 ps
at tt, of which the flip-flop's own reset path (n2 falling against the
clocked pull-down) was 160 ps. The delay inverters were removed, the
coincidence gate now takes up and dn directly into a NAND, the reset driver
is a second NAND, the set device in series with the output-stage pull-up was
removed and that pull-up widened. The overlap is now 170 ps at tt.
