# ----------------------------------------------------------------------------
# fit.sh      Block fits for the loop model's parameter file
# ----------------------------------------------------------------------------
# Sourced after bench/lib.sh. Each fit_* function simulates one block group
# and appends its keys to params.txt in SIGNOFF_DIR.

VDD=$SIGNOFF_VDD
CORNER_TEMP=$(printf '%g' "$SIGNOFF_TEMP")
PARAMS=$SIGNOFF_DIR/params.txt
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FIXTURE=$ROOT/bench/decks/osc_core_fixture.sp
FREF=200e6
DIVIDE=32
VD_POINTS=(-0.35 -0.175 0 0.175 0.35)
NOISE_SWEEP="dec 4 1e4 1e8"

# oscillator schedule, ns; MODEL_SETTLE_SCALE stretches every settling time
SETTLE_SCALE=${MODEL_SETTLE_SCALE:-1}
OSC_START=6
OSC_CODE_SETTLE=3
OSC_WINDOW=0.5

# control points simulated at once; the loop bench raises it, because its
# oscillator table comes before both loop runs. OSC_JOBS_MAX caps it on a
# shared machine.
OSC_JOBS=1

# oscillator temperatures: both ends and the corner's own
MODEL_TEMPS=(-40)
case $CORNER_TEMP in -40|105) ;; *) MODEL_TEMPS+=("$CORNER_TEMP") ;; esac
MODEL_TEMPS+=(105)

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
calc() { awk "BEGIN { printf \"%.10g\", ($1) }"; }
need() { [ -n "$1" ] || { echo "error: $2 was not measured" >&2; exit 1; }; }
value() {   # log name
  awk -v n="$2" '$1 == n && $2 == "=" { v = $3; found = 1 } END { if (found) print v }' "$1"
}
param() { echo "$*" >> "$PARAMS"; }

# average of a column over a window, from its integral
average() {   # file signal from to
  local q
  q=$("$MEAS" charge "$1" "$2" "$(calc "$4 - $3")" --from "$3" --cycles 1 | sed -n 's/^mean = //p')
  need "$q" "average of $2 from $3"
  calc "$q / ($4 - $3)"
}

first_edge() {   # file signal level rise|fall from
  "$MEAS" edges "$1" "$2" "$3" "$4" --from "$5" | sed -n 1p
}

# CPU seconds of finished child processes, for the run-time record
cpu_ticks() { awk '{ print $16 + $17 }' /proc/$$/stat; }
timed() {   # name command...
  local name=$1 start end
  shift
  start=$(cpu_ticks)
  "$@"
  end=$(cpu_ticks)
  echo "cpu_${name}_s = $(calc "($end - $start) / $(getconf CLK_TCK)")"
}

# deck NAME TEMP "BODIES" LINES...: corner models and cells, the temperature
# override, the top level, the wrapper's lines and the body decks
deck() {
  local name=$1 temp=$2 bodies=$3 body
  shift 3
  {
    echo "* $name"
    header
    echo ".temp $temp"
    echo ".include $STDCELL"
    echo ".include $ROOT/spice/pll_core.sp"
    echo ".include $FIXTURE"
    printf '%s\n' "$@"
    for body in $bodies; do echo ".include $ROOT/bench/decks/$body"; done
    echo ".end"
  } > "$name.sp"
}

# run a deck and check that it ran at the asked temperature
simulate() {   # name temp
  spice "$1.sp" || exit 1
  grep -q "TEMP = $(printf '%.6f' "$2")" "$1.log" || {
    echo "error: $1 did not run at $2 C" >&2
    exit 1
  }
}

temp_tag() { echo "t$1"; }

