* dvcc_filter band-pass, high-pass and notch AC responses at out
.param amp=0 fin=500k ramp=0
.include lowpass.inc
.csparam supply={vdd}

.control
* band-pass: a at vcm, b at vss, c at vin
alter Vsig_a dc = 0
alter Vref_a dc = $&supply
alter Vsig_c dc = $&supply
alter Vref_c dc = 0
ac dec 1000 100k 100meg
.include meas/bandpass_ac.ctl
set peak_hz = "$&bp_peak_hz"

* high-pass: a at vcm, b and c at vin
alter Vsig_b dc = $&supply
alter Vref_b dc = 0
ac dec 1000 100k 100meg
.include meas/highpass_ac.ctl

* notch: a, b and c at vin
alter Vsig_a dc = $&supply
alter Vref_a dc = 0
ac dec 1000 100k 100meg
.include meas/notch_ac.ctl
.endc
.end
