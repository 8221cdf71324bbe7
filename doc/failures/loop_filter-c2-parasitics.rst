Line parasitics exceeded C2
===========================

The first filter placed 50 fF floating and 27 fF in its pole sections, and
each comparator input had a 200 fF isolation capacitor. The capacitance across
the lines came to about 0.37 pF against the 0.2 pF of C2, most of it from the
comparators and from the end capacitance of the 10 MOhm rhigh averager in the
pump. The comparator sections were cut to 100 kOhm and 30 fF, the averager
bypass capacitors to 50 fF, the floating C2 was removed, and the pole
sections were moved to higher resistance, which leaves about 0.22 pF.
