* dvcc_filter capacitor banks: load on o and z and the zero of the largest bit
.include ../cells/filter.spice
.param level=0

Vdd vdd 0 {vdd}

* passives with o and x driven together, so R1 carries no signal, z driven on its own
* o and z sit at vcm plus level, b and c at vss as in low-pass.
Vo o 0 dc {vdd/3+level} ac 1
Vx x 0 dc {vdd/3+level} ac 1
Vz z 0 dc {vdd/3+level} ac 1
Va na 0 {vdd/3}
Vtune2 tune_on2 0 0
Vtune1 tune_on1 0 0
Vtune0 tune_on0 0 0
Xpassives vdd 0 o x z na 0 0 tune_on2 tune_on1 tune_on0 passives

* drawn capacitors alone, for their values at this corner
Vunit unit 0 dc {vdd/3} ac 1
XCunit unit 0 cap_cmim w={unit_side} l={unit_side}
Vbase1 base1 0 dc {vdd/3} ac 1
XC1b base1 0 cap_cmim w={c1b_side} l={c1b_side}
Vbase2 base2 0 dc {vdd/3} ac 1
XC2b base2 0 cap_cmim w={c2b_side} l={c2b_side}

.control
op
let supply = v(vdd)
set store = $curplot

* capacitance on o and z at 1 MHz, and the admittance of z at 100 MHz, at every code
let c_o = vector(8)
let c_z = vector(8)
let c1_drawn = vector(8)
let c2_drawn = vector(8)
let y_z_re = vector(8)
let y_z_im = vector(8)
let code = 0
repeat 8
.include meas/set_code.ctl
  ac dec 1 1meg 100meg
  let w = 2*pi*real(frequency[0])
  let {$store}.c_o[{$store}.code] = -imag(i(Vo)[0])/w
  let {$store}.c_z[{$store}.code] = -imag(i(Vz)[0])/w
  let {$store}.c1_drawn[{$store}.code] = -imag(i(Vbase1)[0])/w-{$store}.code*imag(i(Vunit)[0])/w
  let {$store}.c2_drawn[{$store}.code] = -imag(i(Vbase2)[0])/w-2*{$store}.code*imag(i(Vunit)[0])/w
  let {$store}.y_z_re[{$store}.code] = -real(i(Vz)[2])
  let {$store}.y_z_im[{$store}.code] = -imag(i(Vz)[2])
  setplot $store
  let code = code+1
end

* load beyond the drawn capacitors, worst code
let loads = c_o-c1_drawn
let drawn = c1_drawn
.include meas/worst_load.ctl
let o_load_pct = worst_load_pct
let loads = c_z-c2_drawn
let drawn = c2_drawn
.include meas/worst_load.ctl
let z_load_pct = worst_load_pct
print o_load_pct z_load_pct

* the largest bit, 8 units on z, from code 4 against code 0
let dy_re = y_z_re[4]-y_z_re[0]
let dy_im = y_z_im[4]-y_z_im[0]
let f_meas = 100meg
.include meas/series_zero.ctl
let zero_mhz = zero_hz/1e6
print zero_mhz
.endc
.end
