* dvcc_filter bias start-up from a 1 us supply ramp
.param amp=0 fin=500k ramp=1
.include lowpass.inc
.include kick_replica.inc

.control
* read the reference at the common-mode reference's bias diode
* The drawn core's extraction renumbers its devices, so the reference is read through its
* mirror copy in the schematic block.
save @n.xdut.xvcm.xmb.nsg13_lv_pmos[ids] v(xdut.xcore.xbias_st) v(xdut.xcore.pbias) i(Vdkick)
tran 5n 20u
let iref = abs(@n.xdut.xvcm.xmb.nsg13_lv_pmos[ids])/2

.include meas/kick.ctl
.include meas/settling.ctl
.endc
.end
