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
ac dec 100 100k 1g
let h = v(out)/v(vin)
let h_re = real(h)
let h_im = imag(h)
wrdata reference.txt h_re h_im
.endc
.end
