* dvcc_filter bias start-up from a 1 us supply ramp
.param amp=0 fin=500k ramp=1
.include lowpass.inc

* replica of the start-up device, biased after the run
Vgkick gkick 0 dc 0
Vdkick dkick 0 dc 0
XMkick dkick gkick 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* read the reference at the common-mode reference's bias diode
* The drawn core's extraction renumbers its devices, so the reference is read through
* its mirror copy in the schematic block, and the start-up current through a replica.
* The start-up gate is probed by its extracted name (xbias_st), which signoff does not
* map from the schematic name, so this testbench runs on the drawn core only.
save @n.xdut.xvcm.xmb.nsg13_lv_pmos[ids] v(xdut.xcore.xbias_st) v(xdut.xcore.pbias) i(Vdkick)
tran 5n 20u
let iref = abs(@n.xdut.xvcm.xmb.nsg13_lv_pmos[ids])/2
set start_plot = $curplot

* bias the replica at the start-up device's final voltages
meas tran st_final avg v(xdut.xcore.xbias_st) from=18u to=20u
meas tran pbias_final avg v(xdut.xcore.pbias) from=18u to=20u
alter Vgkick dc = $&st_final
alter Vdkick dc = $&pbias_final
op
let ikick_dc = abs(i(Vdkick))
set kick_plot = $curplot
setplot $start_plot
let ikick = 0*iref + {$kick_plot}.ikick_dc
.include meas/settling.ctl
.endc
.end
