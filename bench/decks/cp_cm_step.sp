* ----------------------------------------------------------------------------
* cp_cm_step.sp      Common step on the held pump lines
* ----------------------------------------------------------------------------
* The wrapper gives the pump xcp on held lines vhp and vhn, its bias and the
* line average before the step (param cm). Both lines step by 50 mV at 5 us,
* and the averaging node is read until it stays within 5 mV of its end
* level. The run is long against the averager's time constant, and the
* mean over its last 8 us is checked against the 8 us before.
.include pump_bias.sp

Vhp    vcp   0 pwl(0 {cm+vd/2} 5u {cm+vd/2} 5.03u {cm+vd/2+0.05})
Vhn    vcn   0 pwl(0 {cm-vd/2} 5u {cm-vd/2} 5.03u {cm-vd/2+0.05})

.options method=trap reltol=1e-4
.tran 10n 45u 0 20n

.control
run
meas tran sense_before avg v(xcp.avg) from=3u to=5u
meas tran sense_after find v(xcp.avg) at=5.1u
meas tran sense_early avg v(xcp.avg) from=29u to=37u
meas tran sense_end avg v(xcp.avg) from=37u to=45u
let target = sense_end - 0.005
meas tran sense_in when v(xcp.avg)=$&target cross=last
let recovery_ns = (sense_in - 5.03e-6) * 1e9
let at_once_mv = (sense_after - sense_before) * 1e3
let sense_step_mv = (sense_end - sense_before) * 1e3
let sense_drift_mv = (sense_end - sense_early) * 1e3
print recovery_ns at_once_mv sense_step_mv sense_drift_mv
quit
.endc
.end
