*ng_script
* ----------------------------------------------------------------------------
* vco_settle.sp      Settled start of an oscillator run
* ----------------------------------------------------------------------------
* Sourced from a control block after the run's own alterparam lines, with
* vco_ic.sp in the deck. It leaves the circuit reset and ready for the run.

* Under the full swing the varactors shift the mean level of their coupling
* nodes by up to 12 mV from the operating point. ga1 and ga2 hang on
* vbn_quiet and sb1 and sb2 on vbp_quiet through 5 kOhm, and a start from a
* kicked tank alone moves charge onto the bias filter, which holds it for
* microseconds. Two short trial starts move the start level of each coupling
* node by its mean error over eight whole cycles. sa and gb settle through
* 2 kOhm within about a nanosecond, so the window sees only part of their
* start error, and their steps are doubled. A longer trial, read after sa
* and gb have settled, then moves each coupling node by the error left on
* it. The filter nodes start at the operating point and stay there.

* Operating point and kick
reset
op
let settle_tp  = v(tp) + 0.05
let settle_tn  = v(tn) - 0.05
let settle_vbn = v(xosc.vbn)
let settle_vbp = v(xosc.vbp)
let settle_vnq = v(xosc.xvco.vbn_quiet)
let settle_vpq = v(xosc.xvco.vbp_quiet)
let settle_sa  = v(xosc.xvco.sa)
let settle_gb  = v(xosc.xvco.gb)
let settle_ga1 = settle_vnq + 0.05
let settle_ga2 = settle_vnq - 0.05
let settle_sb1 = settle_vpq + 0.05
let settle_sb2 = settle_vpq - 0.05
alterparam ic_tp  = $&settle_tp
alterparam ic_tn  = $&settle_tn
alterparam ic_vbn = $&settle_vbn
alterparam ic_vbp = $&settle_vbp
alterparam ic_vnq = $&settle_vnq
alterparam ic_vpq = $&settle_vpq
set goal_vbn = $&settle_vnq
set goal_vbp = $&settle_vpq
set goal_sa  = $&settle_sa
set goal_gb  = $&settle_gb
set start_ga1 = $&settle_ga1
set start_ga2 = $&settle_ga2
set start_sb1 = $&settle_sb1
set start_sb2 = $&settle_sb2
set start_sa  = $&settle_sa
set start_gb  = $&settle_gb

* Trial starts
repeat 2
  alterparam ic_ga1 = $start_ga1
  alterparam ic_ga2 = $start_ga2
  alterparam ic_sb1 = $start_sb1
  alterparam ic_sb2 = $start_sb2
  alterparam ic_sa  = $start_sa
  alterparam ic_gb  = $start_gb
  reset
  tran 3.125p 2.2n 0 3.125p

  let vdf = v(tp) - v(tn)
  meas tran settle_from when vdf=0 rise=3
  meas tran settle_to   when vdf=0 rise=11
  meas tran mean_ga1 avg v(xosc.xvco.ga1) from=settle_from to=settle_to
  meas tran mean_ga2 avg v(xosc.xvco.ga2) from=settle_from to=settle_to
  meas tran mean_sb1 avg v(xosc.xvco.sb1) from=settle_from to=settle_to
  meas tran mean_sb2 avg v(xosc.xvco.sb2) from=settle_from to=settle_to
  meas tran mean_sa  avg v(xosc.xvco.sa)  from=settle_from to=settle_to
  meas tran mean_gb  avg v(xosc.xvco.gb)  from=settle_from to=settle_to

  let next_ga1 = $start_ga1 - (mean_ga1 - $goal_vbn)
  let next_ga2 = $start_ga2 - (mean_ga2 - $goal_vbn)
  let next_sb1 = $start_sb1 - (mean_sb1 - $goal_vbp)
  let next_sb2 = $start_sb2 - (mean_sb2 - $goal_vbp)
  let next_sa  = $start_sa  - 2 * (mean_sa - $goal_sa)
  let next_gb  = $start_gb  - 2 * (mean_gb - $goal_gb)
  set start_ga1 = $&next_ga1
  set start_ga2 = $&next_ga2
  set start_sb1 = $&next_sb1
  set start_sb2 = $&next_sb2
  set start_sa  = $&next_sa
  set start_gb  = $&next_gb
end

* Slow modes
alterparam ic_ga1 = $start_ga1
alterparam ic_ga2 = $start_ga2
alterparam ic_sb1 = $start_sb1
alterparam ic_sb2 = $start_sb2
alterparam ic_sa  = $start_sa
alterparam ic_gb  = $start_gb
reset
tran 3.125p 5.5n 0 3.125p

let vdf = v(tp) - v(tn)
meas tran settle_from when vdf=0 rise=22
meas tran settle_to   when vdf=0 rise=30
meas tran mean_ga1 avg v(xosc.xvco.ga1) from=settle_from to=settle_to
meas tran mean_ga2 avg v(xosc.xvco.ga2) from=settle_from to=settle_to
meas tran mean_sb1 avg v(xosc.xvco.sb1) from=settle_from to=settle_to
meas tran mean_sb2 avg v(xosc.xvco.sb2) from=settle_from to=settle_to

let next_ga1 = $start_ga1 - (mean_ga1 - $goal_vbn)
let next_ga2 = $start_ga2 - (mean_ga2 - $goal_vbn)
let next_sb1 = $start_sb1 - (mean_sb1 - $goal_vbp)
let next_sb2 = $start_sb2 - (mean_sb2 - $goal_vbp)
set start_ga1 = $&next_ga1
set start_ga2 = $&next_ga2
set start_sb1 = $&next_sb1
set start_sb2 = $&next_sb2

* Start of the run
alterparam ic_ga1 = $start_ga1
alterparam ic_ga2 = $start_ga2
alterparam ic_sb1 = $start_sb1
alterparam ic_sb2 = $start_sb2
alterparam ic_sa  = $start_sa
alterparam ic_gb  = $start_gb
reset
