#!/bin/bash
# ----------------------------------------------------------------------------
# bias_settle.sh      Varactor bias settling after the bias enable
# ----------------------------------------------------------------------------
source bench/lib.sh

DECKS=$ROOT/bench/decks

# Writes and runs one deck on the shared fixture.
run_deck() {   # name title include param-line...
  local name=$1 title=$2 include=$3
  shift 3
  {
    echo "* $title"
    header
    printf '.param %s\n' "$@"
    echo ".include $DECKS/$include"
    echo ".end"
  } > $name.sp
  spice $name.sp
}

# Fails unless the log holds every named measure.
need() {   # log name...
  local log=$1 name
  shift
  for name in "$@"; do
    awk -v n=$name '$1 == n && $2 == "=" && NF >= 3 { found = 1 } END { exit !found }' $log ||
      { echo "error: $name missing from $log" >&2; exit 1; }
  done
}

# ----------------------------------------------------------------------------
# Tank start-up on the settled filter (BIAS_SETTLE_KICK=1)
# ----------------------------------------------------------------------------
# en is high from the start and the filter starts at the levels of a settling
# run at this corner, given in BIAS_SETTLE_VBP and BIAS_SETTLE_VBN.
if [ "${BIAS_SETTLE_KICK:-0}" = 1 ]; then
  : "${BIAS_SETTLE_VBP:?the settled vbp_quiet of this corner}"
  : "${BIAS_SETTLE_VBN:?the settled vbn_quiet of this corner}"
  run_deck kick "bias kick bench" bias_kick.sp \
    "en_from=$SIGNOFF_VDD t_en=1u start_vbp=$BIAS_SETTLE_VBP start_vbn=$BIAS_SETTLE_VBN" \
    "rest=1G kick=100u t_kick=1n run_stop=${BIAS_SETTLE_KICK_STOP:-400n}"
  need kick.log diff_before vbp_before vbn_before diff_after vbp_after vbn_after amplitude diff_peak vbp_peak vbn_peak

  awk '$2 == "=" && NF >= 3 { v[$1] = $3 }
    END {
      printf "kick_diff_mv = %.4f\n", (v["diff_after"] - v["diff_before"]) * 1e3
      printf "kick_vbp_mv = %.4f\n", (v["vbp_after"] - v["vbp_before"]) * 1e3
      printf "kick_vbn_mv = %.4f\n", (v["vbn_after"] - v["vbn_before"]) * 1e3
      printf "kick_diff_peak_mv = %.4f\n", v["diff_peak"] * 1e3
      printf "kick_vbp_peak_mv = %.4f\n", v["vbp_peak"] * 1e3
      printf "kick_vbn_peak_mv = %.4f\n", v["vbn_peak"] * 1e3
      printf "kick_amplitude_v = %.4f\n", v["amplitude"]
    }' kick.log
  exit
fi

# ----------------------------------------------------------------------------
# Settling from the enable edge
# ----------------------------------------------------------------------------
# The bias outputs start at the rails, vbp at VDD and vbn at ground, which is
# the direction they drift with en held low and the largest error they can
# start from. 20 Ohm across the tank, over twice the core's largest
# conductance (8.7 times the coil's 2.49 mS at ff and -40 C), holds it at
# rest. The run fails if the tank swings all the same or if the settled
# level still moves.
run_deck settle "bias settling bench" bias_settle.sp \
  "en_from=0 t_en=1u start_vbp=$SIGNOFF_VDD start_vbn=0 rest=20 kick=0 t_kick=0" \
  "run_step=20n run_max=20n run_stop=${BIAS_SETTLE_STOP:-200u}"
need settle.log t_enable swing vq_diff vq_diff0 vq_p vq_p0 vq_n vq_n0 vo_diff vo_diff0 t_diff t_vbp t_vbn t_out

awk '$2 == "=" && NF >= 3 { v[$1] = $3 }
  END {
    if (v["swing"] > 0.01) { print "error: the tank swings by " v["swing"] " V" > "/dev/stderr"; exit 1 }
    drift = v["vq_diff"] - v["vq_diff0"]
    if (drift > 10e-6 || drift < -10e-6) { print "error: vbp - vbn still moves by " drift " V in the last 10 us" > "/dev/stderr"; exit 1 }
    t0 = v["t_enable"]
    printf "settle_diff_us = %.2f\n", (v["t_diff"] - t0) * 1e6
    printf "settle_vbp_us = %.2f\n", (v["t_vbp"] - t0) * 1e6
    printf "settle_vbn_us = %.2f\n", (v["t_vbn"] - t0) * 1e6
    printf "settle_out_us = %.2f\n", (v["t_out"] - t0) * 1e6
    printf "vq_diff_v = %.5f\n", v["vq_diff"]
    printf "vq_vbp_v = %.5f\n", v["vq_p"]
    printf "vq_vbn_v = %.5f\n", v["vq_n"]
    printf "tail_drift_uv = %.1f\n", (v["vq_diff"] - v["vq_diff0"]) * 1e6
    printf "tail_drift_vbp_uv = %.1f\n", (v["vq_p"] - v["vq_p0"]) * 1e6
    printf "tail_drift_vbn_uv = %.1f\n", (v["vq_n"] - v["vq_n0"]) * 1e6
    printf "tank_swing_mv = %.4f\n", v["swing"] * 1e3
  }' settle.log
