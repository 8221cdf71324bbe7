* ----------------------------------------------------------------------------
* coil.sp      Differential pi model of the tank coil
* ----------------------------------------------------------------------------
* The PDK has no inductor model, so this block uses ngspice's own L, R and C.
* The series resistor is fixed at wL/Q for Q = 10 at 6.4 GHz.

.subckt coil p n sub

* series branch
Lp   p   mid  0.5n        ; half of the 1.0 nH differential inductance
Rp   mid cen  2.01        ; half of 4.02 ohm, Q = 10 at 6.4 GHz
Rn   cen mid2 2.01
Ln   mid2 n   0.5n

* substrate capacitance
* About 6000 um2 of top-metal trace (a 10 um wide, 600 um long octagon) over
* several microns of oxide gives roughly 25 fF, split between the two sides.
Csp  p   sub  12.5f
Csn  n   sub  12.5f

.ends coil
