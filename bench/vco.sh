#!/bin/bash
# ----------------------------------------------------------------------------
# vco.sh      Oscillator bands, overlap, Kvco and core power
# ----------------------------------------------------------------------------
source bench/lib.sh

# Every code is visited in one transient. VD is held while the code walks
# up or down one step at a time, and it changes only at the two turns.
# A VD step moves the varactor coupling nodes, which come back through
# 5 kOhm with a time constant near 8 ns, so a turn waits five of them.
# With VCO_SPLIT=1 each VD level is a run of its own from its own operating
# point, which is the reference for the stepped figures (make vco-split).
levels=(-0.35 0 0.35)
t_start=6        # ns, after the settled start of vco_settle.sp
t_code=3         # ns, settling after a code step
t_level=40       # ns, settling after a VD step
t_window=2       # ns, holds the timed cycles
cycles=10
split=${VCO_SPLIT:-0}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# Segment s holds codes[s] at vds[s] in run runs[s], from starts[s] on, and
# is timed from froms[s]. Times restart at each run.
codes=() vds=() starts=() froms=() runs=()
run=0 t=$t_start first=1
for level in 0 1 2; do
  if (( split && level > 0 )); then
    run=$(( run + 1 )) t=$t_start first=1
  fi
  for i in 0 1 2 3 4 5 6 7; do
    code=$i; (( level % 2 )) && code=$(( 7 - i ))
    if (( first )); then from=$t_start
    elif (( i == 0 )); then from=$(( t + t_level ))
    else from=$(( t + t_code )); fi
    codes+=($code) vds+=(${levels[level]}) starts+=($t) froms+=($from) runs+=($run)
    t=$(( from + t_window )) first=0
  done
done
n=${#codes[@]}
run_count=$(( run + 1 ))

value_of() {   # source segment
  local code=${codes[$2]} vd=${vds[$2]}
  case $1 in
    vcp) echo "vdd/2+($vd)/2" ;;
    vcn) echo "vdd/2-($vd)/2" ;;
    b0)  echo "vdd*$(( code & 1 ))" ;;
    b1)  echo "vdd*$(( (code >> 1) & 1 ))" ;;
    b2)  echo "vdd*$(( (code >> 2) & 1 ))" ;;
  esac
}

# 50 ps edges at the end of each segment's window
stepped() {   # source run
  local out="" s last=""
  for (( s = 0; s < n; s++ )); do
    (( runs[s] == $2 )) || continue
    if [ -z "$last" ]; then out="0 {$(value_of $1 $s)}"
    else out+=" ${starts[s]}n {$(value_of $1 $last)} ${starts[s]}.05n {$(value_of $1 $s)}"; fi
    last=$s
  done
  echo "$out"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
for (( run = 0; run < run_count; run++ )); do
  t_stop=0
  for (( s = 0; s < n; s++ )); do
    (( runs[s] == run )) && t_stop=$(( froms[s] + t_window ))
  done
  {
    echo "* vco bench, run $run of $run_count"
    header
    for source in vcp vcn b0 b1 b2; do
      echo "v$source $source 0 pwl($(stepped $source $run))" | fold -w 200 -s | sed '2,$s/^/+ /'
    done
    echo ".include $ROOT/bench/decks/vco.sp"
    echo ".control"
    echo "source $ROOT/bench/decks/vco_settle.sp"
    echo "tran 3.125p ${t_stop}n 0 3.125p"
    echo "let vdf = v(tp)-v(tn)"
    for (( s = 0; s < n; s++ )); do
      (( runs[s] == run )) || continue
      echo "meas tran ta$s when vdf=0 rise=1 td=${froms[s]}n"
      echo "meas tran tp$s trig vdf val=0 rise=1 td=${froms[s]}n targ vdf val=0 rise=$(( cycles + 1 )) td=${froms[s]}n"
      echo "let tb$s = ta$s+tp$s"
      echo "meas tran ic$s avg i(v.xosc.vcore) from=ta$s to=tb$s"
      echo "let f$s = $cycles/tp$s"
      echo "let p$s = ic$s*$SIGNOFF_VDD"
      echo "print f$s p$s"
    done
    echo ".endc"
    echo ".end"
  } > vco_$run.sp
  spice vco_$run.sp
done
cat vco_*.log > vco.log

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Band k spans f(k, -0.35 V) to f(k, +0.35 V), and the frequency falls as
# the code rises. The overlap of bands k and k+1 is f(k+1, +0.35) less
# f(k, -0.35), in percent of the step between their centres. A negative
# value is a gap. Kvco at each point is the slope of the parabola through
# the three points of its code.
for (( s = 0; s < n; s++ )); do echo "map $s ${codes[s]} ${vds[s]}"; done > vco.map
awk '
  $1 == "map" { code[$2] = $3; vd[$2] = $4; next }
  $2 == "=" && $1 ~ /^[fp][0-9]+$/ {
    s = substr($1, 2) + 0; c = code[s]
    key = (vd[s] < 0 ? "m" : (vd[s] > 0 ? "p" : "z"))
    if (substr($1, 1, 1) == "f") f[c, key] = $3; else if (key == "z") pw[c] = $3
  }
  END {
    low = 1e99; high = -1e99; kmin = 1e99; kmax = -1e99; omin = 1e99; pmax = 0
    for (c = 0; c < 8; c++) {
      fm = f[c, "m"]; f0 = f[c, "z"]; fp = f[c, "p"]
      if (fm == "" || f0 == "" || fp == "" || pw[c] == "") { print "error: missing point of code " c > "/dev/stderr"; exit 1 }
      if (fm < low)  low = fm
      if (fp > high) high = fp
      k["m035"] = (-3 * fm + 4 * f0 - fp) / 0.7e6
      k["0"]    = (fp - fm) / 0.7e6
      k["p035"] = (fm - 4 * f0 + 3 * fp) / 0.7e6
      for (s in k) {
        printf "kvco_c%d_mhz_per_v_%s = %.1f\n", c, s, k[s]
        if (k[s] < kmin) kmin = k[s]
        if (k[s] > kmax) kmax = k[s]
      }
      printf "f_c%d_ghz = %.4f\n", c, f0 / 1e9
      if (pw[c] > pmax) pmax = pw[c]
    }
    for (c = 0; c < 7; c++) {
      step = f[c, "z"] - f[c + 1, "z"]
      o = 100 * (f[c + 1, "p"] - f[c, "m"]) / step
      printf "step_c%d_mhz = %.1f\n", c, step / 1e6
      if (o < omin) omin = o
    }
    printf "band_low_ghz = %.4f\n", low / 1e9
    printf "band_high_ghz = %.4f\n", high / 1e9
    printf "overlap_pct = %.1f\n", omin
    printf "kvco_min_mhz_per_v = %.1f\n", kmin
    printf "kvco_max_mhz_per_v = %.1f\n", kmax
    printf "kvco_spread = %.2f\n", kmax / kmin
    printf "power_mw = %.3f\n", pmax * 1e3
  }' vco.map vco.log
