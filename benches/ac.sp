* dvcc_filter low-pass AC response at out
.param amp=0 fin=500k ramp=0
.include lowpass.inc

.control
ac dec 100 10k 1g
.include meas/lowpass_ac.ctl
.endc
.end
