* dvcc_filter passives for the model
.include header.spice
.include cells.spice
.include filter_body.spice

* resistor as a two-port at the common mode, body at ground
XR rp rn 0 rppd w=1u l={r_length}
Vrp rp 0 dc {vdd/3} ac 1
Vrn rn 0 dc {vdd/3} ac 0

* capacitors with their bottom plates grounded
XC1 c1 0 cap_cmim w={c1_side} l={c1_side}
Vc1 c1 0 dc {vdd/3} ac 1
XC2 c2 0 cap_cmim w={c2_side} l={c2_side}
Vc2 c2 0 dc {vdd/3} ac 1

.control
set wr_singlescale
set wr_vecnames

* drive each end of the resistor in turn
ac dec 20 100k 1g
let irp_re = -real(i(Vrp))
let irp_im = -imag(i(Vrp))
let irn_re = -real(i(Vrn))
let irn_im = -imag(i(Vrn))
let ic1_re = -real(i(Vc1))
let ic1_im = -imag(i(Vc1))
let ic2_re = -real(i(Vc2))
let ic2_im = -imag(i(Vc2))
wrdata passives_p.txt irp_re irp_im irn_re irn_im ic1_re ic1_im ic2_re ic2_im

alter Vrp acmag=0
alter Vrn acmag=1
ac dec 20 100k 1g
let irp_re = -real(i(Vrp))
let irp_im = -imag(i(Vrp))
let irn_re = -real(i(Vrn))
let irn_im = -imag(i(Vrn))
wrdata passives_n.txt irp_re irp_im irn_re irn_im
.endc
.end
