* dvcc_filter whole circuit from a supply ramp
.include ../../cells/dvcc_filter.spice

* ramp the supply from 0 over 1 us, as in the start-up testbench
Vdd vdd 0 pwl(0 0 1u {vdd})

* drive a 50 MHz clock, release reset at 1.5 us, hold pd low and low-pass at code 4
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 1.5u 0 1.5005u {vdd})
Rrst rst_src rst_n 100
Vpd pd 0 0
Vmode1 mode1 0 0
Vmode0 mode0 0 0
Vtune2 tune2 0 {vdd}
Vtune1 tune1 0 0
Vtune0 tune0 0 0

* hold vin at vcm through the 100 Ohm source
Evin vin1 0 vcm 0 1
Rsrc vin1 vin 100

Xdut vdd 0 vin vcm out clk rst_n pd mode1 mode0 tune2 tune1 tune0 ready dvcc_filter
Cload out 0 2p
Cready ready 0 1p

.control
save v(vdd) v(vcm) v(out)
tran 5n 25u 0 5n

* time out and vcm into 1% of their values over the last 2 us
meas tran vcm_final avg v(vcm) from=23u to=25u
meas tran out_final avg v(out) from=23u to=25u
let vcm_error = abs(v(vcm)/vcm_final-1)
let out_error = abs(v(out)/out_final-1)
meas tran vcm_settled when vcm_error=0.01 cross=last
meas tran out_settled when out_error=0.01 cross=last
let vcm_final_mv = vcm_final*1e3
let out_final_mv = out_final*1e3
let vcm_settle_us = vcm_settled*1e6
let out_settle_us = out_settled*1e6
print vcm_final_mv out_final_mv vcm_settle_us out_settle_us

* write the supply, vcm and out
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let common_mode = v(vcm)
let output = v(out)
wrdata startup.txt supply common_mode output
.endc
.end
