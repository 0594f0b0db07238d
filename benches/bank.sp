* dvcc_filter capacitor banks: load on o and z and the zero of the largest bit
.include ../cells/filter.spice

Vdd vdd 0 {vdd}
.csparam base1_units={base1_units}
.csparam base2_units={base2_units}

* passives with o and x driven together, so R1 carries no signal, z driven on its own
* o and z sit at vcm, b and c at vss as in low-pass.
Vo o 0 dc {vdd/3} ac 1
Vx x 0 dc {vdd/3} ac 1
Vz z 0 dc {vdd/3} ac 1
Va na 0 {vdd/3}
Vtune2 tune_on2 0 0
Vtune1 tune_on1 0 0
Vtune0 tune_on0 0 0
Xpassives vdd 0 o x z na 0 0 tune_on2 tune_on1 tune_on0 passives

* one unit alone, for its value at this corner
Vunit unit 0 dc {vdd/3} ac 1
XCunit unit 0 cap_cmim w={unit_side} l={unit_side}

.control
op
let supply = v(vdd)
let middle = supply/3
set store = $curplot

* capacitance on o and z at 1 MHz at every code
let c_o = vector(8)
let c_z = vector(8)
let c1_drawn = vector(8)
let c2_drawn = vector(8)
let code = 0
repeat 8
.include meas/set_code.ctl
  ac lin 1 1meg 1meg
  let w = 2*pi*real(frequency)
  let unit_c = -imag(i(Vunit))/w
  let {$store}.c_o[{$store}.code] = -imag(i(Vo))/w
  let {$store}.c_z[{$store}.code] = -imag(i(Vz))/w
  let {$store}.c1_drawn[{$store}.code] = ($&base1_units+{$store}.code)*unit_c
  let {$store}.c2_drawn[{$store}.code] = ($&base2_units+2*{$store}.code)*unit_c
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

* the largest bit, 8 units on z, from code 4 against code 0, with z 0.1 V under, at and over vcm
let zeros = vector(3)
let off_re = 0
let off_im = 0
let step = 0
repeat 3
  let level = middle+0.1*(step-1)
  alter Vo dc = $&level
  alter Vx dc = $&level
  alter Vz dc = $&level
  let code = 0
.include meas/set_code.ctl
  ac lin 1 100meg 100meg
  let {$store}.off_re = -real(i(Vz))
  let {$store}.off_im = -imag(i(Vz))
  setplot $store
  let code = 4
.include meas/set_code.ctl
  ac lin 1 100meg 100meg
  let dy_re = -real(i(Vz))-{$store}.off_re
  let dy_im = -imag(i(Vz))-{$store}.off_im
  let f_meas = 100meg
.include meas/series_zero.ctl
  let {$store}.zeros[{$store}.step] = zero_hz
  setplot $store
  let step = step+1
end
let zero_mhz = vecmin(zeros)/1e6
print zero_mhz
.endc
.end
