* ----------------------------------------------------------------------------
* drift_comp.sp      Clocked drift comparator on VCP-VCN
* ----------------------------------------------------------------------------

.subckt drift_comp vdd vss vcp vcn thp thn strobe out

* ----------------------------------------------------------------------------
* Isolation filters
* ----------------------------------------------------------------------------
* All four inputs get the same section so that the pairs see equal delays.
* The capacitor is kept small because each line carries two comparators and
* whatever they hang on it counts toward C2 of the loop filter.
XRfp   vcp   fp    vss  rppd w=0.5u l=192u b=0    ; 100 kOhm, 3 ns with the capacitor
XCfp   fp    vss   cap_cmim w=4.4u l=4.4u        ; 30 fF
XRfn   vcn   fn    vss  rppd w=0.5u l=192u b=0
XCfn   fn    vss   cap_cmim w=4.4u l=4.4u
XRtp   thp   tp    vss  rppd w=0.5u l=192u b=0
XCtp   tp    vss   cap_cmim w=4.4u l=4.4u
XRtn   thn   tn    vss  rppd w=0.5u l=192u b=0
XCtn   tn    vss   cap_cmim w=4.4u l=4.4u

* ----------------------------------------------------------------------------
* StrongARM latch with two input pairs
* ----------------------------------------------------------------------------
* The left branch carries vcp and thn, the right branch vcn and thp. At the
* threshold both branches hold one high and one low gate, so the trip point
* stays at VCP-VCN = THP-THN however far the inputs sit from mid-supply.
XMt    tail  strobe vss  vss sg13_lv_nmos w=4u l=0.13u ng=2    ; twice the pair width, pulls the sources down fast
XMi1   xl    fp    tail vss sg13_lv_nmos w=2u l=0.5u  ng=1     ; small gate, little kickback
XMi2   xl    tn    tail vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMi3   xr    fn    tail vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMi4   xr    tp    tail vss sg13_lv_nmos w=2u l=0.5u  ng=1

* cross-coupled pair
XMn1   dl    dr    xl   vss sg13_lv_nmos w=1u l=0.13u ng=1     ; minimum, decides in ns against a 320 ns strobe
XMn2   dr    dl    xr   vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1   dl    dr    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp2   dr    dl    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge while strobe is low
XMr1   dl    strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, 320 ns to precharge
XMr2   dr    strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr3   xl    strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; clears the pair drains too
XMr4   xr    strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* Inverters isolate the latch nodes, so that the stored state cannot load
* one side and bias the next decision. The NOR latch holds while both are low.
XMb1   dlb   dl    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; equal loads on dl and dr
XMb2   dlb   dl    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMb3   drb   dr    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb4   drb   dr    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1

XMs1   sa    drb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; minimum NOR, stacked pull-up
XMs2   q     qb    sa   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMs3   q     drb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs4   q     qb    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs5   sb    dlb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMs6   qb    q     sb   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMs7   qb    dlb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs8   qb    q     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMo1   out   qb    vss  vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives the route to the logic
XMo2   out   qb    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMo3   qd    q     vss  vss sg13_lv_nmos w=1u l=0.13u ng=1     ; dummy load, same as the output stage
XMo4   qd    q     vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends drift_comp
