* dvcc_filter bias start-up after a supply ramp of ramp_time
.param amp=0 fin=500k ramp=1
.include lowpass.inc
.csparam ramp_time={ramp_time}

* replica of the start-up device, biased after the run
Vgkick gkick 0 dc 0
Vdkick dkick 0 dc 0
XMkick dkick gkick 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
set start_plot = $curplot

* bias the replica at the start-up device's final voltages
let final_from = tran_stop-2u
meas tran st_final avg v(xdut.xcore.xbias_st) from=$&final_from to=$&tran_stop
meas tran pbias_final avg v(xdut.xcore.pbias) from=$&final_from to=$&tran_stop
alter Vgkick dc = $&st_final
alter Vdkick dc = $&pbias_final
op
let ikick_dc = abs(i(Vdkick))
set kick_plot = $curplot
setplot $start_plot
let ikick = 0*iref + {$kick_plot}.ikick_dc

* time the settling from the ramp end
set settle_from = "$&ramp_time"
.include meas/settling.ctl
.endc
.end
