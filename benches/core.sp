* dvcc_filter core current transfer, drawn core alone
.include ../cells/filter.spice

Vdd vdd 0 {vdd}

* common-mode reference at one third of the supply, y1 and y2 held there
Vref vref 0 {vdd/3}
Xcore vdd 0 vref vref x x z vref ib_vcm ib_buf 0 core

* z held at vref through an ammeter
Vz vref z dc 0 ac 0

* x driven through R2's value from vref
Vx xdrv vref dc 0 ac 1
XR2 xdrv x 0 rppd w=1u l={r_length}
XCW_x x 0 cparasitic c={wire_x}
XCW_z z 0 cparasitic c={wire_z}

* bias sinks loaded by the diodes of the common-mode reference and the buffer
XMload_vcm ib_vcm ib_vcm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMload_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

.control
ac dec 50 10k 100meg
.include meas/current_transfer.ctl
.endc
.end