# ----------------------------------------------------------------------------
# Oscillator: eight codes at each of five control points
# ----------------------------------------------------------------------------
# Each control point is its own run from its own operating point, and the
# codes step up at a fixed VD. A step of VCN in one run kicks vbp through
# the B varactors, which recovers over about 100 ns, and a snaking schedule
# read Kvco 10 to 19% low near VD = -0.35 V at tt. Every run starts from the
# settled varactor levels of vco_settle.sp, so code 0 is read 6 ns after
# that start. make model-settle bounds what is left.
fit_osc() {   # temp
  local temp=$1 tag name=osc_$(temp_tag "$1") index run running=() jobs=$OSC_JOBS
  tag=$(temp_tag "$temp")
  if [ -n "${OSC_JOBS_MAX:-}" ] && [ "$OSC_JOBS_MAX" -lt "$jobs" ]; then jobs=$OSC_JOBS_MAX; fi
  : > "$name.plan"
  for index in 0 1 2 3 4; do
    run=${name}_v$index
    awk -v vdd="$VDD" -v start="$OSC_START" -v code_settle="$OSC_CODE_SETTLE" \
        -v window="$OSC_WINDOW" -v scale="$SETTLE_SCALE" -v vd="${VD_POINTS[index]}" \
        -v index_vd="$index" -v run="$run" 'BEGIN {
      t = 0
      for (code = 0; code < 8; code++) {
        settle = (code == 0) ? start * scale : code_settle * scale
        for (bit = 0; bit < 3; bit++) {
          level = vdd * (int(code / 2 ^ bit) % 2)
          if (code == 0) pwl[bit] = sprintf("0 %g", level)
          else if (level != last[bit])
            pwl[bit] = pwl[bit] sprintf(" %.4fn %g %.4fn %g", t, last[bit], t + 0.05, level)
          last[bit] = level
        }
        t += settle + window
        printf "window %s %d %d %.4fe-9 %.4fe-9\n", run, code, index_vd, t - window, t
      }
      for (bit = 0; bit < 3; bit++) printf "source vb%d b%d 0 pwl(%s %.4fn %g)\n", bit, bit, pwl[bit], t + 0.1, last[bit]
      printf "source vvcp vcp 0 %g\n", vdd / 2 + vd / 2
      printf "source vvcn vcn 0 %g\n", vdd / 2 - vd / 2
      printf "stop %.4fn\n", t + 0.05
    }' > "$run.plan"

    mapfile -t sources < <(sed -n 's/^source //p' "$run.plan")
    grep '^window' "$run.plan" >> "$name.plan"

    # a folder for each run, because the deck writes osc.dat
    (
      mkdir -p "$run" && cp .spiceinit "$run/" && cd "$run" || exit 1
      deck "$run" "$temp" model_osc.sp ".param tstop=$(sed -n 's/^stop //p' "../$run.plan")" "${sources[@]}"
      simulate "$run" "$temp"
      mv osc.dat "../$run.dat"
    ) &
    running+=($!)
    if [ "${#running[@]}" -ge "$jobs" ]; then
      wait_runs "oscillator run failed at $temp C" "${running[@]}"
      running=()
    fi
  done
  wait_runs "oscillator run failed at $temp C" "${running[@]}"

  declare -A freq
  local code index from to f
  while read -r _ run code index from to; do
    f=$("$MEAS" freq "$run.dat" "v(tp)-v(tn)" 0 --from "$from" --to "$to")
    need "$f" "oscillator code $code point $index at $temp C"
    freq[$code,$index]=$f
  done < <(grep '^window' "$name.plan")

  for code in 0 1 2 3 4 5 6 7; do
    param "vco_f_c${code}_${tag} = ${freq[$code,0]} ${freq[$code,1]} ${freq[$code,2]} ${freq[$code,3]} ${freq[$code,4]}"
    echo "f_c${code}_${tag}_ghz = $(calc "${freq[$code,2]} / 1e9")"
    echo "kvco_c${code}_${tag}_mhz_per_v = $(calc "(${freq[$code,4]} - ${freq[$code,0]}) / 0.7e6")"
    if [ "$temp" = "$CORNER_TEMP" ]; then
      OSC_CENTER[$code]=${freq[$code,2]}
    fi
  done
}
declare -a OSC_CENTER

# ----------------------------------------------------------------------------
# Pumps: on-currents, then the common-mode loop on the sinks
# ----------------------------------------------------------------------------
# Each switch is on alone for 3 ns with both lines at VDD/2. At the corner's
# temperature both sinks are then held on and both lines step up by 10 mV,
# so the common-mode amplifier trims the sinks.
pulse() {   # start stop, ns: 30 ps edges to vdd
  echo "${1}n 0 $(calc "$1 + 0.03")n {vdd} ${2}n {vdd} $(calc "$2 + 0.03")n 0"
}

