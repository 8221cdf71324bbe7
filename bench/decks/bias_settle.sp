* ----------------------------------------------------------------------------
* bias_settle.sp      Varactor bias settling from the bias enable
* ----------------------------------------------------------------------------

.include bias_fixture.sp


* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.options method=trap
.tran {run_step} {run_stop} 0 {run_max}

.control
run

* The settled level is the mean of the last window, and the window before it
* shows whether that mean still moves.
let vq_diff_t = v(xvco.vbp_quiet) - v(xvco.vbn_quiet)
let vo_diff_t = v(vbp) - v(vbn)
let vq_p_t    = v(xvco.vbp_quiet)
let vq_n_t    = v(xvco.vbn_quiet)
let tail_end   = time[length(time) - 1]
let tail_start = tail_end - 10u
let tail_early = tail_end - 20u

let half_vdd = v(vdd)[length(time) - 1] / 2
meas tran t_enable when v(en)=$&half_vdd rise=1
let tank = abs(v(tp) - v(tn))
meas tran swing max tank
meas tran vq_diff  avg vq_diff_t from=$&tail_start to=$&tail_end
meas tran vq_diff0 avg vq_diff_t from=$&tail_early to=$&tail_start
meas tran vq_p     avg vq_p_t    from=$&tail_start to=$&tail_end
meas tran vq_p0    avg vq_p_t    from=$&tail_early to=$&tail_start
meas tran vq_n     avg vq_n_t    from=$&tail_start to=$&tail_end
meas tran vq_n0    avg vq_n_t    from=$&tail_early to=$&tail_start
meas tran vo_diff  avg vo_diff_t from=$&tail_start to=$&tail_end
meas tran vo_diff0 avg vo_diff_t from=$&tail_early to=$&tail_start

* last time each is 1 mV from its settled level
let e_diff = abs(vq_diff_t - vq_diff)
let e_vbp  = abs(vq_p_t - vq_p)
let e_vbn  = abs(vq_n_t - vq_n)
let e_out  = abs(vo_diff_t - vo_diff)
meas tran t_diff when e_diff=1m cross=last
meas tran t_vbp  when e_vbp=1m  cross=last
meas tran t_vbn  when e_vbn=1m  cross=last
meas tran t_out  when e_out=1m  cross=last

wrdata bias_settle_wave.txt vq_diff_t vq_p_t vq_n_t vo_diff_t
.endc
