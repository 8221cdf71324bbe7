#!/bin/bash
# ----------------------------------------------------------------------------
# spur.sh      Reference spur and mode gain from pump charge
# ----------------------------------------------------------------------------
# With the argument "case" the divider is replaced by clock sources and the
# known-answer skew of tests/cases/spur_skew.sh is run instead.
source bench/lib.sh

DECKS=$ROOT/bench/decks
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
mode=${1:-bench}
: "${SIGNOFF_VDD:?not set, run this bench through signoff}"

fref=200e6
period=5000      # ps
edge=30          # ps, reference and clock edges
lead=1000        # ps, first reference edge
boundary=200     # ps into each period, where a condition may change
duty=${SPUR_DUTY:-0.500}
probe=200        # ps, first reference delay of the current probe
least_gap=140    # ps, least gap from dn to up that the probe accepts
aim_gap=380      # ps, gap that a repeated probe aims at
code=4           # oscillator band, b2 b1 b0
cm_step=-0.002   # V, common-mode step of the second deck of the first pass
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# numerical settings
case ${SPUR_METHOD:-fast} in
  fast)  reltol=1e-3 chgtol=1e-14 grid=0 settle=1 passes=2 tmax=100 limit_fc=1.0 schedule=short vco_reltol=1e-3 ;;
  tight) reltol=1e-5 chgtol=1e-18 grid=1 settle=2 passes=2 tmax=20  limit_fc=0.4 schedule=full  vco_reltol=1e-4 ;;
  *)     echo "error: SPUR_METHOD is fast or tight" >&2; exit 1 ;;
esac
if [[ -n ${SPUR_TIGHTEN:-} ]]; then
  reltol=1e-6 chgtol=1e-19 grid=0.1 settle=2 passes=2 tmax=20 limit_fc=0.4 schedule=full vco_reltol=1e-4
fi
measure=1        # whole periods measured

# Fixture variants of the spur budget: the timing chain or ideal edges at
# the detector inputs, one shared bias or a copy for each pump, and both
# pumps or one of them firing.
chain=${SPUR_CHAIN:-real}
pumps=${SPUR_PUMPS:-both}
bias=${SPUR_BIAS:-shared}
[[ $mode == case ]] && chain=real

# Conditions as inphase:vd:divb_delay_ps. The snake order keeps every
# control step of a measured pass at 0.35 V or less. The case steps only the
# divb delay, so one period settles it. middle lists the conditions at
# VD = 0 that lie between two of the same mode.
middle=()
if [[ $mode == case ]]; then
  conditions=(0:0:0 0:0:2)
  labels=(nodelay delay)
  settle=1
elif [[ -n ${SPUR_CENTER:-} ]]; then
  conditions=(0:0:0 1:0:0)
  labels=(diff_0 inph_0)
else
  conditions=(0:-0.35:0 0:0:0 0:0.35:0 1:0.35:0 1:0:0 1:-0.35:0)
  labels=(diff_m035 diff_0 diff_p035 inph_p035 inph_0 inph_m035)
  middle=(1 4)