fit_pump() {   # temp
  local temp=$1 tag name=pump_$(temp_tag "$1") step=0.01 stop=22n
  tag=$(temp_tag "$temp")
  [ "$temp" = "$CORNER_TEMP" ] && stop=110n
  deck "$name" "$temp" model_pump.sp \
    ".param tstop=$stop" \
    "Vup1s up1s 0 pwl(0 0 $(pulse 3 6))" \
    "Vdn1s dn1s 0 pwl(0 0 $(pulse 8 11) 23n 0 23.03n {vdd} 200n {vdd})" \
    "Vup2s up2s 0 pwl(0 0 $(pulse 13 16) 23n 0 23.03n {vdd} 200n {vdd})" \
    "Vdn2s dn2s 0 pwl(0 0 $(pulse 18 21))" \
    "Vhp vcp 0 pwl(0 {vdd/2} 40n {vdd/2} 40.05n {vdd/2+$step} 200n {vdd/2+$step})" \
    "Vhn vcn 0 pwl(0 {vdd/2} 40n {vdd/2} 40.05n {vdd/2+$step} 200n {vdd/2+$step})"
  simulate "$name" "$temp"
  mv pump.dat "$name.dat"

  local base_p base_n up1 dn1 up2 dn2
  base_p=$(average "$name.dat" "i(vhp)" 1.5e-9 2.8e-9)
  base_n=$(average "$name.dat" "i(vhn)" 1.5e-9 2.8e-9)
  up1=$(calc "$(average "$name.dat" "i(vhp)" 4.3e-9 5.8e-9) - $base_p")
  dn1=$(calc "$base_p - $(average "$name.dat" "i(vhp)" 9.3e-9 10.8e-9)")
  up2=$(calc "$base_n - $(average "$name.dat" "i(vhn)" 14.3e-9 15.8e-9)")
  dn2=$(calc "$(average "$name.dat" "i(vhn)" 19.3e-9 20.8e-9) - $base_n")
  param "icp_up1_$tag = $up1"
  param "icp_dn1_$tag = $dn1"
  param "icp_up2_$tag = $up2"
  param "icp_dn2_$tag = $dn2"
  for pump in up1 dn1 up2 dn2; do
    echo "icp_${pump}_${tag}_ua = $(calc "${!pump} * 1e6")"
  done
  echo "icp_mismatch_${tag}_pct = $(calc "100 * (($up1 - $dn1)^2 > ($dn2 - $up2)^2 ? ($up1 - $dn1) / $dn1 : ($dn2 - $up2) / $up2)")"
  [ "$temp" = "$CORNER_TEMP" ] || return 0
  ICP_UP1=$up1

  # common-mode loop, both lines
  local gains=() taus=() line before after level direction t63
  for line in vhp vhn; do
    before=$(average "$name.dat" "i($line)" 36e-9 39.8e-9)
    after=$(average "$name.dat" "i($line)" 104e-9 109.8e-9)
    gains+=("$(calc "-($after - $before) / $step")")
    level=$(calc "$before + 0.632 * ($after - $before)")
    direction=$(awk -v a="$after" -v b="$before" 'BEGIN { print (a > b) ? "rise" : "fall" }')
    t63=$(first_edge "$name.dat" "i($line)" "$level" "$direction" 40.05e-9)
    need "$t63" "common-mode step response of $line"
    taus+=("$(calc "$t63 - 40.05e-9")")
  done
  CMFB_ON_GAIN=$(calc "(${gains[0]} + ${gains[1]}) / 2")
  CMFB_TAU=$(calc "(${taus[0]} + ${taus[1]}) / 2")
  echo "cmfb_on_gain_ua_per_v = $(calc "$CMFB_ON_GAIN * 1e6")"
  echo "cmfb_tau_ns = $(calc "$CMFB_TAU * 1e9")"
}

# ----------------------------------------------------------------------------
# Phase detectors: reset overlap and delay to the pump current
# ----------------------------------------------------------------------------
# Two aligned edges, of which the first only sets the detectors' state, then
# the reference 500 ps early. The edges come 2.5 ns apart.
fit_pfd() {
  local name=pfd
  local ref="0 0 $(pulse 1 2.2) $(pulse 3.5 4.7) $(pulse 6 7.2)"
  local div="0 0 $(pulse 1 2.2) $(pulse 3.5 4.7) $(pulse 6.5 7.7)"
  deck "$name" "$CORNER_TEMP" model_pfd.sp \
    ".param tstop=8.5n" \
    "Vrefs  refs  0 pwl($ref)" "Vdivs  divs  0 pwl($div)" \
    "Vrefbs refbs 0 {vdd}" "Vdivbs divbs 0 {vdd}"
  simulate "$name" "$CORNER_TEMP"

  local half widths=() signal rise fall
  half=$(calc "$VDD / 2")
  for signal in "v(up1)" "v(dn1)"; do
    rise=$(first_edge pfd.dat "$signal" "$half" rise 3e-9)
    need "$rise" "$signal rise"
    fall=$(first_edge pfd.dat "$signal" "$half" fall "$rise")
    need "$fall" "$signal fall"
    widths+=("$(calc "$fall - $rise")")
  done
  PFD_RESET=$(calc "(${widths[0]} + ${widths[1]}) / 2")

  local t_ref t_current
  t_ref=$(first_edge pfd.dat "v(ref)" "$half" rise 5.5e-9)
  t_current=$(first_edge pfd.dat "i(vhp)" "$(calc "$ICP_UP1 / 2")" rise 5.5e-9)
  need "$t_ref" "reference edge"; need "$t_current" "pump current edge"
  param "pfd_reset_s = $PFD_RESET"
  param "pfd_delay_s = $(calc "$t_current - $t_ref")"

  # The sinks carry the trim only while they are on, so the common-mode
  # gain that the model applies all the time is the on-gain times that share.
  param "cmfb_gain = $(calc "$CMFB_ON_GAIN * $PFD_RESET * $FREF")"
  param "cmfb_tau_s = $CMFB_TAU"
  echo "pfd_reset_ps = $(calc "$PFD_RESET * 1e12")"
  echo "pfd_delay_ps = $(calc "($t_current - $t_ref) * 1e12")"
}

