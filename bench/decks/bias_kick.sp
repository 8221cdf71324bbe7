* ----------------------------------------------------------------------------
* bias_kick.sp      Tank start-up charge on the settled bias filter
* ----------------------------------------------------------------------------
* The wrapper deck holds en high from the start and sets start_vbp and
* start_vbn to the settled levels of the settling run.

.include bias_fixture.sp

.options method=trap
.tran 3.125p {run_stop} 0 3.125p

.control
run

let vq_diff_t = v(xvco.vbp_quiet) - v(xvco.vbn_quiet)
let vq_p_t    = v(xvco.vbp_quiet)
let vq_n_t    = v(xvco.vbn_quiet)
let tank      = v(tp) - v(tn)
let run_end   = time[length(time) - 1]
let last_from = run_end - 100n

* before the kick, and once the coupling nodes have settled
meas tran diff_before avg vq_diff_t from=0 to=0.5n
meas tran vbp_before  avg vq_p_t    from=0 to=0.5n
meas tran vbn_before  avg vq_n_t    from=0 to=0.5n
meas tran diff_after  avg vq_diff_t from=$&last_from to=$&run_end
meas tran vbp_after   avg vq_p_t    from=$&last_from to=$&run_end
meas tran vbn_after   avg vq_n_t    from=$&last_from to=$&run_end
meas tran amplitude   max tank      from=$&last_from to=$&run_end

* largest excursion after the kick
let diff_shift = abs(vq_diff_t - diff_before)
let vbp_shift  = abs(vq_p_t - vbp_before)
let vbn_shift  = abs(vq_n_t - vbn_before)
meas tran diff_peak max diff_shift
meas tran vbp_peak  max vbp_shift
meas tran vbn_peak  max vbn_shift

wrdata bias_kick_wave.txt vq_diff_t vq_p_t vq_n_t
.endc
