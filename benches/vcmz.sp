* dvcc_filter reference impedance seen by input a in band-pass and high-pass
.include ../cells/filter.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* bias, reference and switch a set to vcm
* x and z held at copies of the tap
* A resistor from x back to the tap itself closes a loop through vref that runs to a rail.
Xcore vdd 0 tap tap x x z tap ib_vcm ib_buf 0 core
Etap tap_copy 0 tap 0 1
Rx x tap_copy 10k
Ez z 0 tap 0 1
XMload_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
Xvcm vdd 0 vcm tap vcm ib_vcm 0 0 vcm_ref
Xsw_a vdd 0 vin vcm na 0 hi in_switch
Rvin vin tap_copy 100

* test current into the R2 end of switch a, and R2 itself read in the same run
Iprobe 0 na dc 0 ac 1
XR2 r2a 0 0 rppd w=1u l={r_length}
Ir2 0 r2a dc 10u

.control
op
let r2_ohm = v(r2a)/10u
set r2_value = "$&r2_ohm"
ac dec 20 10k 10meg
.include meas/ref_impedance.ctl
.endc
.end