# ----------------------------------------------------------------------------
# Drift comparators: trip points by bisection
# ----------------------------------------------------------------------------
# Both instances are searched at once, 0.4 mV after nine trials.
fit_cmp() {   # temp
  local temp=$1 tag k high low
  tag=$(temp_tag "$temp")
  local high_lo=0.25 high_hi=0.45 low_lo=-0.45 low_hi=-0.25
  for ((k = 0; k < 9; k++)); do
    local high_mid low_mid name=cmp_${tag}_$k
    high_mid=$(calc "($high_lo + $high_hi) / 2")
    low_mid=$(calc "($low_lo + $low_hi) / 2")
    deck "$name" "$temp" model_cmp.sp ".param vdh=$high_mid vdl=$low_mid"
    simulate "$name" "$temp"
    high=$(value "$name.log" high); low=$(value "$name.log" low)
    need "$high" "upper comparator decision"; need "$low" "lower comparator decision"

    # a high output means VD lies above the instance's threshold
    if [ "$(calc "$high > $VDD / 2")" = 1 ]; then high_hi=$high_mid; else high_lo=$high_mid; fi
    if [ "$(calc "$low > $VDD / 2")" = 1 ]; then low_hi=$low_mid; else low_lo=$low_mid; fi
  done
  if [ "$(calc "$high_lo <= 0.25 || $high_hi >= 0.45 || $low_lo <= -0.45 || $low_hi >= -0.25")" = 1 ]; then
    echo "error: a trip point at $temp C lies outside the search range" >&2
    exit 1
  fi
  param "cmp_hi_$tag = $(calc "($high_lo + $high_hi) / 2")"
  param "cmp_lo_$tag = $(calc "($low_lo + $low_hi) / 2")"
  echo "cmp_hi_${tag}_v = $(calc "($high_lo + $high_hi) / 2")"
  echo "cmp_lo_${tag}_v = $(calc "($low_lo + $low_hi) / 2")"
}

# ----------------------------------------------------------------------------
# Filter values from the netlist devices, with the line loads
# ----------------------------------------------------------------------------
# The loop half and the oscillator are at rest. Sources on the filter's
# inner nodes measure each resistor with a DC current and each capacitor
# with a 10 MHz drive.
fit_filter() {
  local name=filter
  deck "$name" "$CORNER_TEMP" "model_line.sp model_filter.sp" \
    "vrefin refin 0 0 ac 1" "vdiv div 0 0" "vdivb divb 0 {vdd}" \
    "vb0 b0 0 $(calc "$VDD * $BAND_B0")" "vb1 b1 0 $(calc "$VDD * $BAND_B1")" \
    "vb2 b2 0 $(calc "$VDD * $BAND_B2")"
  simulate "$name" "$CORNER_TEMP"

  local key
  for key in rz c1 ccm r3 c3 r4 c4 cline cdiff_drive; do
    local v
    v=$(value "$name.log" "f_$key")
    need "$v" "filter $key"
    eval "local $key=$v"
  done

  # the differential drive also charges half of cline
  cdiff=$(calc "$cdiff_drive - 0.5 * $cline")
  for key in rz c1 ccm r3 c3 r4 c4 cline cdiff; do
    param "filter_$key = ${!key}"
    echo "filter_$key = ${!key}"
  done
}

# ----------------------------------------------------------------------------
# Noise at VD from the pumps, the filter and the bias
# ----------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so the pumps are held on in one
# run and off in the other, and each device's part of the open-loop VD
# noise is weighted by the time it spends in that state. In lock the pumps
# are on for pfd_reset_s of each reference period. The static phase error
# is taken as zero, because the common-mode loop removes the net charge.
# The varactor biases are read as VD through VD = vbp - vbn, at the filter
# nodes inside the oscillator. The oscillator there is the fixture's, with
# its own bias block, so both bias instances and the filter resistors count.
noise_run() {   # name on
  deck "$1" "$CORNER_TEMP" model_line.sp \
    "vrefin refin 0 0 ac 1" "vdiv div 0 0" "vdivb divb 0 {vdd}" \
    "vb0 b0 0 $(calc "$VDD * $BAND_B0")" "vb1 b1 0 $(calc "$VDD * $BAND_B1")" \
    "vb2 b2 0 $(calc "$VDD * $BAND_B2")" \
    "Lhp vcp hold 1e6" "Lhn vcn hold 1e6" "Vhold hold 0 {vdd/2}" \
    "Vfu1 xloop.up1 0 {vdd*$2}" "Vfd1 xloop.dn1 0 {vdd*$2}" \
    "Vfu2 xloop.up2 0 {vdd*$2}" "Vfd2 xloop.dn2 0 {vdd*$2}" \
    ".options klu=0" ".control" "set filetype=ascii" \
    "noise v(vcpo,vcno) vrefin $NOISE_SWEEP 1" "setplot previous" "write $1_vd.raw all" \
    "noise v(xosc.xvco.vbp_quiet,xosc.xvco.vbn_quiet) vrefin $NOISE_SWEEP 1" "setplot previous" \
    "write $1_vb.raw all" \
    ".endc"
  simulate "$1" "$CORNER_TEMP"
}

