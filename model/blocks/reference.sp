* dvcc_filter low-pass response of the transistors for the model
.include header.spice
.include cells.spice
.include filter_body.spice

* the low-pass testbench fixture, with 100 Ohm source and 2 pF load
.param amp=0 fin=500k ramp=0
.include lowpass_fixture.inc

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set store = $curplot
save out vin

* read the low-pass at the reset code and at both ends of the code range
foreach code 4 0 7
  let level2 = supply*floor({$code}/4)
  let level1 = supply*(floor({$code}/2)-2*floor({$code}/4))
  let level0 = supply*({$code}-2*floor({$code}/2))
  alter Vtune2 dc = $&level2
  alter Vtune1 dc = $&level1
  alter Vtune0 dc = $&level0
  ac dec 100 100k 100meg
  let h = v(out)/v(vin)
  let h_re = real(h)
  let h_im = imag(h)
  wrdata reference_code{$code}.txt h_re h_im
  setplot $store
end
.endc
.end
