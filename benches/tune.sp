* dvcc_filter low-pass f0 and Q at every tuning code
.param amp=0 fin=500k ramp=0
.include lowpass.inc

.control
save out vin vdd
op
let supply = v(vdd)
set store = $curplot

* sweep the codes on the bank enables
let f0s = vector(8)
let qs = vector(8)
let code = 0
repeat 8
.include meas/set_code.ctl
  ac dec 100 100k 100meg
.include meas/lowpass_f0.ctl
  let {$store}.f0s[{$store}.code] = f0_hz
  let {$store}.qs[{$store}.code] = lp_q
  let shown = {$store}.code
  echo "code $&shown: f0 $&lp_f0_mhz MHz, Q $&lp_q"
  setplot $store
  let code = code+1
end

* each code's f0 for the tables, then the step and spread figures
let f0_code0_mhz = f0s[0]/1e6
let f0_code1_mhz = f0s[1]/1e6
let f0_code2_mhz = f0s[2]/1e6
let f0_code3_mhz = f0s[3]/1e6
let f0_code4_mhz = f0s[4]/1e6
let f0_code5_mhz = f0s[5]/1e6
let f0_code6_mhz = f0s[6]/1e6
let f0_code7_mhz = f0s[7]/1e6
print f0_code0_mhz f0_code1_mhz f0_code2_mhz f0_code3_mhz f0_code4_mhz f0_code5_mhz f0_code6_mhz f0_code7_mhz
.include meas/tune_steps.ctl
.endc
.end
