* dvcc_filter output buffer
.subckt out_buf vdd vss inp inn out ib pd
* junction areas per finger, 0.34 um end strips and 0.38 um shared strips

* mirror the bias current
* 3 um fingers to match XMP, 17 uA diode
XMB ib ib vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
* 1.75 times the diode for a 30 uA tail
XMT tail ib vdd vdd sg13_lv_pmos w=10.5u l=0.3u ng=3 as=2.52p ad=2.52p ps=15.4u pd=15.4u

* sense the input
* The pair well is tied to tail. Body effect would otherwise raise its Vsg and
* push the tail source out of saturation at 1.08 V with the input at 0.46 V.
* weak inversion for gm and noise, 20 um2 per device for offset
XM1 d1 inn tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XM2 n1 inp tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* load the pair
* low gm/Id against the pair for offset, L kept short for the mirror pole
XM3 d1 d1 vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 n1 d1 vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* drive the output
* width that rests n1 within 30 mV of d1 at tt
XMN out n1 vss vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
* five times the diode, 90 uA quiescent
XMP out gp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=10 as=6.6p ad=5.7p ps=40.4u pd=33.8u

* couple the PMOS gate
* XCB is only about twice the gate load. A larger one let n1 move the PMOS with
* the supply ripple, which cost supply rejection and phase margin.
XCB n1 gp cap_cmim w=12u l=12u
* bottom plate and gate wiring
XCBP gp vss cparasitic c=22f
* About 140 kOhm returns gp to the diode voltage in about 50 ns. The PMOS gate then
* follows vdd up to a few MHz, so n1 need not swing against the supply ripple.
XRR gp ib vss rppd w=0.5u l=250u

* compensate
* about 5.5 kOhm for a left half-plane zero
XRZ n1 nz vss rppd w=1u l=20u
* 0.38 pF for a 100 MHz loop crossing without peaking at hot
XCC nz out cap_cmim w=16u l=16u
* bottom plate
XCCP out vss cparasitic c=27f

* power down
* minimum length local inverter
XMI1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide enough to pull the diode node to vdd
XMS1 ib pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Keep the gp and n1 switches narrow and long. They hang on the high-impedance
* nodes in normal operation, where their drain capacitance and leakage would load them.
XMS2 gp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS3 n1 pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* load the wiring
XCW1 n1 vss cparasitic c=10f
XCW2 out vss cparasitic c=20f
.ends out_buf
