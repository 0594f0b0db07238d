* dvcc_filter differential voltage current conveyor
.subckt dvcc vdd vss y1 y2 x xs z vref pbias

* tails, 8x the reference
XMTA sa pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMTB sb pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* y pair, wells on the source for a low source-gate voltage
* 5 um2 a device: the xs gate loads x, whose pole sets the X loop's margin
XMA1 nl y1 sa sa sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMA2 nr y2 sa sa sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* x pair, crossed so that x - vref follows y1 - y2
XMB1 nl vref sb sb sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMB2 nr xs sb sb sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* mirror load, diode on the x side so the loop is negative
XMM2 nr nr vss vss sg13_lv_nmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMM1 nl nr vss vss sg13_lv_nmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* cascode bias: a replica of the cascode's density plus the reference current in 41 kOhm
* The drop is n*Ut*ln(4)*41k/9.6k, so the headroom below the cascode tracks temperature.
XMCB vbn pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCB vbn vcr vss rppd w=1u l=155u
XMCD vcr vcr vss vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* X stage, cascoded common source under a PMOS source
* The gates of the X and Z sinks on nl set the dominant pole of the X loop, so nl takes no cap.
* The NMOS alone has an output resistance of about 150 kOhm, which would load R2.
XMNX nx nl vss vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMNCX x vbn nx vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMPX x pbias vdd vdd sg13_lv_pmos w=48u l=6u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u

* Z copy from the same gates
* 48 um2 sinks and 288 um2 sources hold the Z error near 180 nA sigma at slow
XMNZ nz nl vss vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMNCZ z vbn nz vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMPZ z pbias vdd vdd sg13_lv_pmos w=48u l=6u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
.ends dvcc
