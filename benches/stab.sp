* dvcc_filter phase margins of the X-port loop, the buffer and the vcm follower
.include ../cells/filter.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* X port as a follower, y1 and y2 held at the tap, R1 and R2 as in low-pass
Xcore vdd 0 tap tap x xs zh tap ib_vcm ib_buf 0 core
Vbx xs x dc 0 ac 0
Ibx 0 x dc 0 ac 0
Xpassives vdd 0 o x zh na 0 0 hi 0 0 passives
Xsw_a vdd 0 vcm vcm na hi 0 in_switch
XCW_x x 0 cparasitic c={wire_x}
XCW_o o 0 cparasitic c={wire_o}

* follower with R2 through switch a into a node held near vcm
Xvcm vdd 0 vcm tap fb ib_vcm 0 0 vcm_ref
Vbv fb vcm dc 0 ac 0
Ibv 0 vcm dc 0 ac 0
Xsw_v vdd 0 vcm vcm nv 0 hi in_switch
XR2v nv nx2 0 rppd w=1u l={r_length}
XCnx2 nx2 0 cap_cmim w=20u l=20u
XCW_vcm vcm 0 cparasitic c=30f

* buffer with 2 pF
Xbuf vdd 0 tap inn out ib_buf 0 out_buf
Vbb inn out dc 0 ac 0
Ibb 0 out dc 0 ac 0
Cload out 0 2p
XCW_out out 0 cparasitic c=30f

.control
* dvcc loop
set break = Vbx
set inject = Ibx
set gate = xs
set drive = x
.include meas/loop_gain.ctl
let pm_dvcc_deg = pm
print pm_dvcc_deg

* buf loop
set break = Vbb
set inject = Ibb
set gate = inn
set drive = out
.include meas/loop_gain.ctl
let pm_buf_deg = pm
print pm_buf_deg

* vcm loop
set break = Vbv
set inject = Ibv
set gate = fb
set drive = vcm
.include meas/loop_gain.ctl
let pm_vcm_deg = pm
print pm_vcm_deg
.endc
.end
