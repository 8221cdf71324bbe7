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

fref=200e6
period=5000      # ps
edge=30          # ps, reference and clock edges
lead=1000        # ps, first reference edge
boundary=200     # ps into each period, where a condition may change
duty=${SPUR_DUTY:-0.500}
probe=200        # ps, first-pass delay of the reference
settle=2         # periods after every change
measure=1        # whole periods measured
grid=1           # ps, largest step across the pump pulses
reltol=1e-5
chgtol=1e-18
code=3           # oscillator band, b2 b1 b0

# one-off check, every tolerance tightened tenfold
if [[ -n ${SPUR_TIGHTEN:-} ]]; then
  grid=0.1 reltol=1e-6 chgtol=1e-19
fi

# Conditions as inphase:vd:divb_delay_ps. The snake order keeps every
# control step at 0.35 V or less. The case steps only the divb delay, so
# one period settles it.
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
# Code 3 is the band nearest 6.4 GHz at tt. Kvco changes by about 3% a code,
# which moves a spur by 0.3 dB, so the code is not searched at each corner.
vco_points=(-0.35 0 0.35)
suffix=(m035 0 p035)
vco_start=30000  # ps, start-up and three bias time constants
vco_settle=8000
vco_window=2000

vco_deck() {
  local pwl_p="0 {vdd/2+(${vco_points[0]})/2}" pwl_n="0 {vdd/2-(${vco_points[0]})/2}"
  local k t stop
  for (( k = 1; k < 3; k++ )); do
    t=$(( vco_start + vco_window + (k - 1) * (vco_settle + vco_window) ))
    pwl_p+=" ${t}p {vdd/2+(${vco_points[k-1]})/2} $(( t + 50 ))p {vdd/2+(${vco_points[k]})/2}"
    pwl_n+=" ${t}p {vdd/2-(${vco_points[k-1]})/2} $(( t + 50 ))p {vdd/2-(${vco_points[k]})/2}"
  done
  stop=$(( t + 50 + vco_settle + vco_window ))
  cat <<DECK
* spur bench, oscillator gain at code $code
$(header)
Vcp     vcp 0 pwl($pwl_p)
Vcn     vcn 0 pwl($pwl_n)
Vb0     b0  0 {vdd*$(( code & 1 ))}
Vb1     b1  0 {vdd*$(( (code >> 1) & 1 ))}
Vb2     b2  0 {vdd*$(( (code >> 2) & 1 ))}
.include $DECKS/spur_vco.sp
.options method=trap reltol=1e-4 klu
.control
tran 3.125p ${stop}p 0 3.125p
set wr_singlescale
set wr_vecnames
wrdata spur_vco.dat v(tp) v(tn)
quit
.endc
.end
DECK
}

vco_deck > spur_vco.sp
spice spur_vco.sp

for k in 0 1 2; do
  from=$vco_start
  (( k > 0 )) && from=$(( vco_start + vco_window + (k - 1) * (vco_settle + vco_window) + 50 + vco_settle ))
  frequency[k]=$("$MEAS" freq spur_vco.dat "v(tp)-v(tn)" 0 --from ${from}e-12 --to $(( from + vco_window ))e-12)
done

# slope of the parabola through the three points, Hz/V
kvco[0]=$(calc "(-3*${frequency[0]} + 4*${frequency[1]} - ${frequency[2]})/0.7")
kvco[1]=$(calc "(${frequency[2]} - ${frequency[0]})/0.7")
kvco[2]=$(calc "(${frequency[0]} - 4*${frequency[1]} + 3*${frequency[2]})/0.7")

# ----------------------------------------------------------------------------
# Line transfer
# ----------------------------------------------------------------------------
# Z at each point includes the idle pump's output admittance, because the
# pump currents are read on held lines. The filter alone is printed too.
filter_deck() {   # vd link
  echo "* spur bench, line transfer at VD = $1"
  header
  echo ".param vd=$1 link=$2"
  echo ".include $DECKS/spur_filter.sp"
  echo ".end"
}

for k in 0 1 2; do
  filter_deck ${vco_points[k]} 1m > spur_filter_${suffix[k]}.sp
  spice spur_filter_${suffix[k]}.sp
  z_fref[k]=$(value spur_filter_${suffix[k]}.log z_fref)
  z_2fref[k]=$(value spur_filter_${suffix[k]}.log z_2fref)
done
filter_deck 0 1g > spur_filter_alone.sp
spice spur_filter_alone.sp

