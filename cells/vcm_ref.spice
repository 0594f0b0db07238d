* dvcc_filter common-mode reference
.subckt vcm_ref vdd vss vcm tap fb ib

* junction areas per finger: 0.34u end strips, 0.38u shared strips

* mirror the bias 13x into the tail
* 0.5 uA/um at l=1u keeps the tail saturated with 0.23 V at 1.08 V
XMB ib ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMT tail ib vdd vdd sg13_lv_pmos w=260u l=1u ng=26 as=52.4p ad=49.4p ps=290u pd=270u

* compare tap with fb
* The pair is scaled 1:4 with a matching 1:4 mirror, so 4/5 of the tail flows
* in the fb device and its gm (about 2.5 mS) sets |Zout| near 430 Ohm.
* Wells are tied to vdd to keep the gate-well capacitance of XM1 from coupling
* the tail swing into tap.
XM1 mirror tap tail vdd sg13_lv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244u pd=204u
XM2 vcm fb tail vdd sg13_lv_pmos w=800u l=0.5u ng=40 as=158p ad=152p ps=856u pd=815u

* mirror the tap side onto vcm
* 5 uA/um at l=1u puts the mirror gate near vcm, which holds the systematic offset below 2.5 mV
XM3 mirror mirror vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
XM4 vcm mirror vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u

* divide the supply by three
* 3 x 100k, 4 uA at 1.2 V
XR1 vdd upper vss rppd w=0.5u l=192u
XR2 upper ladder vss rppd w=0.5u l=192u
XR3 ladder vss vss rppd w=0.5u l=192u

* filter the tap
* 4 x 100k plus the 67k ladder source and 4.1 pF give about 2 us, the middle of the window
* between a corner below 100 kHz and 5% settling 8 us after the supply ramp
XR4 ladder filter1 vss rppd w=0.5u l=192u
XR5 filter1 filter2 vss rppd w=0.5u l=192u
XR6 filter2 filter3 vss rppd w=0.5u l=192u
XR7 filter3 tap vss rppd w=0.5u l=192u
XC1 tap vss cap_cmim w=54u l=51u

* decouple vcm
* 1.9 pF keeps the follower above 60 deg of phase margin against the mirror pole
XC2 vcm vss cap_cmim w=36u l=36u

* add wiring
* Both cap_cmim bottom plates sit on vss, so their plate parasitic is left out.
XCW1 tap vss cparasitic c=20f
XCW2 vcm vss cparasitic c=30f
XCW3 tail vss cparasitic c=30f
XCW4 mirror vss cparasitic c=10f

.ends vcm_ref
