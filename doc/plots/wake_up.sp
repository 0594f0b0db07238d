* dvcc_filter wake-up from power-down under a low-pass tone
.param tstep=4u
.include ../../benches/ip.inc
.param pd_high=1 pd_fall=16u
.csparam pd_fall={pd_fall}
.csparam ready_threshold={vdd/2}

Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 500k 0)

.control
save v(pd) v(ready) v(out) v(vcm) v(xdut.xfilter.tap) v(xdut.tap_short)
tran 2n 44u 0 2n
let vready = v(ready)
let vtone = v(out)
let ftone = 500k
let settled_periods = 2
.include ../../benches/meas/wake_up.ctl

* write the pins, the tap and the tap short
set wr_singlescale
set wr_vecnames
let power_down = v(pd)
let ready_pin = v(ready)
let output = v(out)
let common_mode = v(vcm)
let reference = v(xdut.xfilter.tap)
let tap_short = v(xdut.tap_short)
wrdata wake_up.txt power_down ready_pin output common_mode reference tap_short
.endc
.end
