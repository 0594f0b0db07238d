* dvcc_filter bias start-up after a supply ramp of ramp_time
.param amp=0 fin=500k ramp=1
.include lowpass.inc
.csparam ramp_time={ramp_time}
.include kick_replica.inc

.control
* run 20 us past the ramp end
* The step is capped at a 2000th of the ramp, so that a 1 ms ramp takes seconds.
save @n.xdut.xvcm.xmb.nsg13_lv_pmos[ids] v(xdut.xcore.xbias_st) v(xdut.xcore.pbias) i(Vdkick)
let tran_stop = ramp_time+20u
let step_max = max(ramp_time/2000, 5n)
tran 5n $&tran_stop 0 $&step_max

* read the reference at the common-mode reference's bias diode
* The probes follow the start-up testbench, which reads the drawn core by its extracted names.
let iref = abs(@n.xdut.xvcm.xmb.nsg13_lv_pmos[ids])/2
.include meas/kick.ctl

* time the settling from the ramp end
set settle_from = "$&ramp_time"
.include meas/settling.ctl
.endc
.end
