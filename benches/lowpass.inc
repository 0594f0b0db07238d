* low-pass fixture around the analog top
.include ../cells/filter.spice

* supply, ramped from 0 over ramp_time when ramp=1 in transients
.param ramp_time=1u
Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})

* driving stage referenced to vcm, 100 Ohm source
Evin vin1 0 vcm 0 1
Vsig vin2 vin1 dc 0 ac 1 sin(0 {amp} {fin})
Rsrc vin2 vin 100

* mode pins held at low-pass
Vsig_a sig_a 0 {vdd}
Vsig_b sig_b 0 0
Vsig_c sig_c 0 0
Vref_a ref_a 0 0
Vref_b ref_b 0 {vdd}
Vref_c ref_c 0 {vdd}

* tuning code, 4 unless a testbench sets it
.param code=4
Vtune2 tune_on2 0 {vdd*floor(code/4)}
Vtune1 tune_on1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtune0 tune_on0 0 {vdd*(code-2*floor(code/2))}

* powered up, tap filter not shorted
Xdut vdd 0 vin vcm out sig_a sig_b sig_c ref_a ref_b ref_c tune_on2 tune_on1 tune_on0 0 0 filter
Cload out 0 2p
