* ----------------------------------------------------------------------------
* spur_cp.sp      Both pumps on held lines, one shared bias
* ----------------------------------------------------------------------------
* The lines are held by the wrapper's sources Vhp and Vhn, so each source
* current is the pump's short-circuit output current. The filter enters only
* through the transfer from the .ac deck.

xcp     vdd 0 up1 dn1 up2 dn2 vcp vcn vcm ib_cp en cp_pre vcm vcm cp_dual
Vpre    cp_pre  0 0
