#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# clk.sh      Reference, divider, mux and PFD timing bench
# ----------------------------------------------------------------------------
source bench/lib.sh

HALF=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The 800 MHz clock is delayed so that div reaches the PFDs close to ref, as
# in lock. Its first edge takes the divider's release and the second starts
# the count. Edges are read after 5 ns, once the divider runs.

# figures of the differential run alone
extra() {
  [ "$1" = 0 ] || return 0
  cat <<LINES
meas tran c100_a  when v(clk100)=$HALF cross=1 td=1n
meas tran c100_b  when v(clk100)=$HALF cross=3 td=1n
meas tran i_avg   avg i(vdd) from=5n to=10n
let refbuf_skew = (t_refb-t_ref-2.5e-9)*ps
let div_skew = (t_divb-t_div-2.5e-9)*ps
let ref_path_skew = (t_up2-t_up1-2.5e-9)*ps
let div_path_skew = (t_dn2-t_dn1-2.5e-9)*ps
let lock_offset = (t_dn1-t_up1)*ps
let overlap = ((u3b-u3a)+(d3b-d3a))/2*ps
let offset0 = ((u3b-u3a)-(d3b-d3a))*ps
let pulse50 = ((u4b-u4a)-(d4b-d4a))*ps
let clk100_mhz = 1e-6/(c100_b-c100_a)
let power_mw = -i_avg*$SIGNOFF_VDD*1e3
print refbuf_skew div_skew ref_path_skew div_path_skew lock_offset overlap offset0 pulse50 clk100_mhz power_mw
LINES
}

deck() {
  local inphase=$1 STOP=12n
  [ "$inphase" = 0 ] || STOP=9n
  cat <<DECK
* clk bench, inphase=$inphase
$(header)
.include $STDCELL

.param period=5n edge=30p
.param fast=1.25n fastdelay=4.5105n
.param offset=50p

* supplies
Vdd     vdd   0 {vdd}
Vddt    vddt  0 {vdd}
Vinph   inph  0 {$inphase*vdd}

* reference, 50 ohm source at 50.0% duty
Vref    refs  0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rref    refs  refin 50

* 800 MHz clock
Vfast   fasts 0 pulse(0 {vdd} {fastdelay} {edge} {edge} {fast/2-edge} {fast})
Rfast   fasts fastin 50

* divider reset, then the shared PFD reset as at loop closure, once the
* divider runs
Vrst    rst_n 0 pwl(0 0 0.27n 0 0.3n {vdd})
Vprst   prst  0 pwl(0 {vdd} 4.5n {vdd} 4.53n 0)

* chain under test
Xbuf    vdd 0 refin ref refb clk100 rst_n dstart ref_buf
Xdiv    vdd 0 fastin rst_n div divb fb_clk static_div
Cdstart dstart 0 40f
Xmux    vdd 0 ref refb div divb inph r1 d1 r2 d2 pfd_mux
Xpfd1   vdd 0 r1 d1 prst up1 dn1 pfd
Xpfd2   vdd 0 r2 d2 prst up2 dn2 pfd

* next-stage loads: pump switch gates and route, logic clock pins
Cup1    up1    0 30f
Cdn1    dn1    0 30f
Cup2    up2    0 30f
Cdn2    dn2    0 30f
Cfb     fb_clk 0 25f
Cc100   clk100 0 25f
Cwr     ref    0 20f
Cwrb    refb   0 20f
Cwd     div    0 20f
Cwdb    divb   0 20f

* PFD with known phase offsets, own supply
Vrt0    rt0s  0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vrt1    rt1s  0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vdt0    dt0s  0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vdt1    dt1s  0 pulse(0 {vdd} {1n+offset} {edge} {edge} {period/2-edge} {period})
Rrt0    rt0s  rt0 50
Rrt1    rt1s  rt1 50
Rdt0    dt0s  dt0 50
Rdt1    dt1s  dt1 50
Xpfd3   vddt 0 rt0 dt0 prst up3 dn3 pfd
Xpfd4   vddt 0 rt1 dt1 prst up4 dn4 pfd
Cup3    up3   0 30f
Cdn3    dn3   0 30f
Cup4    up4   0 30f
Cdn4    dn4   0 30f

.options method=trap reltol=1e-4
.tran 2p $STOP

.control
run
meas tran t_ref   when v(ref)=$HALF    rise=1 td=5n
meas tran t_refb  when v(refb)=$HALF   rise=1 td=7.5n
meas tran t_div   when v(div)=$HALF    rise=1 td=5n
meas tran t_up1   when v(up1)=$HALF    rise=1 td=5n
meas tran t_dn1   when v(dn1)=$HALF    rise=1 td=5n
meas tran t_up2   when v(up2)=$HALF    rise=1 td=5n
meas tran t_dn2   when v(dn2)=$HALF    rise=1 td=5n
meas tran t_divb  when v(divb)=$HALF   rise=1 td=\$&t_div
meas tran u3a     when v(up3)=$HALF rise=1 td=5n
meas tran u3b     when v(up3)=$HALF fall=1 td=\$&u3a
meas tran d3a     when v(dn3)=$HALF rise=1 td=5n
meas tran d3b     when v(dn3)=$HALF fall=1 td=\$&d3a
meas tran u4a     when v(up4)=$HALF rise=1 td=5n
meas tran u4b     when v(up4)=$HALF fall=1 td=\$&u4a
meas tran d4a     when v(dn4)=$HALF rise=1 td=5n
meas tran d4b     when v(dn4)=$HALF fall=1 td=\$&d4a
let ps = 1e12
let path_skew = ((t_up2-t_dn2)-(t_up1-t_dn1))*ps
print path_skew
$(extra $inphase)
quit
.endc
.end
DECK
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
deck 0 > clk_diff.sp
deck 1 > clk_inphase.sp
spice clk_diff.sp
spice clk_inphase.sp

value() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; exit }' "$2"; }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
printf 'refbuf_skew_ps = %s\n'    "$(value refbuf_skew clk_diff.log)"
printf 'div_skew_ps = %s\n'       "$(value div_skew clk_diff.log)"
printf 'ref_path_skew_ps = %s\n'  "$(value ref_path_skew clk_diff.log)"
printf 'div_path_skew_ps = %s\n'  "$(value div_path_skew clk_diff.log)"
printf 'diff_skew_ps = %s\n'      "$(value path_skew clk_diff.log)"
printf 'inphase_skew_ps = %s\n'   "$(value path_skew clk_inphase.log)"
printf 'lock_offset_ps = %s\n'    "$(value lock_offset clk_diff.log)"
printf 'reset_overlap_ps = %s\n'  "$(value overlap clk_diff.log)"
printf 'pulse_offset_ps = %s\n'   "$(value offset0 clk_diff.log)"
printf 'pulse_50ps_ps = %s\n'     "$(value pulse50 clk_diff.log)"
printf 'clk100_mhz = %s\n'        "$(value clk100_mhz clk_diff.log)"
printf 'power_mw = %s\n'          "$(value power_mw clk_diff.log)"
