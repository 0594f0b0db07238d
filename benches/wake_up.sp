* dvcc_filter wake-up from power-down under a low-pass tone
* pd is high from the supply ramp, so the tap starts from 0 V, and falls at 16 us.
.param tstep=4u
.include ip.inc
.param pd_high=1 pd_fall=16u
.csparam pd_fall={pd_fall}
.csparam ready_threshold={vdd/2}

Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 500k 0)

.control
tran 2n 38u 0 2n
let vready = v(ready)
let vtone = v(out)
let ftone = 500k
let settled_periods = 2
.include meas/wake_up.ctl
.endc
.end
