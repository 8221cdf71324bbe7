#!/bin/bash
# ----------------------------------------------------------------------------
# vcocm.sh      Common-mode rejection of the varactor pair
# ----------------------------------------------------------------------------
source bench/lib.sh

# Control steps in mV on (VCP, VCN) about VDD/2, one segment each. The base
# point is repeated last and any slow drift between the two is removed by
# linear interpolation.
steps_p=(0  50 -50 25 50  0 0)
steps_n=(0  50 -50 -25 0 50 0)
names=(base cm_p cm_n dm vcp_alone vcn_alone base_end)
t_start=40       # ns, start-up and four time constants of the bias nodes
t_settle=15      # ns, after each step
cycles=40        # whole tank cycles timed at each point

n=${#names[@]}
seg=$(( t_settle + 7 ))
t_stop=$(( t_start + 7 + (n - 1) * seg ))

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
{
  echo "* vcocm bench, code 3"
  header
  cat <<DECK
.param vdd_core={vdd}
vddc  vddc 0 {vdd_core}
vdda  vdda 0 {vdd_core}
ven   en   0 {vdd_core}
vb0   b0   0 {vdd_core}
vb1   b1   0 {vdd_core}
vb2   b2   0 0
DECK
  pwl_p="0 {vdd_core/2}" pwl_n="0 {vdd_core/2}"
  for (( k = 1; k < n; k++ )); do
    t=$(( t_start + 7 + (k - 1) * seg ))
    pwl_p+=" ${t}n {vdd_core/2+${steps_p[k-1]}m} ${t}.05n {vdd_core/2+${steps_p[k]}m}"
    pwl_n+=" ${t}n {vdd_core/2+${steps_n[k-1]}m} ${t}.05n {vdd_core/2+${steps_n[k]}m}"
  done
  echo "vcp   vcp  0 pwl($pwl_p)"
  echo "vcn   vcn  0 pwl($pwl_n)"
  cat <<DECK

* oscillator, coil and first divider
xcoil tp tn 0 coil
xvco  vddc 0 tp tn vcp vcn vbp vbn b0 b1 b2 lc_vco
xdiv  vdda 0 tp tn op on ib_div1 cml_div2
cop   op 0 10f
con   on 0 10f

* bias block, unused outputs into stand-in mirror diodes
xbias vdda 0 en ib_cp ib_div1 ib_div2 ib_buf1 ib_buf2 vcm vbp vbn thp thn bias
xd1   ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u
xd2   ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u
xd3   ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u
xd4   ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u

.ic v(tp)={vdd_core/2+0.05} v(tn)={vdd_core/2-0.05}
.options method=trap reltol=1e-5
.control
tran 3.125p ${t_stop}n 0 3.125p
let vdf = v(tp)-v(tn)
DECK
  for (( k = 0; k < n; k++ )); do
    t_from=$(( t_start + 7 + (k - 1) * seg + t_settle ))
    [[ $k -eq 0 ]] && t_from=$t_start
    echo "meas tran ta$k when vdf=0 rise=1 td=${t_from}n"
    echo "meas tran tb$k when vdf=0 rise=$(( cycles + 1 )) td=${t_from}n"
    echo "let f$k = $cycles/(tb$k-ta$k)"
    echo "let tm$k = (ta$k+tb$k)/2"
    echo "print f$k tm$k"
  done
  echo ".endc"
  echo ".end"
} > vcocm.sp

spice vcocm.sp

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Shifts are taken from the base frequency interpolated to each segment's
# mid-time. Each reading times 40 whole cycles (about 6 ns) from
# interpolated zero crossings, with a 3.125 ps step and a 1e-5 relative
# tolerance.
awk '$2 == "=" && $1 ~ /^(f|tm)[0-9]$/ { v[$1] = $3 }
  END {
    n = 7
    for (k = 0; k < n; k++) {
      base = v["f0"] + (v["f6"] - v["f0"]) * (v["tm" k] - v["tm0"]) / (v["tm6"] - v["tm0"])
      s[k] = (v["f" k] - base) / 1e6
    }
    cp = s[1]; cn = s[2]; dm = s[3]
    worst = (cp < 0 ? -cp : cp); if ((cn < 0 ? -cn : cn) > worst) worst = (cn < 0 ? -cn : cn)
    printf "f_base_ghz = %.5f\n", v["f0"] / 1e9
    printf "base_drift_mhz = %.4f\n", (v["f6"] - v["f0"]) / 1e6
    printf "cm_shift_p_mhz = %.4f\n", cp
    printf "cm_shift_n_mhz = %.4f\n", cn
    printf "dm_shift_mhz = %.4f\n", dm
    printf "vcp_alone_mhz = %.4f\n", s[4]
    printf "vcn_alone_mhz = %.4f\n", s[5]
    printf "cm_ratio = %.4f\n", worst / (dm < 0 ? -dm : dm)
  }' vcocm.log
