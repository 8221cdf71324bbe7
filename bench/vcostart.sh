#!/bin/bash
# ----------------------------------------------------------------------------
# vcostart.sh      Oscillator start-up margin and amplitude
# ----------------------------------------------------------------------------
source bench/lib.sh

# Small-signal negative conductance of the core, (gmn + gmp)/2, over the
# 2.49 mS that the coil alone needs at 6.4 GHz (Rs = 4.02 ohm, Q = 10).
# loss_margin is the same conductance over the whole small-signal tank loss,
# found from the real part of the tank admittance at 6.4 GHz.
g_coil=2.49e-3

{
  echo "* vcostart bench, code 7"
  header
  echo ".include $ROOT/bench/decks/vcostart.sp"
  echo ".end"
} > vcostart.sp

spice vcostart.sp

awk -v g=$g_coil '$2 == "=" { v[$1] = $3 }
  END {
    split("g_neg g_loss amp t_half v(xosc.vbn) v(xosc.vbp) v(xosc.vcm) v(xosc.thp) v(xosc.thn)", need, " ")
    for (i in need) if (!(need[i] in v)) { print "error: " need[i] " missing" > "/dev/stderr"; exit 1 }
    printf "startup_margin = %.3f\n", v["g_neg"] / g
    printf "loss_margin = %.3f\n", v["g_neg"] / v["g_loss"]
    printf "tank_loss_ms = %.3f\n", v["g_loss"] * 1e3
    printf "amplitude_v = %.3f\n", v["amp"]
    printf "t_half_amplitude_ns = %.2f\n", v["t_half"] * 1e9
    printf "vbn_v = %.4f\n", v["v(xosc.vbn)"]
    printf "vbp_v = %.4f\n", v["v(xosc.vbp)"]
    printf "vcm_v = %.4f\n", v["v(xosc.vcm)"]
    printf "thp_v = %.4f\n", v["v(xosc.thp)"]
    printf "thn_v = %.4f\n", v["v(xosc.thn)"]
  }' vcostart.log
