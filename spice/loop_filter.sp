* ----------------------------------------------------------------------------
* loop_filter.sp      Floating differential loop filter with two extra poles
* ----------------------------------------------------------------------------

.subckt loop_filter vcp vcn vcpo vcno vss

* ----------------------------------------------------------------------------
* Zero and integrating capacitor
* ----------------------------------------------------------------------------
* Rz halves
XRzp   vcp   zp    vss  rppd w=1u l=31.7u b=0      ; 8.2 kOhm, half of Rz, centres the bandwidth window
XRzn   vcn   zn    vss  rppd w=1u l=31.7u b=0

* C1 as anti-parallel halves, so each line carries one bottom plate
XC1a   zp    zn    cap_cmim w=77.4u l=77.4u       ; 9 pF, half of C1
XC1b   zn    zp    cap_cmim w=77.4u l=77.4u

* common-mode capacitors on the inner nodes
XCcp   zp    vss   cap_cmim w=25.8u l=25.8u       ; 1 pF
XCcn   zn    vss   cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Extra poles toward the oscillator
* ----------------------------------------------------------------------------
* The second section also takes the 40 fF route to the varactors. No
* floating C2 is placed, because the pump averager, the comparator inputs,
* the routes and these sections already put about 0.23 pF across the lines.
XR3p   vcp   e1p   vss  rppd w=1u l=29u b=0        ; 7.5 kOhm, phase margin at the highest Kvco
XC3p   e1p   vss   cap_cmim w=3.6u l=3.6u          ; 20 fF, small to spare C2
XR4p   e1p   vcpo  vss  rppd w=1u l=26.1u b=0      ; 6.75 kOhm, halved with R3 for the same reason
XC4p   vcpo  vss   cap_cmim w=2.5u l=2.5u          ; 10 fF plus the route

XR3n   vcn   e1n   vss  rppd w=1u l=29u b=0
XC3n   e1n   vss   cap_cmim w=3.6u l=3.6u
XR4n   e1n   vcno  vss  rppd w=1u l=26.1u b=0
XC4n   vcno  vss   cap_cmim w=2.5u l=2.5u

.ends loop_filter
