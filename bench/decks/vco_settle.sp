*ng_script
* ----------------------------------------------------------------------------
* vco_settle.sp      Settled start of an oscillator run
* ----------------------------------------------------------------------------
* Sourced from a control block after the run's own alterparam lines, with
* vco_ic.sp in the deck. It leaves the circuit reset and ready for the run.

* Under the full swing the varactors shift the mean level of their coupling
* nodes by up to 12 mV from the operating point. ga1 and ga2 hang on vbn and
* sb1 and sb2 on vbp through 5 kOhm, so a start from a kicked tank alone
* drifts for about 16 ns on vbn and 100 ns on vbp. Two short trial starts
* move the start level of each coupling node by its mean error over eight
* whole cycles. sa and gb settle through 2 kOhm within about a nanosecond,
* so the window sees only part of their start error, and their steps are
* doubled. A longer trial, read after sa and gb have settled, then moves
* sb1, sb2 and vbp together by the error left on vbp.

* Operating point and kick
reset
op
let settle_tp  = v(tp) + 0.05
let settle_tn  = v(tn) - 0.05
let settle_vbn = v(xosc.vbn)
let settle_vbp = v(xosc.vbp)
let settle_sa  = v(xosc.xvco.sa)
let settle_gb  = v(xosc.xvco.gb)
let settle_ga1 = settle_vbn + 0.05
let settle_ga2 = settle_vbn - 0.05
let settle_sb1 = settle_vbp + 0.05
let settle_sb2 = settle_vbp - 0.05
alterparam ic_tp  = $&settle_tp
alterparam ic_tn  = $&settle_tn
alterparam ic_vbn = $&settle_vbn
alterparam ic_vbp = $&settle_vbp
set goal_vbn = $&settle_vbn
set goal_vbp = $&settle_vbp
set goal_sa  = $&settle_sa
set goal_gb  = $&settle_gb
set start_ga1 = $&settle_ga1
set start_ga2 = $&settle_ga2
set start_sb1 = $&settle_sb1
set start_sb2 = $&settle_sb2
set start_sa  = $&settle_sa
set start_gb  = $&settle_gb
set start_vbp = $&settle_vbp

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
meas tran mean_vbp avg v(xosc.vbp)      from=settle_from to=settle_to

let next_ga1 = $start_ga1 - (mean_ga1 - $goal_vbn)
let next_ga2 = $start_ga2 - (mean_ga2 - $goal_vbn)
let next_sb1 = $start_sb1 - (mean_vbp - $goal_vbp)
let next_sb2 = $start_sb2 - (mean_vbp - $goal_vbp)
let next_vbp = $start_vbp - (mean_vbp - $goal_vbp)
set start_ga1 = $&next_ga1
set start_ga2 = $&next_ga2
set start_sb1 = $&next_sb1
set start_sb2 = $&next_sb2
set start_vbp = $&next_vbp

* Start of the run
alterparam ic_vbp = $start_vbp
alterparam ic_ga1 = $start_ga1
alterparam ic_ga2 = $start_ga2
alterparam ic_sb1 = $start_sb1
alterparam ic_sb2 = $start_sb2
alterparam ic_sa  = $start_sa
alterparam ic_gb  = $start_gb
reset
