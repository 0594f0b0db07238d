* dvcc_filter DC offset, common mode and tracking in low-pass
.include ../cells/filter.spice

* supply ramped over 1 ms, so that the tap and the bias follow it quasi-statically
Vdd vdd 0 pwl(0 0 1m {vdd})

* mode pins held at low-pass
Vsig_a sig_a 0 {vdd}
Vsig_b sig_b 0 0
Vsig_c sig_c 0 0
Vref_a ref_a 0 0
Vref_b ref_b 0 {vdd}
Vref_c ref_c 0 {vdd}

* tuning code 4
Vtune2 tune_on2 0 {vdd}
Vtune1 tune_on1 0 0
Vtune0 tune_on0 0 0

* vin at exactly vdd/3 to 1.05 ms, then at vcm plus 0, +100, -100, +150 and -150 mV, 20 us each
* vin follows the ramping supply, so the switch wells never sit below it.
Vfollow follow 0 pwl(0 0 1.05m 0 1.051m 1)
Vdelta delta 0 pwl(0 0 1.07m 0 1.071m 0.1 1.09m 0.1 1.091m -0.1 1.11m -0.1 1.111m 0.15
+ 1.13m 0.15 1.131m -0.15)
Bvin vin2 0 v = v(vdd)/3 + v(follow)*(v(vcm) + v(delta) - v(vdd)/3)
Rsrc vin2 vin 100

Xdut vdd 0 vin vcm out sig_a sig_b sig_c ref_a ref_b ref_c tune_on2 tune_on1 tune_on0 0 0 filter
Cload out 0 2p

.control
save out vin vcm vdd
tran 1u 1.15m 0 1u

* out against vin and vcm against vdd/3, with vin at vdd/3
let out_vin = v(out)-v(vin)
let vcm_err = v(vcm)-v(vdd)/3
meas tran out_vin_v avg out_vin from=1.04m to=1.05m
meas tran vcm_err_v avg vcm_err from=1.04m to=1.05m
let out_vin_mv = out_vin_v*1e3
let vcm_err_mv = vcm_err_v*1e3

* out against vcm, with vin at vcm
let out_vcm = v(out)-v(vcm)
meas tran offset_v avg out_vcm from=1.065m to=1.07m
let offset_sys_mv = offset_v*1e3

* out - vin at each step, against its value at vcm
meas tran at_zero avg out_vin from=1.065m to=1.07m
meas tran at_up100 avg out_vin from=1.085m to=1.09m
meas tran at_down100 avg out_vin from=1.105m to=1.11m
meas tran at_up150 avg out_vin from=1.125m to=1.13m
meas tran at_down150 avg out_vin from=1.145m to=1.15m
let up100_mv = (at_up100-at_zero)*1e3
let down100_mv = (at_down100-at_zero)*1e3
let up150_mv = (at_up150-at_zero)*1e3
let down150_mv = (at_down150-at_zero)*1e3
echo "tracking against vin at vcm: $&up100_mv mV at +100 mV, $&down100_mv mV at -100 mV, $&up150_mv mV at +150 mV, $&down150_mv mV at -150 mV"
let track_100_mv = max(abs(up100_mv), abs(down100_mv))
let track_150_mv = max(abs(up150_mv), abs(down150_mv))
print offset_sys_mv out_vin_mv vcm_err_mv track_100_mv track_150_mv
.endc
.end
