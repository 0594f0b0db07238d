* dvcc_filter DVCC current transfer, Z conductance and Z error current
.include ../cells/filter.spice

Vdd vdd 0 {vdd}

* y1 and y2 held at the tap, z held at the tap through an ammeter
Xcore vdd 0 tap tap x x z tap ib_vcm ib_buf 0 core
Xvcm vdd 0 vcm tap vcm ib_vcm 0 0 vcm_ref
Xbuf vdd 0 vcm out out ib_buf 0 out_buf
Cload out 0 2p
Ez zset 0 tap 0 1
Vz zset z dc 0 ac 0

* x driven through R2's value from a source at the tap
Ex xset 0 tap 0 1
Vx xdrv xset dc 0 ac 1
XR2 xdrv x 0 rppd w=1u l={r_length}
XCW_x x 0 cparasitic c={wire_x}
XCW_z z 0 cparasitic c={wire_z}

* Z error: the filter's DC connection with z free on C2, the x current read through R2
Xcore_dc vdd 0 o_dc z_dc x_dc x_dc z_dc tap ib_vcm_dc ib_buf_dc 0 core
Xpassives_dc vdd 0 o_dc x_dc z_dc a_dc 0 0 vdd 0 0 passives
Ea_dc a_set 0 tap 0 1
Va_dc a_set a_dc dc 0
XMload_vcm ib_vcm_dc ib_vcm_dc vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMload_buf ib_buf_dc ib_buf_dc vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

.control
op
.include meas/z_error.ctl

ac dec 50 10k 100meg
.include meas/current_transfer.ctl

alter Vx acmag=0
alter Vz acmag=1
ac dec 10 10k 1meg
.include meas/z_conductance.ctl
.endc
.end
