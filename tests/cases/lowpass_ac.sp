* known low-pass for the AC measure
.param f0=4.8meg q=0.72 k=1
.param cval=10p
.param lval='1/(4*3.14159265359*3.14159265359*f0*f0*cval)'
.param rval='sqrt(lval/cval)/q'
Vsig vin 0 dc 0 ac 1
Ein a 0 vin 0 {k}
R1 a m {rval}
L1 m out {lval}
C1 out 0 {cval}

.control
ac dec 200 10k 1g
.include ../../benches/meas/lowpass_ac.ctl
.endc
.end