# Per-device noise of an ascii raw file, summed in V^2/Hz by group. Each
# device total is the vector that the device's parts extend with a suffix.
noise_groups() {   # raw
  awk '
    /^Variables:/ { mode = "vars"; next }
    /^Values:/    { mode = "vals"; n = -1; next }
    mode == "vars" {
      split($0, f, "\t"); name = f[3]; column = f[2] + 0
      group[column] = ""
      if (name ~ /^onoise_n\./ && !(last != "" && index(name, last "_") == 1)) {
        last = name
        if (name ~ /^onoise_n\.xloop\.xcp\./)                 group[column] = "cp"
        else if (name ~ /^onoise_n\.xloop\.(xlf|xcmphi|xcmplo)\./) group[column] = "lf"
        else if (name ~ /^onoise_n\.(xloop|xosc)\.xbias\./)    group[column] = "bias"
        else if (name ~ /^onoise_n\.xosc\.xvco\.xrq[pn]\./)     group[column] = "bias"
      }
      if (name == "frequency") fcol = column
      count = column + 1
      next
    }
    mode == "vals" {
      if (NF == 2) { n++; column = 0; value = $2 } else { column++; value = $1 }
      if (column == fcol) freq[n] = value
      if (group[column] != "") sum[n, group[column]] += value * value
      points = n + 1
    }
    END {
      for (i = 0; i < points; i++)
        printf "%.6e %.6e %.6e %.6e\n", freq[i], sum[i, "cp"], sum[i, "lf"], sum[i, "bias"]
    }' "$1"
}

fit_noise_vd() {
  noise_run noise_on 1
  noise_run noise_off 0
  noise_groups noise_on_vd.raw > noise_on.txt
  noise_groups noise_off_vd.raw > noise_off.txt
  noise_groups noise_off_vb.raw > noise_vb.txt
  [ "$(wc -l < noise_on.txt)" -ge 13 ] || { echo "error: pump noise run gave too few points" >&2; exit 1; }

  local duty
  duty=$(calc "$PFD_RESET * $FREF")
  paste noise_on.txt noise_off.txt noise_vb.txt | awk -v d="$duty" '
    $1 != $5 || $1 != $9 { print "error: noise grids differ" > "/dev/stderr"; exit 1 }
    { f = f " " $1
      cp = cp " " sprintf("%.4e", d * $2 + (1 - d) * $6)
      lf = lf " " sprintf("%.4e", d * $3 + (1 - d) * $7)
      bias = bias " " sprintf("%.4e", d * $4 + (1 - d) * $8 + $12) }
    END {
      print "noise_freq =" f
      print "noise_vd_cp_v2hz =" cp
      print "noise_vd_lf_v2hz =" lf
      print "noise_vd_bias_v2hz =" bias
    }' > noise_vd.keys
  grep -q '^noise_vd_bias_v2hz = ' noise_vd.keys || { echo "error: VD noise keys missing" >&2; exit 1; }
  cat noise_vd.keys >> "$PARAMS"
  echo "noise_duty = $duty"

  # values at 1 MHz, the varactor bias part on its own too
  awk '$1 == "noise_freq" { for (i = 3; i <= NF; i++) if ($i > 0.99e6 && $i < 1.01e6) column = i; next }
    column { printf "%s_1mhz = %s\n", $1, $column }
    END { if (!column) { print "error: no 1 MHz point on the noise grid" > "/dev/stderr"; exit 1 } }' noise_vd.keys
  awk '$1 > 0.99e6 && $1 < 1.01e6 { printf "noise_vd_bias_varactor_v2hz_1mhz = %.4e\n", $4 }' noise_vb.txt
}

