* dvcc_filter whole circuit stepped through low-pass, band-pass and high-pass
.param tstep=1.2u
.include ip.inc

* mode pins: low-pass, band-pass from 11.8 us, high-pass from 17 us
Vmode1 mode1_src 0 pwl(0 0 17u 0 17.0005u {vdd})
Vmode0 mode0_src 0 pwl(0 0 11.8u 0 11.8005u {vdd} 17u {vdd} 17.0005u 0)

* one tone a window once the tap has settled, each starting at a zero crossing
* The tones follow the code's nominal f0, 4.8 MHz at code 4.
.param f0n={4.8meg*1.5/(1+code/8)}
Vf0n f0n 0 {f0n}
Bsig vin2 vin1 v = 0.1*(
+ (time >= 7u && time < 10.2u) ? sin(2*pi*500k*(time-7u)) :
+ (time >= 10.2u && time < 11.8u) ? sin(4*pi*f0n*(time-10.2u)) :
+ (time >= 12.3u && time < 14.3u) ? sin(2*pi*f0n*(time-12.3u)) :
+ (time >= 14.3u && time < 17u) ? sin(0.5*pi*f0n*(time-14.3u)) :
+ (time >= 17.5u && time < 19.5u) ? sin(4*pi*f0n*(time-17.5u)) :
+ (time >= 19.5u) ? sin(pi*f0n*(time-19.5u)) : 0)

.control
tran 1n 22u 0 1n
let f0n = v(f0n)[0]

* tones at 500 kHz and 2 f0, f0 and f0/4, 2 f0 and f0/2
let x = vector(6)
let x[0] = 500k/f0n
let x[1] = 2
let x[2] = 1
let x[3] = 0.25
let x[4] = 2
let x[5] = 0.5
let starts = vector(6)
let starts[0] = 8u
let starts[1] = 10.6u
let starts[2] = 13.2u
let starts[3] = 15.2u
let starts[4] = 18.3u
let starts[5] = 20.3u
let counts = vector(6)
let counts[0] = 1
let counts[1] = 10
let counts[2] = 5
let counts[3] = 2
let counts[4] = 10
let counts[5] = 4

* fewer periods in each window below 4.8 MHz, more above
let counts[1] = floor(counts[1]*f0n/4.8meg+1e-6)
let counts[2] = floor(counts[2]*f0n/4.8meg+1e-6)
let counts[3] = floor(counts[3]*f0n/4.8meg+1e-6)
let counts[4] = floor(counts[4]*f0n/4.8meg+1e-6)
let counts[5] = floor(counts[5]*f0n/4.8meg+1e-6)

* measure each tone at out against the same tone at the vin pin
let gains_db = vector(6)
let k = 0
repeat 6
  let ftone = x[k]*f0n
  let tstart = starts[k]
  let periods = counts[k]
  let vtone = v(out)
.include meas/tone_amplitude.ctl
  let amp_out = amp
  let vtone = v(vin)
.include meas/tone_amplitude.ctl
  let gains_db[k] = 20*log10(amp_out/amp)
  let k = k+1
end

* ideal Butterworth response at the nominal f0
.include meas/ideal_response.ctl
print gains_db ideal_db
.include meas/worst_error.ctl
.endc
.end
