* dvcc_filter core and output buffer for the model
.include header.spice
.include cells.spice
.include filter_body.spice

Vdd vdd 0 {vdd}

* core, common-mode reference and buffer, biased as in the filter
Xcore vdd 0 o z x x z tap ib_vcm ib_buf 0 core
Xvcm vdd 0 vcm tap vcm ib_vcm 0 0 vcm_ref
Xbuf vdd 0 bin out out ib_buf 0 out_buf
Cload out 0 2p
XCW_out out 0 cparasitic c=30f

* o, z, a and the buffer input held at the filter's DC levels
* The small-signal ports move with the bias of the X and Z stages. Held at the tap, x sat
* at the core's offset from o and a, and the DC current through R1 and R2 shifted that bias.
Eo oset 0 o_dc 0 1
Vo oset o dc 0 ac 1
Ez zset 0 z_dc 0 1
Vz zset z dc 0 ac 0
Ea aset 0 a_dc 0 1
Va aset a dc 0 ac 0
Eb bset 0 o_dc 0 1
Vb bset bin dc 0 ac 0

* R1 from a copy of o and R2 from a, their currents read where they meet x
Er1 r1o 0 o 0 1
XR1 r1o r1x 0 rppd w=1u l={r_length}
Vm1 r1x x dc 0
XR2 r2x a 0 rppd w=1u l={r_length}
Vm2 r2x x dc 0

* wire loads of o, x and z
XCW_o o 0 cparasitic c={wire_o}
XCW_x x 0 cparasitic c={wire_x}
XCW_z z 0 cparasitic c={wire_z}

* the filter's DC connection at code 4, for its levels and the offset of o against a
* Input a sits at vcm through its switch, and nb and nc at vss.
Xcore_dc vdd 0 o_dc z_dc x_dc x_dc z_dc tap ib_vcm_dc ib_buf_dc 0 core
Xpassives_dc vdd 0 o_dc x_dc z_dc a_dc 0 0 vdd 0 0 passives
Ea_dc a_dc 0 vcm 0 1
XMload_vcm ib_vcm_dc ib_vcm_dc vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMload_buf ib_buf_dc ib_buf_dc vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

.control
set wr_singlescale
set wr_vecnames
op
let offset_o = v(o_dc)-v(a_dc)
let offset_buf = v(out)-v(bin)
let tap_v = v(tap)
wrdata active_op.txt offset_o offset_buf tap_v

* drive o, z, a and the buffer input in turn
ac dec 20 100k 1g
.include read_ports.ctl
wrdata active_o.txt vo_re vo_im vz_re vz_im vx_re vx_im ix_re ix_im iz_re iz_im io_re io_im vout_re vout_im ib_re ib_im vb_re vb_im

alter Vo acmag=0
alter Vz acmag=1
ac dec 20 100k 1g
.include read_ports.ctl
wrdata active_z.txt vo_re vo_im vz_re vz_im vx_re vx_im ix_re ix_im iz_re iz_im io_re io_im vout_re vout_im ib_re ib_im vb_re vb_im

alter Vz acmag=0
alter Va acmag=1
ac dec 20 100k 1g
.include read_ports.ctl
wrdata active_a.txt vo_re vo_im vz_re vz_im vx_re vx_im ix_re ix_im iz_re iz_im io_re io_im vout_re vout_im ib_re ib_im vb_re vb_im

alter Va acmag=0
alter Vb acmag=1
ac dec 20 100k 1g
.include read_ports.ctl
wrdata active_b.txt vo_re vo_im vz_re vz_im vx_re vx_im ix_re ix_im iz_re iz_im io_re io_im vout_re vout_im ib_re ib_im vb_re vb_im
.endc
.end
