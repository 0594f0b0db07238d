* dvcc_filter supply current in power-down
.param tstep=4u
.include ip.inc
.param pd_high=1

Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0

.control
tran 10n 20u
.include meas/supply.ctl
.include meas/input_current.ctl
.endc
.end
