* dvcc_filter common-mode reference
.subckt vcm_ref vdd vss vcm tap fb ib pd tap_short

* junction areas per finger: 0.34u end strips, 0.38u shared strips

* invert pd and tap_short
* minimum inverters, they drive gates only
XMI1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3 shortb tap_short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4 shortb tap_short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror the bias 12.4x into the tail
* 0.5 uA/um at l=1u keeps the tail saturated with 0.23 V at 1.08 V
* 247u rather than 260u trims about 11 uA and leaves vcm_impedance near 4.6% at hot
XMB ib ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMT tail pg vdd vdd sg13_lv_pmos w=247u l=1u ng=26 as=49.78p ad=46.93p ps=276.5u pd=256.9u

* filter the tail gate to vdd
* Hold the tail gate to vdd above about 200 kHz (60 kHz at slow), because ripple that the
* shared ib line picks up in the core otherwise reaches vcm through the tail current.
* A longer channel than 4u lets the tail's gate-drain coupling back in.
XMR ib vss pg vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a 200 um2 gate to vdd beside the tail's own gate sets that corner
XCG pg vdd vdd vdd sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* bypass the filter resistor during the wake-up short, so the tail is up within the count
XMRS ib shortb pg vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* turn the tail off in power-down
* small pull-ups, they only hold gates
XMU1 ib pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compare tap with fb
* The pair is scaled 1:8 with a matching 1:8 mirror, so 8/9 of the tail flows in the fb
* device and its gm sets |Zout|. A 1:4 pair read 13% more, from its smaller fb share and
* from its larger tap gate, which couples the tail into the slow tap.
* Wells are tied to the tail, so supply ripple is not coupled into the pair through its wells.
XM1 mirror tap tail tail sg13_lv_pmos w=100u l=0.5u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XM2 vcm fb tail tail sg13_lv_pmos w=800u l=0.5u ng=40 as=158p ad=152p ps=856u pd=815u

* mirror the tap side onto vcm
* The diode's gate sits about 0.13 V above vcm, the drain of XM4. XM3's 1.25 um fingers
* against XM4's 2.5 um offset that step and hold vcm within 2.5 mV of vdd/3, so a drawing
* with equal units moves vcm by about 1.5 mV at hot.
XM3 mirror mirror vss vss sg13_lv_nmos w=2.5u l=1u ng=2 as=0.85p ad=0.48p ps=6.4u pd=3.26u
XM4 vcm mirror vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u

* open the ladder top in power-down
* The middle node is pulled to vss, so the inner device sees a reverse gate voltage and
* the floating ladder does not drift toward vdd.
* 4u keeps the two in series far below 0.1% of the ladder
XMLP1 ptop1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLP2 top pd ptop1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLP3 ptop1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* open the ladder bottom in power-down
* mirror of the top switch, its middle node pulled to vdd
XMLN1 bottom pdb nbot1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMLN2 nbot1 pdb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMLN3 nbot1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divide the supply by three
* 3 x 75k, 5.4 uA at 1.2 V, low enough in impedance for the wake-up settling at slow
XR1 top upper vss rppd w=0.5u l=144u
XR2 upper ladder vss rppd w=0.5u l=144u
XR3 ladder bottom vss rppd w=0.5u l=144u

* short the tap filter at wake-up
* 1u is well below the 50k ladder source in resistance
XMSH ladder tap_short tap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter the tap
* 12 x 300k and 2.5 pF put the corner near 18 kHz, 35 dB below the ladder's ripple at 1 MHz.
* The capacitor stays small because XM1's gate couples the tail into tap and the x pair's
* gate couples the X-loop signal into it, and both the modes row and vcm_impedance move with it:
* With the 1:4 pair, 8 pF read 1.03 dB in modes at tt and 2 pF 0.95 dB but 4.80% in vcm_impedance at hot.
* The line alone takes about 27 us to settle within 5%, so the short above settles it at wake-up.
XR4 ladder filter1 vss rppd w=0.5u l=576u
XR5 filter1 filter2 vss rppd w=0.5u l=576u
XR6 filter2 filter3 vss rppd w=0.5u l=576u
XR7 filter3 filter4 vss rppd w=0.5u l=576u
XR8 filter4 filter5 vss rppd w=0.5u l=576u
XR9 filter5 filter6 vss rppd w=0.5u l=576u
XR10 filter6 filter7 vss rppd w=0.5u l=576u
XR11 filter7 filter8 vss rppd w=0.5u l=576u
XR12 filter8 filter9 vss rppd w=0.5u l=576u
XR13 filter9 filter10 vss rppd w=0.5u l=576u
XR14 filter10 filter11 vss rppd w=0.5u l=576u
XR15 filter11 tap vss rppd w=0.5u l=576u
XC1 tap vss cap_cmim w=40u l=40u

* decouple vcm
* 5 pF keeps the follower above 60 deg of phase margin against the 1:8 mirror's slower pole
XC2 vcm vss cap_cmim w=58u l=58u

* add wiring
* Both cap_cmim bottom plates sit on vss, so their plate parasitic is left out.
XCW1 tap vss cparasitic c=20f
XCW2 vcm vss cparasitic c=30f
XCW3 tail vss cparasitic c=30f
XCW4 mirror vss cparasitic c=10f

.ends vcm_ref
