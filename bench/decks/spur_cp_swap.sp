* ----------------------------------------------------------------------------
* spur_cp_swap.sp      Both pumps with each pump's inputs swapped
* ----------------------------------------------------------------------------
* As spur_cp.sp, but up1 drives the dn1 input and dn1 the up1 input, and
* likewise for pump 2. The route loads on the detector outputs stay as they
* are in spur_pump.sp.

xcp     vdd 0 dn1 up1 dn2 up2 vcp vcn vcm ib_cp en cp_pre vcm vcm cp_dual
Vpre    cp_pre  0 0
