* dvcc_filter low-pass response curve
.param amp=0 fin=500k ramp=0
.include ../../benches/lowpass.inc

.control
ac dec 100 10k 1g
.include ../../benches/meas/lowpass_ac.ctl

* write gain and phase against the vin pin
set wr_singlescale
set wr_vecnames
let gain_db = hdb
let phase_deg = hph
wrdata lowpass.txt gain_db phase_deg
.endc
.end
