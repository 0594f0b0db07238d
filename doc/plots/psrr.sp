* dvcc_filter supply rejection curve
.param amp=0 fin=500k ramp=0
.include ../../benches/lowpass.inc

.control
alter Vdd acmag=1
alter Vsig acmag=0
ac dec 50 10k 100meg
.include ../../benches/meas/psrr.ctl

* write the rejection from vdd to out
set wr_singlescale
set wr_vecnames
let rejection_db = -vdb(out)
wrdata psrr.txt rejection_db
.endc
.end