# ----------------------------------------------------------------------------
# Timing noise of the reference buffer and the last divider stage
# ----------------------------------------------------------------------------
# The input of each output stage is held where its output crosses VDD/2,
# and the output noise is divided by the slew rate of that crossing. Only
# the output stage is counted, and the held input hides the earlier stages.
fit_timing() {
  local half low high
  half=$(calc "$VDD / 2"); low=$(calc "0.4 * $VDD"); high=$(calc "0.6 * $VDD")

  # slew rates from one reference edge and one divider edge pair
  deck edge "$CORNER_TEMP" model_edge.sp \
    "Vrefs refs 0 pwl(0 0 $(pulse 1 2.2))" "Rrefs refs refin 50" \
    "Vclks clks 0 pulse(0 {vdd} 1n 30p 30p 0.595n 1.25n)" "Rclks clks clk 50" \
    "Vrst rst_n 0 pwl(0 0 0.5n 0 0.53n {vdd})" \
    ".options method=trap reltol=1e-3" ".tran 2p 5.5n 0 5p" ".control" "run" \
    "set wr_singlescale" "set wr_vecnames" "wrdata edge.dat v(ref) v(div)" ".endc"
  simulate edge "$CORNER_TEMP"
  local signal slews=() t40 t60 direction
  for signal in "v(ref)" "v(div)"; do
    local total=0
    for direction in rise fall; do
      t40=$(first_edge edge.dat "$signal" "$low" "$direction" 0.6e-9)
      t60=$(first_edge edge.dat "$signal" "$high" "$direction" 0.6e-9)
      need "$t40" "$signal $direction"; need "$t60" "$signal $direction"
      total=$(calc "$total + 0.1 * $VDD / sqrt(($t60 - $t40)^2)")
    done
    slews+=("$total")
  done
  echo "slew_ref_v_per_ps = $(calc "${slews[0]} * 1e-12")"
  echo "slew_div_v_per_ps = $(calc "${slews[1]} * 1e-12")"

  # held output stages
  deck edge_noise "$CORNER_TEMP" model_edge.sp \
    "vrefin refin 0 0 ac 1" "vclk clk 0 0" "vrst rst_n 0 {vdd}" \
    "Vfa xref.a2 0 dc $half" "Vfm xsdiv.xdiv.m 0 dc $half" \
    ".options klu=0" ".control" \
    "dc Vfa 0 $VDD 0.02" "meas dc a2c when v(ref)=$half" "let lo = a2c - 0.02" "let hi = a2c + 0.02" \
    "dc Vfa \$&lo \$&hi 0.0005" "meas dc a2x when v(ref)=$half" "alter Vfa dc = \$&a2x" \
    "dc Vfm 0 $VDD 0.02" "meas dc mc when v(div)=$half" "let lo = mc - 0.02" "let hi = mc + 0.02" \
    "dc Vfm \$&lo \$&hi 0.0005" "meas dc mx when v(div)=$half" "alter Vfm dc = \$&mx" \
    "op" "print v(ref) v(div)" \
    "set wr_singlescale" "set wr_vecnames" \
    "noise v(ref) vrefin $NOISE_SWEEP" "setplot previous" "wrdata edge_ref.dat onoise_spectrum" \
    "noise v(div) vrefin $NOISE_SWEEP" "setplot previous" "wrdata edge_div.dat onoise_spectrum" \
    ".endc"
  simulate edge_noise "$CORNER_TEMP"
  local held
  for held in "v(ref)" "v(div)"; do
    local level
    level=$(value edge_noise.log "$held")
    need "$level" "held crossing $held"
    [ "$(calc "($level - $half)^2 < 1e-4")" = 1 ] || { echo "error: $held held at $level, not VDD/2" >&2; exit 1; }
  done

  local pair key slew
  for pair in ref:0 div:1; do
    key=${pair%:*}; slew=${slews[${pair#*:}]}
    awk -v s="$slew" -v key="noise_${key}_s2hz" 'NR > 1 { line = line sprintf(" %.4e", $2 * $2 / (s * s)); n++ }
      END { if (n < 13) exit 1; print key " =" line }' "edge_$key.dat" >> "$PARAMS" ||
      { echo "error: timing noise of $key has too few points" >&2; exit 1; }
    echo "noise_${key}_fs_per_rthz_1mhz = $(awk -v s="$slew" 'NR > 1 && $1 > 0.99e6 && $1 < 1.01e6 { printf "%.4g", $2 / s * 1e15 }' "edge_$key.dat")"
  done
}

# ----------------------------------------------------------------------------
# Oscillator phase noise from the impulse sensitivity function
# ----------------------------------------------------------------------------
# Twenty charge kicks of 5 fC across the tank, 1.03 ns apart, fall at phases
# about 0.59 of a cycle apart. Each kick's phase step is read from the delay of
# the zero crossings against an unkicked run with the same breakpoints,
# after the amplitude has recovered, giving Gamma/qmax at that phase.
ISF_KICKS=20
ISF_START=8
ISF_SPACING=1.03
ISF_CHARGE=5e-15

fit_isf() {
  local kicks="0 0" k t peak
  peak=$(calc "$ISF_CHARGE / 2e-12")
  for ((k = 0; k < ISF_KICKS; k++)); do
    t=$(calc "$ISF_START + $k * $ISF_SPACING")
    kicks="$kicks ${t}n 0 $(calc "$t + 0.002")n {amp} $(calc "$t + 0.004")n 0"
  done
  local stop
  stop=$(calc "$ISF_START + ($ISF_KICKS + 0.2) * $ISF_SPACING")n
  local band_bits=("vb0 b0 0 $(calc "$VDD * $BAND_B0")" "vb1 b1 0 $(calc "$VDD * $BAND_B1")" "vb2 b2 0 $(calc "$VDD * $BAND_B2")")
  deck isf_ref "$CORNER_TEMP" model_isf.sp ".param tstop=$stop amp=0" "${band_bits[@]}" "Ikick tn tp pwl($kicks)"
  simulate isf_ref "$CORNER_TEMP"
  mv isf.dat isf_ref.dat
  deck isf_kick "$CORNER_TEMP" model_isf.sp ".param tstop=$stop amp=$peak" "${band_bits[@]}" "Ikick tn tp pwl($kicks)"
  simulate isf_kick "$CORNER_TEMP"
  mv isf.dat isf_kick.dat

  "$MEAS" edges isf_ref.dat "v(tp)-v(tn)" 0 rise --from "$(calc "($ISF_START - 1) * 1e-9")" > isf_ref.edges
  "$MEAS" edges isf_kick.dat "v(tp)-v(tn)" 0 rise --from "$(calc "($ISF_START - 1) * 1e-9")" > isf_kick.edges
  paste isf_ref.edges isf_kick.edges | awk -v t0="$ISF_START" -v dt="$ISF_SPACING" -v n="$ISF_KICKS" \
      -v q="$ISF_CHARGE" '
    NF != 2 { print "error: kicked and reference runs have different cycle counts" > "/dev/stderr"; exit 1 }
    { ref[NR] = $1; delay[NR] = $2 - $1; count = NR }
    END {
      period = (ref[count] - ref[1]) / (count - 1)
      for (k = -1; k < n; k++) {
        from = (k < 0) ? (t0 - 0.5) * 1e-9 : (t0 + k * dt + 0.7) * 1e-9
        to = (t0 + (k + 1) * dt) * 1e-9
        s = 0; m = 0
        for (i = 1; i <= count; i++) if (ref[i] >= from && ref[i] < to) { s += delay[i]; m++ }
        if (m == 0) { print "error: no crossing after kick " k > "/dev/stderr"; exit 1 }
        level[k] = s / m
      }
      for (k = 0; k < n; k++) {
        tk = (t0 + k * dt) * 1e-9 + 2e-12
        last = 0
        for (i = 1; i <= count; i++) if (ref[i] <= tk) last = ref[i]
        phase = (tk - last) / period
        # a later crossing is a negative phase step
        printf "%.6f %.6e\n", phase, -2 * 3.141592653589793 * (level[k] - level[k - 1]) / period / q
      }
      printf "period %.9e\n", period
    }' > isf.txt
  grep -q '^period' isf.txt || { echo "error: no impulse sensitivity was measured" >&2; exit 1; }
  OSC_PERIOD=$(sed -n 's/^period //p' isf.txt)
  grep -v '^period' isf.txt | sort -g > isf.sorted

  # tank voltages at sixteen phases of the last whole cycle of the reference run
  local t_a t_b
  t_a=$(tail -n 3 isf_ref.edges | head -n 1)
  t_b=$(tail -n 2 isf_ref.edges | head -n 1)
  awk -v a="$t_a" -v b="$t_b" 'NR == 1 { next }
    { t[NR] = $1; p[NR] = $2; n_[NR] = $3; count = NR }
    END {
      for (j = 0; j < 16; j++) {
        x = a + j / 16 * (b - a)
        for (i = 3; i <= count; i++) if (t[i] >= x) break
        w = (x - t[i - 1]) / (t[i] - t[i - 1])
        printf "%d %.6f %.6f\n", j, p[i - 1] + w * (p[i] - p[i - 1]), n_[i - 1] + w * (n_[i] - n_[i - 1])
      }
    }' isf_ref.dat > tank.points
  [ "$(wc -l < tank.points)" = 16 ] || { echo "error: tank bias points missing" >&2; exit 1; }
}

# Noise current across the held tank at each bias point, at the carrier for
# the white part and on the offset grid for the part that the ISF's mean
# turns into phase noise. Hajimiri's sum over the cycle then gives
#   L(f) = 10 log10((<G^2 Sw> + <G sqrt(Slow(f))>^2) / (2 (2 pi f)^2))
# with G = Gamma/qmax. Harmonics above the carrier are taken with the
# carrier's noise, and the low-frequency sources are taken as one source.
fit_tank_noise() {
  local f0 lines=() j tp tn
  f0=$(calc "1 / $OSC_PERIOD")
  while read -r j tp tn; do
    lines+=("alter Vtp dc = $tp" "alter Vtn dc = $tn"
            "noise v(sense) vcp lin 2 $f0 $(calc "1.001 * $f0")" "setplot previous" "wrdata tank_hf_$j.dat onoise_spectrum"
            "noise v(sense) vcp $NOISE_SWEEP" "setplot previous" "wrdata tank_lf_$j.dat onoise_spectrum")
  done < tank.points
  deck tank "$CORNER_TEMP" model_tank_noise.sp \
    "vb0 b0 0 $(calc "$VDD * $BAND_B0")" "vb1 b1 0 $(calc "$VDD * $BAND_B1")" "vb2 b2 0 $(calc "$VDD * $BAND_B2")" \
    ".control" "set wr_singlescale" "set wr_vecnames" "${lines[@]}" ".endc"
  simulate tank "$CORNER_TEMP"

  for ((j = 0; j < 16; j++)); do
    awk -v j="$j" 'NR == 2 { print "hf", j, $2 }' "tank_hf_$j.dat"
    awk -v j="$j" 'NR > 1 { print "lf", j, $1, $2 }' "tank_lf_$j.dat"
  done > tank.noise
  cat isf.sorted | sed 's/^/isf /' >> tank.noise

  awk '
    $1 == "isf" { n++; x[n] = $2; g[n] = $3; next }
    $1 == "hf"  { white[$2] = $3 * $3; next }
    $1 == "lf"  { if (!($3 in seen)) { seen[$3] = 1; m++; freq[m] = $3 } low[$2, $3] = $4 * $4 }
    END {
      if (n < 8 || m < 13) { print "error: too few kicks or noise points" > "/dev/stderr"; exit 1 }
      pi = 3.141592653589793
      # Gamma/qmax at the sixteen bias phases, periodic linear interpolation
      for (j = 0; j < 16; j++) {
        p = j / 16
        for (i = 1; i <= n && x[i] < p; i++);
        lo = (i == 1) ? n : i - 1; hi = (i > n) ? 1 : i
        xl = x[lo] - (lo > hi || i == 1 ? 1 : 0); xh = x[hi] + (i > n ? 1 : 0)
        if (i == 1) xl = x[n] - 1
        w = (xh > xl) ? (p - xl) / (xh - xl) : 0
        G[j] = g[lo] + w * (g[hi] - g[lo])
        rms += G[j] * G[j] / 16; mean += G[j] / 16
        wsum += G[j] * G[j] * white[j] / 16
      }
      printf "isf_rms_per_c = %.4e\n", sqrt(rms)
      printf "isf_dc_per_c = %.4e\n", mean
      line = "noise_vco_dbc ="
      for (k = 1; k <= m; k++) {
        f = freq[k]; c = 0
        for (j = 0; j < 16; j++) c += G[j] * sqrt(low[j, f]) / 16
        s = (wsum + c * c) / (2 * pi * f) ^ 2
        line = line sprintf(" %.2f", 10 * log(s / 2) / log(10))
        if (f > 0.99e6 && f < 1.01e6) printf "noise_vco_1mhz_dbc = %.2f\n", 10 * log(s / 2) / log(10)
      }
      print line
    }' tank.noise > tank.keys
  grep '^noise_vco_dbc' tank.keys >> "$PARAMS"
  grep -v '^noise_vco_dbc' tank.keys
}

# ----------------------------------------------------------------------------
# Band for the noise and filter runs
# ----------------------------------------------------------------------------
# The code nearest 6.4 GHz at VD = 0 and the corner's temperature.
choose_band() {
  local code best=0 error best_error=1e99
  for code in 0 1 2 3 4 5 6 7; do
    need "${OSC_CENTER[$code]:-}" "centre frequency of code $code"
    error=$(calc "sqrt((${OSC_CENTER[$code]} - 6.4e9)^2)")
    if [ "$(calc "$error < $best_error")" = 1 ]; then best=$code; best_error=$error; fi
  done
  BAND=$best
  BAND_B0=$(( best & 1 )); BAND_B1=$(( (best >> 1) & 1 )); BAND_B2=$(( (best >> 2) & 1 ))
  echo "noise_code = $BAND"
}

# ----------------------------------------------------------------------------
# Parameter file head
# ----------------------------------------------------------------------------
params_head() {
  {
    echo "# Loop model parameters from the block fits of the model bench"
    echo "corner = $SIGNOFF_CORNER"
    echo "process = $SIGNOFF_PROCESS"
    echo "vdd = $VDD"
    echo "temp = $CORNER_TEMP"
    echo "fref = $FREF"
    echo "divide = $DIVIDE"
    echo "vco_vd = ${VD_POINTS[*]}"
    echo "vco_temps = ${MODEL_TEMPS[*]}"
  } > "$PARAMS"
}
