#!/bin/bash
# ----------------------------------------------------------------------------
# div.sh      High-speed divider chain testbench
# ----------------------------------------------------------------------------
source bench/lib.sh

VDD=$SIGNOFF_VDD
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# deck NAME FIN AMPLITUDE STOP
deck() {
  local name=$1 fin=$2 amp=$3 stop=$4
  cat > "$name.sp" <<DECK
* div chain, $fin Hz input, $amp V a side
$(header)
.include $STDCELL

.param vsup=$VDD fin=$fin amp=$amp
.options method=trap

* supplies, chain apart from its loads
vchain vdd  0 {vsup}
vload  vddl 0 {vsup}

* tank-like input, VDD/2 common mode, 100 ohm a side
vtp stp 0 sin({vsup/2}  {amp} {fin})
vtn stn 0 sin({vsup/2} {-amp} {fin})
rtp stp tp 100
rtn stn tn 100
ctp tp 0 10f
ctn tn 0 10f

* bias currents, as the bias block's mirror outputs
ibd1 vdd ib_div1 20u
ibd2 vdd ib_div2 20u
ibb1 vdd ib_buf1 20u
ibb2 vdd ib_buf2 20u

* chain
xdiv1 vdd 0 tp tn d1p d1n ib_div1 cml_div2 scale=1
xdiv2 vdd 0 d1p d1n d2p d2n ib_div2 cml_div2 scale=0.8
xbuf1 vdd 0 d1p d1n spine ib_buf1 cml2cmos scale=1
xbuf2 vdd 0 d2p d2n c16 ib_buf2 cml2cmos scale=0.25
xtspc vdd 0 c16 q tspc_div2

* wires, 0.2 fF/um
cwd1p d1p   0 8f
cwd1n d1n   0 8f
cwd2p d2p   0 6f
cwd2n d2n   0 6f
cwc16 c16   0 6f
cwq   q     0 6f
cwsp  spine 0 100f

* spine: 500 um of route and four clock buffers
xsb1 sb1 spine vddl 0 sg13g2_buf_8
xsb2 sb2 spine vddl 0 sg13g2_buf_8
xsb3 sb3 spine vddl 0 sg13g2_buf_8
xsb4 sb4 spine vddl 0 sg13g2_buf_8
csb1 sb1 0 20f
csb2 sb2 0 20f
csb3 sb3 0 20f
csb4 sb4 0 20f

* static divider's first flip-flop, toggling
xff qf qfn q qfn vddl vddl 0 sg13g2_dfrbp_1

* The chain is exactly symmetric, so noise-free it can sit at its balance
* point. Start the first latches unbalanced to stand in for noise.
.ic v(d1p)={vsup-0.1} v(d1n)={vsup-0.4} v(d2p)={vsup-0.1} v(d2n)={vsup-0.4}

.tran {0.02/fin} $stop 0 {0.02/fin}

* spine edges and supply
.meas tran sr1 when v(spine)={vsup/2} rise=30
.meas tran sr2 when v(spine)={vsup/2} rise=70
.meas tran sf1 when v(spine)={vsup/2} fall=30
.meas tran sf2 when v(spine)={vsup/2} fall=31
.meas tran smax max v(spine) from={$stop/2} to=$stop
.meas tran smin min v(spine) from={$stop/2} to=$stop

* TSPC output edges
.meas tran qr1 when v(q)={vsup/2} rise=8
.meas tran qr2 when v(q)={vsup/2} rise=18
.meas tran qmax max v(q) from={$stop/2} to=$stop
.meas tran qmin min v(q) from={$stop/2} to=$stop

.meas tran ichain avg i(vchain) from={$stop/4} to=$stop
.end
DECK
}

# value NAME LOG
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { print $3; exit }' "$2"
}

# ----------------------------------------------------------------------------
# Figures from one log, fails unless the chain divides by 2 and 8
# ----------------------------------------------------------------------------
# figures LOG FIN
figures() {
  local log=$1 fin=$2
  awk -v fin="$fin" -v vdd="$VDD" \
      -v sr1="$(value sr1 "$log")" -v sr2="$(value sr2 "$log")" \
      -v sf1="$(value sf1 "$log")" -v sf2="$(value sf2 "$log")" \
      -v smax="$(value smax "$log")" -v smin="$(value smin "$log")" \
      -v qr1="$(value qr1 "$log")" -v qr2="$(value qr2 "$log")" \
      -v qmax="$(value qmax "$log")" -v qmin="$(value qmin "$log")" \
      -v ichain="$(value ichain "$log")" '
    BEGIN {
      if (sr1 == "" || sr2 == "" || sf1 == "" || sf2 == "" || qr1 == "" || qr2 == "" || ichain == "")
        exit 2
      spine = 40 / (sr2 - sr1)
      tspc = 10 / (qr2 - qr1)
      fall = (sf1 > sr1) ? sf1 : sf2
      duty = 100 * (fall - sr1) * spine
      ok = abs(spine / (fin / 2) - 1) < 1e-3 && abs(fin / tspc - 8) < 8e-3
      ok = ok && smax > 0.9 * vdd && smin < 0.1 * vdd && qmax > 0.9 * vdd && qmin < 0.1 * vdd
      printf "%.6f %.6f %.5f %.2f %.4f %d\n", spine / 1e9, tspc / 1e9, fin / tspc, duty, -ichain * vdd * 1e3, ok
      exit
    }
    function abs(x) { return x < 0 ? -x : x }'
}

# ----------------------------------------------------------------------------
# Nominal run, 6.4 GHz at 0.4 V a side
# ----------------------------------------------------------------------------
deck div_nominal 6.4e9 0.4 26n
spice div_nominal.sp
read -r f_spine f_tspc ratio duty power ok < <(figures div_nominal.log 6.4e9) || {
  echo "error: measures missing in div_nominal.log" >&2
  exit 1
}

echo "f_spine_ghz = $f_spine"
echo "f_tspc_ghz = $f_tspc"
echo "ratio = $ratio"
echo "spine_duty_pct = $duty"
echo "power_mw = $power"

if [ "$ok" != 1 ]; then
  echo "error: chain does not divide by 8 at 6.4 GHz" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Margin, faster input at the smallest tank swing
# ----------------------------------------------------------------------------
# A run that stops dividing may also lose its measures, so these decks run
# without the failure check and a missing measure counts as a miss.
low=6.4
high=11.2
for step in 1 2 3 4; do
  fin=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.1f", (a + b) / 2 }')
  name=div_fmax_$step
  deck "$name" "${fin}e9" 0.3 "$(awk -v f="$fin" 'BEGIN { printf "%.2fn", 26 * 6.4 / f }')"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || true
  read -r _ _ _ _ _ ok < <(figures "$name.log" "${fin}e9") || ok=0
  if [ "$ok" = 1 ]; then low=$fin; else high=$fin; fi
done
echo "fmax_ghz = $low"
