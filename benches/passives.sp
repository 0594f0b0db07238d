* dvcc_filter passives: C2/(2 C1) at codes 0, 4 and 7 and R1/R2 from AC currents at 1 MHz
.include ../cells/passives.spice

Vdd vdd 0 {vdd}

* every plate and resistor end held by a source at its low-pass level
Vo o 0 dc {vdd/3}
Vx x 0 dc {vdd/3}
Vz z 0 dc {vdd/3}
Va na 0 dc {vdd/3}
Vb nb 0 dc 0
Vc nc 0 dc 0

* bank enables as logic levels
Vtune2 drive2 0 0
Vtune1 drive1 0 0
Vtune0 drive0 0 0
Rtune2 drive2 tune_on2 100
Rtune1 drive1 tune_on1 100
Rtune0 drive0 tune_on0 100

Xpassives vdd 0 o x z na nb nc tune_on2 tune_on1 tune_on0 passives

.control
save vdd i(Vo) i(Vz) i(Va)
op
let supply = v(vdd)
set store = $curplot

* capacitance between the plates, one bottom plate driven at a time
let codes = vector(3)
let codes[1] = 4
let codes[2] = 7
let c1s = vector(3)
let c2s = vector(3)
let step = 0
repeat 3
  let code = codes[step]
.include meas/set_code.ctl
  alter Vb ac = 1
  alter Vc ac = 0
  ac lin 1 1meg 1meg
  let {$store}.c1s[{$store}.step] = imag(i(Vo))/(2*pi*real(frequency))
  setplot $store
  alter Vb ac = 0
  alter Vc ac = 1
  ac lin 1 1meg 1meg
  let {$store}.c2s[{$store}.step] = imag(i(Vz))/(2*pi*real(frequency))
  setplot $store
  let step = step+1
end
alter Vc ac = 0

* resistances from the junction x driven alone
let r1 = 0
let r2 = 0
alter Vx ac = 1
ac lin 1 1meg 1meg
let {$store}.r1 = 1/real(i(Vo))
let {$store}.r2 = 1/real(i(Va))
setplot $store

.include meas/plate_ratio.ctl
let c1_code4_pf = c1s[1]*1e12
let c2_code4_pf = c2s[1]*1e12
let r1_kohm = r1/1e3
let c_ratio_code0 = c_ratios[0]
let c_ratio_code4 = c_ratios[1]
let c_ratio_code7 = c_ratios[2]
print c1_code4_pf c2_code4_pf r1_kohm
print c_ratio_code0 c_ratio_code4 c_ratio_code7 r_ratio ratio_err_pct
.endc
.end
