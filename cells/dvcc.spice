* dvcc_filter differential voltage current conveyor
.subckt dvcc vdd vss y1 y2 x xs z vref pbias

* tails, 11x the reference
* The pairs' gm keeps the X loop near 70 MHz now that the X stage runs lighter.
XMTA sa pbias vdd vdd sg13_lv_pmos w=44u l=2u ng=4 as=11.7p ad=8.36p ps=68.1u pd=45.5u
XMTB sb pbias vdd vdd sg13_lv_pmos w=44u l=2u ng=4 as=11.7p ad=8.36p ps=68.1u pd=45.5u

* y pair, wells on the source for a low source-gate voltage
* 6 um2 a device: the xs gate loads x, whose pole sets the X loop's margin
XMA1 nl y1 sa sa sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMA2 nr y2 sa sa sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* x pair, crossed so that x - vref follows y1 - y2
XMB1 nl vref sb sb sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMB2 nr xs sb sb sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* mirror load, diode on the x side so the loop is negative
* 9 um, near the sinks' density, so MM1 stays out of deep triode with nl below nr
* A 6 um mirror cost loop gain, and Q fell to 0.66 at fast.
XMM2 nr nr vss vss sg13_lv_nmos w=9u l=1.5u ng=1 as=3.06p ad=3.06p ps=18.7u pd=18.7u
XMM1 nl nr vss vss sg13_lv_nmos w=9u l=1.5u ng=1 as=3.06p ad=3.06p ps=18.7u pd=18.7u

* cascode bias: a replica of the cascode's density plus the reference current in 36 kOhm
* The drop sets the sink's drain voltage, about 0.22 V at tt and 0.28 V hot at 1.08 V. A longer
* resistor starves the X cascode at the bottom of the swing when hot, and THD rises there.
XMCB vbn pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCB vbn vcr vss rppd w=1u l=135u
XMCD vcr vcr vss vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* X stage, cascoded common source under a PMOS source
* The gates of the X and Z sinks on nl set the dominant pole of the X loop, so nl takes no cap.
* The NMOS alone has an output resistance of about 150 kOhm, which would load R2.
XMNX nx nl vss vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
* 24 um cascodes for a low saturation voltage at the bottom of the swing
XMNCX x vbn nx vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
* 3.3x the reference: enough for the band-pass signal current, and light enough that the
* sink's overdrive leaves the cascode headroom hot at 1.08 V
XMPX x pbias vdd vdd sg13_lv_pmos w=40u l=6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* Z copy from the same gates
* 48 um2 sinks and 240 um2 sources hold the Z error under 180 nA sigma at slow
XMNZ nz nl vss vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMNCZ z vbn nz vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMPZ z pbias vdd vdd sg13_lv_pmos w=40u l=6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
.ends dvcc