# ----------------------------------------------------------------------------
# Pump deck
# ----------------------------------------------------------------------------
# Period k belongs to condition periods[k]. The first condition gets one
# extra period for the divider and phase detector start-up.
periods=(0) measured=() first_measured=()
for (( s = 0; s < n; s++ )); do
  for (( j = 0; j < settle + measure; j++ )); do
    (( j == settle )) && first_measured[s]=${#periods[@]}
    (( j >= settle )) && measured+=(${#periods[@]})
    periods+=($s)
  done
done
total=${#periods[@]}
stop=$(( total * period + boundary ))

pwl_join() { fold -w 200 -s | sed 's/^/+ /'; }

# reference, one rising and one falling edge a period, shifted by the
# condition's delay
reference_pwl() {
  local k s delay t out="0 0"
  for (( k = 0; k < total; k++ )); do
    s=${periods[k]}
    delay=${offset[s]}
    t=$(calc "$lead + $k*$period + $delay")
    out+=" ${t}p 0 $(calc "$t + $edge")p {vdd}"
    t=$(calc "$t + $duty*$period")
    out+=" ${t}p {vdd} $(calc "$t + $edge")p 0"
  done
  echo "$out"
}

# one value a condition, stepped in 50 ps at the period boundaries
stepped_pwl() {   # expression-of-condition
  local k t out previous now
  previous=$($1 ${periods[0]})
  out="0 {$previous}"
  for (( k = 1; k < total; k++ )); do
    now=$($1 ${periods[k]})
    [[ $now == "$previous" ]] && continue
    t=$(( k * period + boundary ))
    out+=" ${t}p {$previous} $(( t + 50 ))p {$now}"
    previous=$now
  done
  echo "$out"
}
vcp_of() { echo "vdd/2+($(field ${conditions[$1]} 2))/2"; }
vcn_of() { echo "vdd/2-($(field ${conditions[$1]} 2))/2"; }
inphase_of() { echo "vdd*$(field ${conditions[$1]} 1)"; }

# divider sources of the known-answer case: div rises with the reference
# as in lock, divb half a period later plus the condition's delay
div_pwl() {   # extra-delay(0|1)
  local k s t delay out="0 0"
  local start=$(( lead + 200 ))
  (( $1 )) && start=$(( start + period / 2 ))
  for (( k = 0; k < total; k++ )); do
    s=${periods[k]}
    delay=0
    (( $1 )) && delay=$(field ${conditions[s]} 3)
    t=$(calc "$start + $k*$period + $delay")
    out+=" ${t}p 0 $(calc "$t + $edge")p {vdd}"
    t=$(calc "$t + $period/2")
    out+=" ${t}p {vdd} $(calc "$t + $edge")p 0"
  done
  echo "$out"
}

# Breakpoints every grid step across the pump pulses of the measured
# periods, from 250 ps after the undelayed edge, where a leading sink pulse
# starts, to 720 ps after the delayed one. ngspice restarts from a short
# step after each one, so the grid is kept to the pulses alone.
grid_pwl() {
  local k s delay base out="0 0"
  for k in "${measured[@]}"; do
    s=${periods[k]}
    delay=${offset[s]}
    for base in 0 $(( period / 2 )); do
      (( base > 0 && $(field ${conditions[s]} 1) == 1 )) && continue
      out+=$(awk -v t0="$(( lead + k * period + base ))" -v delay="$delay" -v step=$grid 'BEGIN {
        first = (delay < 0 ? delay : 0) + 250; last = (delay > 0 ? delay : 0) + 720
        for (t = first; t <= last + step / 2; t += step) printf " %.4fp 0", t0 + t }')
    done
  done
  echo "$out"
}

pump_deck() {   # pass
  cat <<DECK
* spur bench, pump pass $1
$(header)
.include $STDCELL
Vdd     vdd   0 {vdd}
Vref    refs  0 pwl(
$(reference_pwl | pwl_join)
+ )
Rref    refs  refin 50
Vprst   prst  0 pwl(0 {vdd} 500p {vdd} 530p 0)
Vinph   inphase 0 pwl($(stepped_pwl inphase_of))
Vhp     vcp   0 pwl($(stepped_pwl vcp_of))
Vhn     vcn   0 pwl($(stepped_pwl vcn_of))
Vgrid   grid  0 pwl(
$(grid_pwl | pwl_join)
+ )
Rgrid   grid  0 1k
DECK
  if [[ $mode == case ]]; then
    cat <<DECK
Vdiv    divs  0 pwl(
$(div_pwl 0 | pwl_join)
+ )
Vdivb   divbs 0 pwl(
$(div_pwl 1 | pwl_join)
+ )
Rdiv    divs  div 50
Rdivb   divbs divb 50
Cwdiv   div   0 20f
Cwdivb  divb  0 20f
DECK
  else
    cat <<DECK
Vc08    c08s  0 pulse(0 {vdd} 760.5p ${edge}p ${edge}p $(( 625 - edge ))p 1250p)
Vrst    rst_n 0 pwl(0 0 270p 0 300p {vdd})
.include $DECKS/spur_div.sp
DECK
  fi
  cat <<DECK
.include $DECKS/spur_pump.sp
.options method=trap reltol=$reltol chgtol=$chgtol klu
.control
tran 2p ${stop}p 0 20p
let id = (i(vhp)-i(vhn))/2
let icm = (i(vhp)+i(vhn))/2
let ip = i(vhp)
let in = i(vhn)
set wr_singlescale
set wr_vecnames
wrdata spur_pass$1.dat id icm ip in v(up1) v(dn1) v(up2) v(dn2)
quit
.endc
.end
DECK
}

point_of() {   # vd: index into the oscillator points
  case $1 in -0.35) echo 0 ;; 0) echo 1 ;; 0.35) echo 2 ;; esac
}

start_of() { echo "$(( $1 * period + boundary ))e-12"; }

charge_of() {   # file signal condition
  local k=${first_measured[$3]}
  "$MEAS" charge "$1" "$2" ${period}e-12 --from "$(start_of $k)" --cycles $measure |
    awk '$1 == "mean" { print $3 }'
}

first_edge() {   # file signal from-period
  "$MEAS" edges "$1" "$2" 0.5 rise --from "$(start_of $3)" --to "$(start_of $(( $3 + 1 )))" |
    head -n 1
}

# ----------------------------------------------------------------------------
# First pass, reference late by the probe delay
# ----------------------------------------------------------------------------
# With dn leading, the flat part of each sink pulse gives that pump's
# current, so the charge-to-delay slope is measured on the same sample.
for (( s = 0; s < n; s++ )); do offset[s]=$probe; done
pump_deck 1 > spur_pass1.sp
spice spur_pass1.sp

for (( s = 0; s < n; s++ )); do
  k=${first_measured[s]}
  charge1[s]=$(charge_of spur_pass1.dat id $s)
  for pump in 1 2; do
    t_dn=$(first_edge spur_pass1.dat "v(dn$pump)" $k)
    t_up=$(first_edge spur_pass1.dat "v(up$pump)" $k)
    width=$(calc "$t_up - $t_dn - 80e-12")
    if awk -v w="$width" 'BEGIN { exit !(w < 20e-12) }'; then
      echo "error: dn$pump does not lead up$pump by the probe delay (${labels[s]})" >&2
      exit 1
    fi
    line=ip; (( pump == 2 )) && line=in
    q=$("$MEAS" charge spur_pass1.dat $line "$width" --from "$(calc "$t_dn + 80e-12")" --cycles 1 |
      awk '$1 == "mean" { print $3 }')
    current[pump]=$(calc "($pump == 1 ? -1 : 1) * $q / $width")
  done
  icp[s]=$(calc "(${current[1]} + ${current[2]})/2")
  offset[s]=$(calc "$probe + ${charge1[s]}/${icp[s]}*1e12")
done

# ----------------------------------------------------------------------------
# Second pass at the solved delays
# ----------------------------------------------------------------------------
pump_deck 2 > spur_pass2.sp
spice spur_pass2.sp

for (( s = 0; s < n; s++ )); do
  k=${first_measured[s]}
  charge2[s]=$(charge_of spur_pass2.dat id $s)
  common[s]=$(charge_of spur_pass2.dat icm $s)
  solved[s]=$(calc "${offset[s]} + ${charge2[s]}/${icp[s]}*1e12")
  point=$(point_of "$(field ${conditions[s]} 2)")
  "$MEAS" spur spur_pass2.dat id --kvco "${kvco[point]}" --fref $fref --from "$(start_of $k)" \
    --cycles $measure --z1 "${z_fref[point]}" --z2 "${z_2fref[point]}" > spur_${labels[s]}.txt
  "$MEAS" dft spur_pass2.dat id $fref --from "$(start_of $k)" --cycles $measure > dft_${labels[s]}.txt
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figures=spur_figures.txt
: > $figures
figure() { printf '%s = %s\n' "$1" "$2" >> $figures; }

for k in 0 1 2; do
  figure kvco_mhz_per_v_${suffix[k]} "$(calc "${kvco[k]}/1e6")"
done
for k in 0 1 2; do
  figure z_fref_ohm_${suffix[k]} "${z_fref[k]}"
  figure z_2fref_ohm_${suffix[k]} "${z_2fref[k]}"
done
figure z_fref_filter_ohm "$(value spur_filter_alone.log z_fref)"
figure z_2fref_filter_ohm "$(value spur_filter_alone.log z_2fref)"

if [[ $mode == case ]]; then
  # The 2 ps of divb delay leaves each pump a net pulse of 1 ps, of
  # opposite sign in VD half a period apart. The line is taken as the
  # difference of the two conditions' fref bins, so any skew the blocks
  # already have drops out.
  read -r a0 p0 < <(awk '$1 == "amplitude" { a = $3 } $1 == "phase_deg" { p = $3 } END { print a, p }' dft_nodelay.txt)
  read -r a1 p1 < <(awk '$1 == "amplitude" { a = $3 } $1 == "phase_deg" { p = $3 } END { print a, p }' dft_delay.txt)
  im_delta=$(calc "sqrt(($a1*cos($p1*atan2(0,-1)/180) - $a0*cos($p0*atan2(0,-1)/180))^2 + ($a1*sin($p1*atan2(0,-1)/180) - $a0*sin($p0*atan2(0,-1)/180))^2)")
  im_expected=$(calc "2*${icp[1]}*1e-12*$fref")
  spur_of() { calc "20*log($1*${z_fref[1]}*${kvco[1]}/(2*$fref))/log(10) - 6.02"; }
  figure icp_ua "$(calc "${icp[1]}*1e6")"
  figure skew_ps "$(calc "2*(${solved[1]} - ${solved[0]})")"
  figure im_expected_na "$(calc "$im_expected*1e9")"
  figure im_measured_na "$(calc "$im_delta*1e9")"
  figure spur_nodelay_dbc "$(value spur_nodelay.txt spur_fref_dbc)"
  figure spur_delay_dbc "$(value spur_delay.txt spur_fref_dbc)"
  figure spur_expected_dbc "$(spur_of $im_expected)"
  figure spur_measured_dbc "$(spur_of $im_delta)"
  figure spur_error_db "$(calc "20*log($im_delta/$im_expected)/log(10)")"
  figure residual_fc "$(calc "sqrt((${charge2[0]})^2 + (${charge2[1]})^2)*1e15")"
else
  worst_diff=() worst_inph=() center_diff=() center_inph=()
  for (( s = 0; s < n; s++ )); do
    kind=${labels[s]%%_*}
    point=${labels[s]#*_}
    for m in fref 2fref; do
      dbc=$(value spur_${labels[s]}.txt spur_${m}_dbc)
      figure spur_${kind}_${m}_dbc_$point "$dbc"
      if [[ $kind == diff ]]; then worst_diff+=("$point$m=$dbc"); else worst_inph+=("$point$m=$dbc"); fi
      if [[ $point == 0 && $kind == diff ]]; then center_diff+=("$m=$dbc"); fi
      if [[ $point == 0 && $kind == inph ]]; then center_inph+=("$m=$dbc"); fi
    done
    figure mismatch_fc_${labels[s]#*_}_$kind "$(calc "${common[s]}*1e15")"
    figure delay_ps_${labels[s]} "${solved[s]}"
  done
  declare -A diff_index inph_index
  for (( s = 0; s < n; s++ )); do
    [[ ${labels[s]} == diff_* ]] && diff_index[${labels[s]#diff_}]=$s
    [[ ${labels[s]} == inph_* ]] && inph_index[${labels[s]#inph_}]=$s
  done
  for point in m035 0 p035; do
    [[ -n ${diff_index[$point]:-} ]] || continue
    figure skew_ps_$point "$(calc "2*(${solved[${diff_index[$point]}]} - ${solved[${inph_index[$point]}]})")"
  done
  figure skew_ps "$(calc "2*(${solved[${diff_index[0]}]} - ${solved[${inph_index[0]}]})")"
  figure icp_ua "$(calc "${icp[${diff_index[0]}]}*1e6")"
  residual=0
  for (( s = 0; s < n; s++ )); do
    residual=$(calc "(${charge2[s]})^2 > ($residual*1e-15)^2 ? sqrt((${charge2[s]})^2)*1e15 : $residual")
  done
  figure residual_fc "$residual"

  diff_worst=$("$MEAS" worst max "${worst_diff[@]}" | awk '{ print $3 }')
  inph_worst=$("$MEAS" worst max "${worst_inph[@]}" | awk '{ print $3 }')
  diff_center=$("$MEAS" worst max "${center_diff[@]}" | awk '{ print $3 }')
  inph_center=$("$MEAS" worst max "${center_inph[@]}" | awk '{ print $3 }')
  figure diff_spur_dbc "$diff_worst"
  figure inph_spur_dbc "$inph_worst"
  figure spur_gain_db "$(calc "$inph_worst - $diff_worst")"
  figure spur_gain_center_db "$(calc "$inph_center - $diff_center")"
fi

# Every figure must be a finite number. The second pass must also have
# brought the net differential charge near zero, because the spurs are
# only those of lock when it has.
awk '$3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print "error: " $1 " is " $3 > "/dev/stderr"; bad = 1 }
     END { exit bad }' $figures
cat $figures
if awk -v r="$(value $figures residual_fc)" 'BEGIN { exit !(r > 0.2) }'; then
  echo "error: net differential charge of $(value $figures residual_fc) fC left at the solved delay" >&2
  exit 1
fi
