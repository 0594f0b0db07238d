* dvcc_filter input switch overlap on a swap of its gates
.include ../cells/filter.spice

Vdd vdd 0 {vdd}

* switch b, vin behind 100 Ohm at vdd/3 and ref on vss through an ammeter
Vin vin_src 0 {vdd/3}
Rin vin_src vin_meter 100
Vsig_meter vin_meter vin dc 0
Vref_meter ref 0 dc 0
Xdut vdd 0 vin ref nb en_sig en_ref in_switch

* load nb with C1 at code 4 and its bottom plates, o and z at vcm
Vo o 0 {vdd/3}
Xpassives vdd 0 o o o o nb 0 vdd 0 0 passives

* swap the enables as reset does at 1 ns, and back at 5 ns once nb has settled
Ven_sig en_sig_src 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 5n 0 5.5n {vdd})
Ven_ref en_ref_src 0 pwl(0 0 1n 0 1.5n {vdd} 5n {vdd} 5.5n 0)
Ren_sig en_sig_src en_sig 200
Ren_ref en_ref_src en_ref 200

.control
save i(Vsig_meter) i(Vref_meter)
tran 2p 7n 0 2p
let isig = i(Vsig_meter)
let iref = i(Vref_meter)
let first_swap = 1n
let second_swap = 5n

* Integrate 2 ns from each swap. A lost interlock overlaps within 1 ns, and the leakage of
* the open gate (0.75 uA at fast) counts for as long as the window lasts.
let swap_window = 2n
.include meas/overlap.ctl
.endc
.end
