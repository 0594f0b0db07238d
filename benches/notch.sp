* dvcc_filter notch depth at out
.param amp=0 fin=500k ramp=0
.include lowpass.inc
.csparam supply={vdd}

.control
* notch: a, b and c at vin
alter Vsig_b dc = $&supply
alter Vref_b dc = 0
alter Vsig_c dc = $&supply
alter Vref_c dc = 0
ac dec 1000 100k 100meg
.include meas/notch_ac.ctl
.endc
.end