fi
n=${#conditions[@]}

field() { local IFS=: index=$2; set -- $1; echo "${!index}"; }

value() {   # file name
  awk -v k="$2" '$1 == k && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$1" ||
    { echo "error: no $2 in $1" >&2; return 1; }
}

calc() { awk "BEGIN { printf \"%.10g\", ($1) }"; }

# ----------------------------------------------------------------------------
# Oscillator gain
# ----------------------------------------------------------------------------
# Code 4 is the band nearest 6.4 GHz at tt. Kvco changes by about 3% a code,
# which moves a spur by 0.3 dB, so the code is not searched at each corner.
# Each control point is a run of its own, held from the operating point,
# because the varactor coupling nodes settle over about 8 ns after a step
# through their bias resistors. The CI settings run this deck at reltol
# 1e-3, which took about 40% of the CPU of 1e-4 and moved Kvco by 1.5% or
# less when the points were stepped in one run.
vco_points=(-0.35 0 0.35)
suffix=(m035 0 p035)
vco_start=8000   # ps
vco_window=1000

code_bits() {
  local bit
  for bit in 0 1 2; do
    printf 'Vb%d     b%d  0 {vdd*%d}\n' $bit $bit $(( (code >> bit) & 1 ))
  done
}

vco_deck() {   # point
  cat <<DECK
* spur bench, oscillator gain at code $code, VD = ${vco_points[$1]} V
$(header)
Vcp     vcp 0 {vdd/2+(${vco_points[$1]})/2}
Vcn     vcn 0 {vdd/2-(${vco_points[$1]})/2}
$(code_bits)
.include $DECKS/spur_vco.sp
.options method=trap reltol=$vco_reltol klu
.control
tran 3.125p $(( vco_start + vco_window ))p 0 3.125p
set wr_singlescale
set wr_vecnames
wrdata spur_vco$1.dat v(tp) v(tn)
quit
.endc
.end
DECK
}

for k in 0 1 2; do
  vco_deck $k > spur_vco$k.sp
  spice spur_vco$k.sp
  frequency[k]=$("$MEAS" freq spur_vco$k.dat "v(tp)-v(tn)" 0 --from ${vco_start}e-12 --to $(( vco_start + vco_window ))e-12)
done

# slope of the parabola through the three points, Hz/V
kvco[0]=$(calc "(-3*${frequency[0]} + 4*${frequency[1]} - ${frequency[2]})/0.7")
kvco[1]=$(calc "(${frequency[2]} - ${frequency[0]})/0.7")
kvco[2]=$(calc "(${frequency[0]} - 4*${frequency[1]} + 3*${frequency[2]})/0.7")

# ----------------------------------------------------------------------------
# Line transfer
# ----------------------------------------------------------------------------
# Z at each point includes the idle pump's output admittance, because the
# pump currents are read on held lines, and the biased oscillator's control
# port. The spurs take Z to the voltage across the varactors, sa of the body
# pair less gb of the gate pair, behind their 2 kOhm feeds, with both pairs
# weighted alike. Z at the port, Z without the oscillator and the filter
# alone are printed too. One deck holds every point, and the held lines and
# the links change between the .ac runs. It runs after the pump decks, at
# their common mode.
filter_point() {   # vd link oscillator-link name
  cat <<DECK
alter vhp dc = $(calc "$cm + ($1)/2")
alter vhn dc = $(calc "$cm - ($1)/2")
alter rpp = $2
alter rpn = $2
alter rop = $3
alter ron = $3
ac lin 3 200meg 400meg
let zd = mag(v(vcpo)-v(vcno))
let zv = mag(v(xosc.xvco.sa)-v(xosc.xvco.gb))
let z_fref_$4 = zd[0]
let z_2fref_$4 = zd[2]
let z_fref_var_$4 = zv[0]
let z_2fref_var_$4 = zv[2]
print z_fref_$4 z_2fref_$4 z_fref_var_$4 z_2fref_var_$4
DECK
}

# DC current of the idle pump across the lines at each point, from vcp to
# vcn, which is the averager's leak
leak_point() {   # vd name
  cat <<DECK
alter vhp dc = $(calc "$cm + ($1)/2")
alter vhn dc = $(calc "$cm - ($1)/2")
alter rpp = 1e-3
alter rpn = 1e-3
op
let leak_$2 = ((v(pvcn) - v(vcn)) - (v(pvcp) - v(vcp))) / 2e-3
print leak_$2
DECK
}

# ----------------------------------------------------------------------------
# Pump deck
# ----------------------------------------------------------------------------
# plan[k] is the condition of period k, and offset[s] the reference delay of
# condition s in ps. The first period is the start-up.
plan_probe() {
  plan=(0 0) measured=(1) first_measured=(1)
}

# In the short schedule the start-up period settles the first condition.
# The first pass reads only charge, so there a change of mode alone is not
# settled either. At tt that moved q_d by 0.02 fC, but at slow by up to
# 1.6 fC, and there the 0.7 V steps of the first pass left up to 0.9 fC, so
# a slow run often adds a short pass. The measured pass settles every
# change, because without it the fref line of inph_p035 moved by 3.7 dB.
plan_conditions() {   # settle-periods condition...
  local settle=$1 s j periods
  shift
  plan=($1) measured=() first_measured=()
  for s in "$@"; do
    periods=$settle
    if [[ $schedule == short ]]; then
      (( ${#plan[@]} == 1 && s == plan[0] )) && periods=0
      (( searching )) && same_line $s ${plan[-1]} && periods=0
    fi
    for (( j = 0; j < periods + measure; j++ )); do
      (( j == periods )) && first_measured[s]=${#plan[@]}
      (( j >= periods )) && measured+=(${#plan[@]})
      plan+=($s)
    done
  done
}

# same VD and divb delay
same_line() { [[ $(field ${conditions[$1]} 2):$(field ${conditions[$1]} 3) == $(field ${conditions[$2]} 2):$(field ${conditions[$2]} 3) ]]; }

pwl_join() { fold -w 200 -s | sed 's/^/+ /'; }

# one rising and one falling edge a period at the given start and high time
clock_pwl() {   # start-of-condition high
  local k t out="0 0"
  for (( k = 0; k < ${#plan[@]}; k++ )); do
    t=$(calc "$k*$period + $($1 ${plan[k]})")
    out+=" ${t}p 0 $(calc "$t + $edge")p {vdd}"
    t=$(calc "$t + $2")
    out+=" ${t}p {vdd} $(calc "$t + $edge")p 0"
  done
  echo "$out"
}

# one value a condition, stepped in 50 ps at the period boundaries
stepped_pwl() {   # expression-of-condition
  local k t out previous now
  previous=$($1 ${plan[0]})
  out="0 {$previous}"
  for (( k = 1; k < ${#plan[@]}; k++ )); do
    now=$($1 ${plan[k]})
    [[ $now == "$previous" ]] && continue
    t=$(( k * period + boundary ))
    out+=" ${t}p {$previous} $(( t + 50 ))p {$now}"
    previous=$now
  done
  echo "$out"
}
vcp_of() { echo "$cm+($(field ${conditions[$1]} 2))/2"; }
vcn_of() { echo "$cm-($(field ${conditions[$1]} 2))/2"; }
inphase_of() { echo "vdd*$(field ${conditions[$1]} 1)"; }

# edge starts within a period: the reference carries the condition's delay,
# div rises with it as in lock, divb half a period later plus its own delay
ref_start() { calc "$lead + ${offset[$1]}"; }
div_start() { echo $(( lead + 200 )); }
divb_start() { calc "$lead + 200 + $period/2 + $(field ${conditions[$1]} 3)"; }

# ideal edges at the detector inputs, the second pair half a period later
# in differential mode
r1_start() { calc "$lead + ${offset[$1]}"; }
d1_start() { echo $lead; }
r2_start() { calc "$lead + ${offset[$1]} + (1 - $(field ${conditions[$1]} 1))*$period/2"; }
d2_start() { calc "$lead + (1 - $(field ${conditions[$1]} 1))*$period/2 + $(field ${conditions[$1]} 3)"; }

# Breakpoints every grid step across the pump pulses of the measured
# periods, from 250 ps before to 720 ps after each firing reference edge.
# ngspice restarts from a short step after each one, so the grid is kept to
# the pulses alone.
grid_pwl() {
  local k s delay base out="0 0"
  for k in "${measured[@]}"; do
    s=${plan[k]}
    delay=${offset[s]}
    for base in 0 $(( period / 2 )); do
      (( base > 0 && $(field ${conditions[s]} 1) == 1 )) && continue
      out+=$(awk -v t0="$(( lead + k * period + base ))" -v delay="$delay" -v step=$grid 'BEGIN {
        first = (delay < 0 ? delay : 0) - 250; last = (delay > 0 ? delay : 0) + 720
        for (t = first; t <= last + step / 2; t += step) printf " %.4fp 0", t0 + t }')
    done
  done
  echo "$out"
}

# switch gates of the two pumps, per line: source on, sink on
gates() {
  local second=xcp
  [[ $bias == split ]] && second=xcq
  echo "v(xcp.u1b) v(xcp.d1t) v(${second}.d2b) v(${second}.u2t)"
}

# The deck runs 50 ps past the last boundary, because a window that ended
# on the last time point failed the check that it lies inside the data.
pump_deck() {   # name [pump-fixture]
  local stop=$(( ${#plan[@]} * period + boundary + 50 ))
  local prst2="0 {vdd} 500p {vdd} 530p 0" prst1="0 {vdd} 500p {vdd} 530p 0"
  [[ $pumps == 1 ]] && prst2="0 {vdd}"
  [[ $pumps == 2 ]] && prst1="0 {vdd}"
  cat <<DECK
* spur bench, pump deck $1
$(header)
.include $STDCELL
Vdd     vdd   0 {vdd}
Vprst1  prst1 0 pwl($prst1)
Vprst2  prst2 0 pwl($prst2)
Vhp     vcp   0 pwl($(stepped_pwl vcp_of))
Vhn     vcn   0 pwl($(stepped_pwl vcn_of))
DECK
  if (( $(calc "$grid > 0") )); then
    cat <<DECK
Vgrid   grid  0 pwl(
$(grid_pwl | pwl_join)
+ )
Rgrid   grid  0 1k
DECK
  fi
  if [[ $chain == ideal ]]; then
    local pin
    for pin in r1 d1 r2 d2; do
      cat <<DECK
V$pin     ${pin}s  0 pwl(
$(clock_pwl ${pin}_start "$(calc "$duty*$period")" | pwl_join)
+ )
R$pin     ${pin}s  $pin 50
DECK
    done
  else
    cat <<DECK
Vref    refs  0 pwl(
$(clock_pwl ref_start "$(calc "$duty*$period")" | pwl_join)
+ )
Rref    refs  refin 50
Vinph   inphase 0 pwl($(stepped_pwl inphase_of))
.include $DECKS/spur_chain.sp
DECK
    if [[ $mode == case ]]; then
      cat <<DECK
Vdiv    divs  0 pwl(
$(clock_pwl div_start $(( period / 2 )) | pwl_join)
+ )
Vdivb   divbs 0 pwl(
$(clock_pwl divb_start $(( period / 2 )) | pwl_join)
+ )
Rdiv    divs  div 50
Rdivb   divbs divb 50
Cwdiv   div   0 20f
Cwdivb  divb  0 20f
DECK
    else
      cat <<DECK
* One early 800 MHz edge takes the divider's release, so that the divider
* starts on the first regular edge.
Vc08    c08m  0 pulse(0 {vdd} 760.5p ${edge}p ${edge}p $(( 625 - edge ))p 1250p)
Vc08e   c08s  c08m pulse(0 {vdd} 300p ${edge}p ${edge}p 200p 1u)
Vrst    rst_n 0 pwl(0 0 30p 0 60p {vdd})
.include $DECKS/spur_div.sp
DECK
    fi
  fi
  local cp=spur_cp.sp
  [[ $bias == split ]] && cp=spur_cp_split.sp
  cp=${2:-$cp}
  cat <<DECK
.include $DECKS/spur_pump.sp
.include $DECKS/$cp
.options method=trap reltol=$reltol chgtol=$chgtol klu
.control
tran 2p ${stop}p 0 ${tmax}p
let ip = i(vhp)
let in = i(vhn)
set wr_singlescale
set wr_vecnames
wrdata $1.dat ip in v(up1) v(dn1) v(up2) v(dn2) v(vcm) $(gates)
quit
.endc
.end
DECK
}

start_of() { echo "$(( $1 * period + boundary ))e-12"; }

charge_of() {   # file signal period-index
  "$MEAS" charge "$1" "$2" ${period}e-12 --from "$(start_of $3)" --cycles $measure |
    awk '$1 == "mean" { print $3 }'
}

edge_of() {   # file signal rise|fall period-index: first crossing of vdd/2
  local t
  t=$("$MEAS" edges "$1" "$2" $half $3 --from "$(start_of $4)" --to "$(start_of $(( $4 + 1 )))" |
    head -n 1)
  [[ -n $t ]] || { echo "error: no $3 edge of $2 in period $4 of $1" >&2; return 1; }
  echo "$t"
}

phasor_of() {   # file signal harmonic period-index: amplitude and phase
  "$MEAS" dft "$1" "$2" $(calc "$3*$fref") --from "$(start_of $4)" --cycles $(( $3 * measure )) |
    awk '$1 == "amplitude" { a = $3 } $1 == "phase_deg" { p = $3 } END { print a, p }'
}

# ----------------------------------------------------------------------------
# Current probe
# ----------------------------------------------------------------------------
# Two periods of the first condition with the reference late by the probe
# delay. With dn leading, the flat part of each sink pulse gives the pump
# current on this sample, and the net charge gives the lock delay.
#
# The divider path is about 130 ps slower against the reference path at slow
# than at tt, so there 200 ps leaves dn too short a lead. When up follows dn
# by less than least_gap, the probe is run again with the reference later
# by the shortfall to aim_gap, because each up edge follows its reference
# edge. At tt and fast the first probe stands. The aim is long because at
# slow the sink on the low line settles over about 300 ps.
firing=(1 2)
[[ $pumps == both ]] || firing=($pumps)
cm=$half
probe_name=spur_probe
for (( attempt = 1; attempt <= 3; attempt++ )); do
  for (( s = 0; s < n; s++ )); do offset[s]=$probe; done
  plan_probe
  pump_deck $probe_name > $probe_name.sp
  spice $probe_name.sp

  k=${first_measured[0]}
  least=
  for pump in "${firing[@]}"; do
    t_dn=$(edge_of $probe_name.dat "v(dn$pump)" rise $k)
    t_up=$(edge_of $probe_name.dat "v(up$pump)" rise $k)
    gap=$(calc "($t_up - $t_dn)*1e12")
    least=$(calc "${least:-$gap} < $gap ? ${least:-$gap} : $gap")
  done
  (( $(calc "$least >= $least_gap") || attempt == 3 )) && break
  probe=$(calc "$probe + $aim_gap - $least")
  probe_name=spur_probe$(( attempt + 1 ))
done

for pump in "${firing[@]}"; do
  t_dn=$(edge_of $probe_name.dat "v(dn$pump)" rise $k)
  t_up=$(edge_of $probe_name.dat "v(up$pump)" rise $k)
  width=$(calc "$t_up - $t_dn - 80e-12")
  if (( $(calc "$width < 20e-12") )); then
    echo "error: dn$pump does not lead up$pump by the probe delay" >&2
    exit 1
  fi
  line=ip; (( pump == 2 )) && line=in
  q=$("$MEAS" charge $probe_name.dat $line "$width" --from "$(calc "$t_dn + 80e-12")" --cycles 1 |
    awk '$1 == "mean" { print $3 }')
  current[pump]=$(calc "($pump == 1 ? -1 : 1) * $q / $width")
done
[[ $pumps == 1 ]] && current[2]=${current[1]}
[[ $pumps == 2 ]] && current[1]=${current[2]}
icp=$(calc "(${current[1]} + ${current[2]})/2")
if (( $(calc "$icp < 10e-6") )); then
  echo "error: pump current of $icp A from the probe" >&2
  exit 1
fi
q_probe=$(calc "($(charge_of $probe_name.dat ip $k) - $(charge_of $probe_name.dat in $k))/2")
[[ $pumps == both ]] || q_probe=$(calc "2*$q_probe")
start_delay=$(calc "$probe + $q_probe/$icp*1e12")

# The common-mode search starts at the bias level of the operating point.
cm=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vcm)") column = i }
          NR == 2 { print $column }' $probe_name.dat)

# ----------------------------------------------------------------------------
# Conditions near lock
# ----------------------------------------------------------------------------
# A first pass moves each condition near lock, and the second is measured.
# In lock each line takes no net charge in a period, and what is left is
# removed to first order. The differential part q_d is a slightly longer
# pulse at the start of each pump's reference-driven switch, as a later
# reference gives. The common part q_c is a scaled sink pulse, as the
# common-mode loop gives by trimming both sinks. The CI settings accept up
# to 1 fC of q_d, because their integration error alone moves the charge by
# about 0.5 fC between passes.
for (( s = 0; s < n; s++ )); do offset[s]=$start_delay; done

# Later passes solve by the secant through the last two, and fall back to
# the probe's Icp when the two charges are too close to give a slope: when
# they differ by less than the charge the pass accepts, which is twice the
# integration error of the CI settings. A secant through two charges 0.7 fC
# apart once stepped slow sample 2 past its zero by 2.4 fC. Up to
# three passes are added while charge is left, because at slow the charge
# can step by about 1 fC a pass (slow sample 8 once needed two, and slow
# sample 2, whose lock delay lies an 800 MHz period later than sample 1's,
# needs three: the charge there moves 1.6 times as fast as the probe's
# current gives, so a pass falls short).
#
# The short schedule leaves the VD = 0 conditions out of the first pass and
# gives each the mean charge and delay of its neighbours, the same mode at
# -0.35 and +0.35 V. On the 24 samples of a whole CI run the solved delay at
# VD = 0 lay within 8 ps of that mean, which is 0.5 fC at the pump current.
# An added pass of the short schedule runs only the conditions that still
# hold too much charge, and the others keep their measured periods.
#
# Every deck holds one common mode, cm, which its operating point sets in
# the pump's averager. The averager takes the lines through about 10 MOhm,
# so a step of the held lines inside a deck reaches the common-mode
# amplifier only through its capacitors, about a fifth of the step at tt.
# The first pass holds vcm, and a deck beside it repeats its first
# condition cm_step lower, which gives dq_c/dV_cm on the sample. The step
# is small, so that a steeper common-mode loop stays linear over it. The
# mean q_c of the first pass sets the common mode of the second, and later
# passes keep it, so every measured period and the swapped deck share one.
# Each condition's own zero is printed from its q_c and that slope.
for (( pass = 1; pass <= passes + 3; pass++ )); do
  searching=0 run=() decks=()
  (( pass == 1 )) && [[ $schedule == short ]] && searching=1
  for (( s = 0; s < n; s++ )); do
    (( searching )) && [[ " ${middle[*]} " == *" $s "* ]] && continue
    (( pass > passes )) && [[ $schedule == short ]] &&
      (( $(calc "(${q_d[s]})^2 <= ($limit_fc*1e-15)^2") )) && continue
    run+=($s)
  done
  if (( pass == 1 )); then
    plan_conditions $settle ${run[0]}
    step_k=${first_measured[${run[0]}]}
    ( cm=$(calc "$cm + $cm_step"); pump_deck spur_cmstep ) > spur_cmstep.sp
    decks+=(spur_cmstep)
  fi
  plan_conditions $settle "${run[@]}"
  pump_deck spur_pass$pass > spur_pass$pass.sp
  decks+=(spur_pass$pass)
  running=()
  for deck in "${decks[@]}"; do
    spice $deck.sp &
    running+=($!)
  done
  wait_runs "a pump deck of pass $pass failed" "${running[@]}"

  data=spur_pass$pass.dat
  worst=0
  for s in "${run[@]}"; do
    k=${first_measured[s]}
    data_of[s]=$data k_of[s]=$k offset_of[s]=${offset[s]}
    q_p[s]=$(charge_of $data ip $k)
    q_n[s]=$(charge_of $data in $k)
    q_d[s]=$(calc "(${q_p[s]} - ${q_n[s]})/2")
    q_c[s]=$(calc "(${q_p[s]} + ${q_n[s]})/2")
    [[ $pumps == both ]] || q_d[s]=$(calc "2*${q_d[s]}")
    slope=$(calc "-$icp*1e-12")
    if (( pass > 1 )); then
      slope=$(awk -v q=${q_d[s]} -v q0=${last_charge[s]} -v d=${offset[s]} -v d0=${last_offset[s]} -v i=$icp -v lim=$limit_fc 'BEGIN {
        dq = q - q0; if (dq < 0) dq = -dq
        m = (d == d0 || dq < lim * 1e-15) ? 0 : (q - q0) / (d - d0)
        if (m > -0.25 * i * 1e-12 || m < -4 * i * 1e-12) m = -i * 1e-12
        printf "%.10g", m }')
    fi
    solved[s]=$(calc "${offset[s]} - ${q_d[s]}/($slope)")
    worst=$(calc "(${q_d[s]})^2 > ($worst)^2 ? sqrt((${q_d[s]})^2) : $worst")
  done
  if (( ${#run[@]} < n )); then
    for s in "${middle[@]}"; do
      q_d[s]=$(calc "(${q_d[s-1]} + ${q_d[s+1]})/2")
      q_c[s]=$(calc "(${q_c[s-1]} + ${q_c[s+1]})/2")
      solved[s]=$(calc "(${solved[s-1]} + ${solved[s+1]})/2")
    done
  fi

  # The common charge must fall as the common mode rises, or the pump's
  # common-mode loop has no lock point to find. A slope flatter than
  # 0.01 fC/mV means a loop without gain, or one saturated at both common
  # modes, and its step would throw the lines far off.
  if (( pass == 1 )); then
    q_step=$(calc "($(charge_of spur_cmstep.dat ip $step_k) + $(charge_of spur_cmstep.dat in $step_k))/2")
    cm_slope=$(calc "($q_step - ${q_c[${run[0]}]})/($cm_step)")
    if (( $(calc "$cm_slope > -0.01e-12") )); then
      echo "error: common charge moves by $(calc "$cm_slope*1e12") fC/mV with the common mode" >&2
      exit 1
    fi
  fi

  (( pass >= passes )) && (( $(calc "$worst <= $limit_fc*1e-15") )) && break
  for (( s = 0; s < n; s++ )); do
    last_offset[s]=${offset[s]} last_charge[s]=${q_d[s]} offset[s]=${solved[s]}
  done
  if (( pass < passes )); then
    cm=$(printf '%s\n' "${q_c[@]}" | awk -v cm=$cm -v m=$cm_slope '{ q += $1 } END { printf "%.10g", cm - q / NR / m }')
  fi
done
if (( $(calc "$worst > $limit_fc*1e-15") )); then
  echo "error: $(calc "$worst*1e15") fC of differential charge left in the last pass" >&2
  exit 1
fi

# Corrected line phasors. Signs follow the line currents: up1 sources into
# vcp and up2 sinks from vcn, so a later reference removes q_d from vcp at
# the start of up1 and adds it to vcn at the start of up2.
for (( s = 0; s < n; s++ )); do
  data=${data_of[s]} k=${k_of[s]}
  t0=$(calc "$k*$period*1e-12 + $boundary*1e-12")
  second=xcp
  [[ $bias == split ]] && second=xcq
  t_shift1=$t0 t_sink1=$t0 t_shift2=$t0 t_sink2=$t0
  if [[ $pumps != 2 ]]; then
    t_shift1=$(edge_of $data "v(xcp.u1b)" fall $k)
    t_sink1=$(calc "($(edge_of $data "v(xcp.d1t)" rise $k) + $(edge_of $data "v(xcp.d1t)" fall $k))/2")
  fi
  if [[ $pumps != 1 ]]; then
    t_shift2=$(edge_of $data "v($second.u2t)" rise $k)
    t_sink2=$(calc "($t_shift2 + $(edge_of $data "v($second.u2t)" fall $k))/2")
  fi

  # charge moved by the phase shift and by the sink trim, each line
  case $pumps in
    both) shift_p=${q_d[s]} shift_n=$(calc "-(${q_d[s]})") sink_p=${q_c[s]} sink_n=${q_c[s]} ;;
    1)    shift_p=${q_p[s]} shift_n=0 sink_p=0 sink_n=0 ;;
    2)    shift_p=0 shift_n=${q_n[s]} sink_p=0 sink_n=0 ;;
  esac
  for h in 1 2; do
    read -r a_p f_p < <(phasor_of $data ip $h $k)
    read -r a_n f_n < <(phasor_of $data in $h $k)
    awk -v h=$h -v f=$fref -v t0=$t0 -v ap=$a_p -v fp=$f_p -v an=$a_n -v fn=$f_n \
        -v dp=$shift_p -v dn=$shift_n -v cp=$sink_p -v cn=$sink_n \
        -v tu1=$t_shift1 -v ts1=$t_sink1 -v tu2=$t_shift2 -v ts2=$t_sink2 \
        -v inphase=$(field ${conditions[s]} 1) 'BEGIN {
      pi = atan2(0, -1); w = 2 * pi * h * f
      pr = ap * cos(fp * pi / 180); pj = ap * sin(fp * pi / 180)
      nr = an * cos(fn * pi / 180); nj = an * sin(fn * pi / 180)
      printf "raw_na = %.6g\n", sqrt(((pr - nr) / 2)^2 + ((pj - nj) / 2)^2) * 1e9

      # An impulse q at t has the phasor 2 q f exp(-j w (t - t0)). The held
      # figures keep the common charge, as the held lines do.
      pr -= 2 * f * dp * cos(w * (tu1 - t0)); pj += 2 * f * dp * sin(w * (tu1 - t0))
      nr -= 2 * f * dn * cos(w * (tu2 - t0)); nj += 2 * f * dn * sin(w * (tu2 - t0))
      printf "held_re = %.10g\nheld_im = %.10g\n", (pr - nr) / 2, (pj - nj) / 2
      pr -= 2 * f * cp * cos(w * (ts1 - t0)); pj += 2 * f * cp * sin(w * (ts1 - t0))
      nr -= 2 * f * cn * cos(w * (ts2 - t0)); nj += 2 * f * cn * sin(w * (ts2 - t0))
      printf "im_na = %.6g\n", sqrt(((pr - nr) / 2)^2 + ((pj - nj) / 2)^2) * 1e9

      # undo the half-period shift of pump 2 in differential mode
      sign = (inphase == 0 && h == 1) ? -1 : 1
      printf "common_na = %.6g\n", sqrt(((pr + sign * nr) / 2)^2 + ((pj + sign * nj) / 2)^2) * 1e9
      printf "anti_na = %.6g\n", sqrt(((pr - sign * nr) / 2)^2 + ((pj - sign * nj) / 2)^2) * 1e9
      printf "vcp_na = %.6g\nvcn_na = %.6g\n", sqrt(pr^2 + pj^2) * 1e9, sqrt(nr^2 + nj^2) * 1e9
    }' > line_${labels[s]}_$h.txt
  done
done

# ----------------------------------------------------------------------------
# Pump residues
# ----------------------------------------------------------------------------
# As its effect on VD, pump 1 puts g1 = P1(up1) - N1(dn1) on vcp and pump 2
# g2 = N2(up2) - P2(dn2) on vcn, P a source pulse and N a sink pulse. With
# each pump's inputs swapped, at the measured delays and common mode, pump 1
# gives g1s = P1(dn1) - N1(up1). Then g1 + g1s is a source pulse less a sink
# pulse of the same timing, the differential-mode residue, and g1 - g1s an
# up pulse less a down pulse, the in-phase residue. Pump 2 is read alike.
# The line transfer runs beside the swapped deck.
swapped=() running=()
if [[ $mode == bench && $pumps == both && $bias == shared ]]; then
  for (( s = 0; s < n; s++ )); do
    (( $(field ${conditions[s]} 1) == 0 )) && swapped+=($s) offset[s]=${offset_of[s]}
  done
fi
if (( ${#swapped[@]} )); then
  searching=0
  plan_conditions $settle "${swapped[@]}"
  pump_deck spur_swap spur_cp_swap.sp > spur_swap.sp
  spice spur_swap.sp &
  running+=($!)
fi

{
  echo "* spur bench, line transfer at each control point"
  header
  code_bits
  echo ".include $DECKS/spur_filter.sp"
  echo ".control"
  for k in 0 1 2; do
    filter_point ${vco_points[k]} 1e-3 1e-3 ${suffix[k]}
    filter_point ${vco_points[k]} 1e-3 1e9 nosc_${suffix[k]}
  done
  filter_point 0 1e9 1e9 alone
  for k in 0 1 2; do
    leak_point ${vco_points[k]} ${suffix[k]}
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > spur_filter.sp
spice spur_filter.sp &
running+=($!)
wait_runs "the swapped pump deck or the line transfer failed" "${running[@]}"

for k in 0 1 2; do
  z_fref[k]=$(value spur_filter.log z_fref_var_${suffix[k]})
  z_2fref[k]=$(value spur_filter.log z_2fref_var_${suffix[k]})
done

# fref phasor of a line, real and imaginary part, with the line's net
# charge taken out at the centre of the pump's two switch windows
residue_phasor() {   # file line pump period-index
  local file=$1 line=$2 k=$4 source=xcp.u1b sink=xcp.d1t edge crossing centre=0 amplitude phase
  (( $3 == 2 )) && source=xcp.d2b sink=xcp.u2t
  for edge in "$source fall" "$source rise" "$sink rise" "$sink fall"; do
    crossing=$(edge_of $file "v(${edge% *})" ${edge#* } $k)
    centre=$(calc "$centre + $crossing/4")
  done
  read -r amplitude phase < <(phasor_of $file $line 1 $k)
  awk -v a=$amplitude -v p=$phase -v q=$(charge_of $file $line $k) -v t=$centre -v f=$fref \
      -v t0=$(calc "$k*$period*1e-12 + $boundary*1e-12") 'BEGIN {
    pi = atan2(0, -1); w = 2 * pi * f
    printf "%.10g %.10g\n", a * cos(p * pi / 180) - 2 * f * q * cos(w * (t - t0)),
                            a * sin(p * pi / 180) + 2 * f * q * sin(w * (t - t0)) }'
}

declare -A residue
for s in "${swapped[@]}"; do
  point=${labels[s]#diff_}
  for pump in 1 2; do
    line=ip; (( pump == 2 )) && line=in
    read -r p_re p_im < <(residue_phasor ${data_of[s]} $line $pump ${k_of[s]})
    read -r s_re s_im < <(residue_phasor spur_swap.dat $line $pump ${first_measured[s]})
    residue[pn${pump}_$point]=$(calc "sqrt(($p_re + $s_re)^2 + ($p_im + $s_im)^2)*1e9")
    residue[ud${pump}_$point]=$(calc "sqrt(($p_re - $s_re)^2 + ($p_im - $s_im)^2)*1e9")
  done
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figures=spur_figures.txt
: > $figures
figure() { printf '%s = %s\n' "$1" "$2" >> $figures; }

point_of() {   # vd: index into the oscillator points
  case $1 in -0.35) echo 0 ;; 0) echo 1 ;; 0.35) echo 2 ;; esac
}

spur_of() {   # current-A harmonic point
  local z=${z_fref[$3]}
  (( $2 == 2 )) && z=${z_2fref[$3]}
  calc "20*log($1*$z*${kvco[$3]}/(2*$2*$fref))/log(10) - 6.02"
}

for k in 0 1 2; do
  figure kvco_mhz_per_v_${suffix[k]} "$(calc "${kvco[k]}/1e6")"
done
for k in 0 1 2; do
  figure z_fref_ohm_${suffix[k]} "${z_fref[k]}"
  figure z_2fref_ohm_${suffix[k]} "${z_2fref[k]}"
  figure z_fref_port_ohm_${suffix[k]} "$(value spur_filter.log z_fref_${suffix[k]})"
  figure z_2fref_port_ohm_${suffix[k]} "$(value spur_filter.log z_2fref_${suffix[k]})"
  figure z_fref_nosc_ohm_${suffix[k]} "$(value spur_filter.log z_fref_nosc_${suffix[k]})"
  figure z_2fref_nosc_ohm_${suffix[k]} "$(value spur_filter.log z_2fref_nosc_${suffix[k]})"
done
figure z_fref_filter_ohm "$(value spur_filter.log z_fref_alone)"
figure z_2fref_filter_ohm "$(value spur_filter.log z_2fref_alone)"
figure icp_ua "$(calc "$icp*1e6")"
figure probe_delay_ps "$probe"
figure cm_held_mv "$(calc "($cm - $half)*1e3")"
figure cm_slope_fc_per_mv "$(calc "$cm_slope*1e12")"

declare -A spur
for (( s = 0; s < n; s++ )); do
  point=$(point_of "$(field ${conditions[s]} 2)")
  for h in 1 2; do
    name=fref; (( h == 2 )) && name=2fref
    for part in im raw common anti vcp vcn; do
      figure ${part}_${name}_na_${labels[s]} "$(value line_${labels[s]}_$h.txt ${part}_na)"
    done
    spur[${s}_$h]=$(spur_of "$(value line_${labels[s]}_$h.txt im_na)e-9" $h $point)
    figure spur_${name}_dbc_${labels[s]} "${spur[${s}_$h]}"
  done
  figure residual_fc_${labels[s]} "$(calc "${q_d[s]}*1e15")"
  figure mismatch_fc_${labels[s]} "$(calc "${q_c[s]}*1e15")"
  figure delay_ps_${labels[s]} "${solved[s]}"
  figure cm_offset_mv_${labels[s]} "$(calc "($cm - ${q_c[s]}/$cm_slope - $half)*1e3")"
done

for s in "${swapped[@]}"; do
  point=${labels[s]#diff_}
  for kind in pn ud; do
    figure ${kind}_residue1_na_$point "${residue[${kind}1_$point]}"
    figure ${kind}_residue2_na_$point "${residue[${kind}2_$point]}"
    figure ${kind}_residue_na_$point "$(calc "${residue[${kind}1_$point]} > ${residue[${kind}2_$point]} ? ${residue[${kind}1_$point]} : ${residue[${kind}2_$point]}")"
  done
done

if [[ $mode == case ]]; then
  # The 2 ps of divb delay leaves each pump a net pulse of 1 ps, of
  # opposite sign in VD half a period apart, while the lines are held. The
  # line is the difference of the two conditions' fref bins with their
  # differential charge removed and their common charge kept, so any skew
  # the blocks already have drops out.
  im_delta=$(calc "sqrt(($(value line_delay_1.txt held_re) - $(value line_nodelay_1.txt held_re))^2 + ($(value line_delay_1.txt held_im) - $(value line_nodelay_1.txt held_im))^2)")
  im_expected=$(calc "2*$icp*1e-12*$fref")
  figure skew_ps "$(calc "2*(${solved[1]} - ${solved[0]})")"
  figure im_expected_na "$(calc "$im_expected*1e9")"
  figure im_measured_na "$(calc "$im_delta*1e9")"
  figure spur_expected_dbc "$(spur_of $im_expected 1 1)"
  figure spur_measured_dbc "$(spur_of $im_delta 1 1)"
  figure spur_error_db "$(calc "20*log($im_delta/$im_expected)/log(10)")"
else
  declare -A index
  worst_diff=() worst_inph=() center_diff=() center_inph=()
  for (( s = 0; s < n; s++ )); do
    index[${labels[s]}]=$s
    for h in 1 2; do
      entry="${labels[s]}_h$h=${spur[${s}_$h]}"
      [[ ${labels[s]} == diff_* ]] && worst_diff+=("$entry")
      [[ ${labels[s]} == inph_* ]] && worst_inph+=("$entry")
      [[ ${labels[s]} == diff_0 ]] && center_diff+=("$entry")
      [[ ${labels[s]} == inph_0 ]] && center_inph+=("$entry")
    done
  done
  for point in m035 0 p035; do
    [[ -n ${index[diff_$point]:-} ]] || continue
    figure skew_ps_$point "$(calc "2*(${solved[${index[diff_$point]}]} - ${solved[${index[inph_$point]}]})")"
  done
  figure skew_ps "$(calc "2*(${solved[${index[diff_0]}]} - ${solved[${index[inph_0]}]})")"

  diff_worst=$("$MEAS" worst max "${worst_diff[@]}" | awk '{ print $3 }')
  inph_worst=$("$MEAS" worst max "${worst_inph[@]}" | awk '{ print $3 }')
  diff_center=$("$MEAS" worst max "${center_diff[@]}" | awk '{ print $3 }')
  inph_center=$("$MEAS" worst max "${center_inph[@]}" | awk '{ print $3 }')
  figure diff_spur_dbc "$diff_worst"
  figure inph_spur_dbc "$inph_worst"
  figure spur_gain_db "$(calc "$inph_worst - $diff_worst")"
  figure spur_gain_center_db "$(calc "$inph_center - $diff_center")"

  # The pumps replace the leak's charge every period, a fref line of twice
  # the leak in in-phase mode, which differential mode cancels.
  for k in 0 1 2; do
    point=${suffix[k]}
    [[ -n ${index[inph_$point]:-} ]] || continue
    leak=$(value spur_filter.log leak_$point)
    figure leak_na_$point "$(calc "$leak*1e9")"
    figure leak_share_pct_$point "$(calc "200*sqrt(($leak)^2)*1e9/$(value line_inph_${point}_1.txt im_na)")"
  done
fi

# every figure must be a finite number
awk '$3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print "error: " $1 " is " $3 > "/dev/stderr"; bad = 1 }
     END { exit bad }' $figures
cat $figures
