* dvcc_filter response curves of the four modes
.param amp=0 fin=500k ramp=0
.include ../../benches/lowpass.inc
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* low-pass: a at vin, b and c at vss
ac dec 1000 100k 100meg
let gain_db = db(v(out)/v(vin))
wrdata lowpass.txt gain_db

* band-pass: a at vcm, b at vss, c at vin
alter Vsig_a dc = 0
alter Vref_a dc = $&supply
alter Vsig_c dc = $&supply
alter Vref_c dc = 0
ac dec 1000 100k 100meg
.include ../../benches/meas/bandpass_ac.ctl
set peak_hz = "$&bp_peak_hz"
let gain_db = hdb
wrdata bandpass.txt gain_db

* high-pass: a at vcm, b and c at vin
alter Vsig_b dc = $&supply
alter Vref_b dc = 0
ac dec 1000 100k 100meg
.include ../../benches/meas/highpass_ac.ctl
let gain_db = hdb
wrdata highpass.txt gain_db

* notch: a, b and c at vin
alter Vsig_a dc = $&supply
alter Vref_a dc = 0
ac dec 1000 100k 100meg
.include ../../benches/meas/notch_ac.ctl
let gain_db = hdb
wrdata notch.txt gain_db
.endc
.end
