* dvcc_filter whole circuit from power-up: low-pass gain of a 500 kHz tone
.param tstep=4u
.include ip.inc

Vmode1 mode1_src 0 0
Vmode0 mode0_src 0 0
Vsig vin2 vin1 dc 0 sin(0 0.1 500k 6u)

.control
tran 2n 14u 0 2n
let vout = v(out)
let vsrc = v(vin)
.include meas/tone_gain.ctl
.endc
.end
