* dvcc_filter whole circuit stepped through the four modes under a tone
.param tstep=1.2u
.include ../../benches/ip.inc
.csparam supply={vdd}

* step the mode pins: low-pass, band-pass from 9.5 us, high-pass from 12.5 us, notch from 15.5 us
Vmode1 mode1_src 0 pwl(0 0 12.5u 0 12.5005u {vdd})
Vmode0 mode0_src 0 pwl(0 0 9.5u 0 9.5005u {vdd} 12.5u {vdd} 12.5005u 0 15.5u 0 15.5005u {vdd})

* apply a 200 mVpp tone at half the 4.8 MHz pole frequency from 6 us
.param tone=2.4meg
.csparam tone={tone}
Vsig vin2 vin1 dc 0 sin(0 0.1 {tone} 6u)

.control
save v(vin) v(out) v(vcm) v(mode1) v(mode0) v(xdut.sig_a) v(xdut.sig_b) v(xdut.sig_c) v(xdut.ref_a) v(xdut.ref_b) v(xdut.ref_c)
tran 1n 18.5u 0 1n

* swing at out over the last 1 us of each mode, and at the vin pin
meas tran input_pp pp v(vin) from=8.5u to=9.5u
meas tran lowpass_pp pp v(out) from=8.5u to=9.5u
meas tran bandpass_pp pp v(out) from=11.5u to=12.5u
meas tran highpass_pp pp v(out) from=14.5u to=15.5u
meas tran notch_pp pp v(out) from=17.5u to=18.5u
let input_mvpp = input_pp*1e3
let lowpass_mvpp = lowpass_pp*1e3
let bandpass_mvpp = bandpass_pp*1e3
let highpass_mvpp = highpass_pp*1e3
let notch_mvpp = notch_pp*1e3
let tone_mhz = tone/1e6
print tone_mhz input_mvpp lowpass_mvpp bandpass_mvpp highpass_mvpp notch_mvpp

* delay from each mode pin change to the first enable of the new mode
let half = $&supply/2
meas tran bandpass_on when v(xdut.sig_c)=$&half rise=1 from=9.5u
meas tran highpass_on when v(xdut.sig_b)=$&half rise=1 from=12.5u
meas tran notch_on when v(xdut.sig_a)=$&half rise=1 from=15.5u
let bandpass_delay_ns = (bandpass_on-9.5u)*1e9
let highpass_delay_ns = (highpass_on-12.5u)*1e9
let notch_delay_ns = (notch_on-15.5u)*1e9
print bandpass_delay_ns highpass_delay_ns notch_delay_ns

* write the signals and the switch enables
set wr_singlescale
set wr_vecnames
let input = v(vin)
let output = v(out)
let common_mode = v(vcm)
let mode1 = v(mode1)
let mode0 = v(mode0)
let sig_a = v(xdut.sig_a)
let sig_b = v(xdut.sig_b)
let sig_c = v(xdut.sig_c)
let ref_a = v(xdut.ref_a)
let ref_b = v(xdut.ref_b)
let ref_c = v(xdut.ref_c)
wrdata mode_change.txt input output common_mode mode1 mode0 sig_a sig_b sig_c ref_a ref_b ref_c
.endc
.end
