* dvcc_filter bias reference
.subckt bias_ref vdd vss pbias nbias ib_vcm ib_buf pd

* beta multiplier, 6.5 uA a branch at tt
* Sized from the weak-inversion n*Ut*ln(4)/R for 5 uA. The devices sit nearer moderate
* inversion, so it runs 6.5 uA at tt and about 8.6 uA hot at 1.08 V.
XM1 nbias nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* four times M1
XM2 pbias nbias sr vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* long L for mirror ratio and lower noise
XM3 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 9.6 kOhm at typ
XRS sr vss vss rppd w=1u l=36u

* start-up, off once nbias rises
* weak pull-up, about 0.5 uA, off in power-down
XMS1 st pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as wide as M1, so st falls to a few mV
XMS2 st nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMS3 pbias st vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks for vcm_ref and out_buf, 17 uA at tt
XMO1 ib_vcm nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMO2 ib_buf nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* power down
* pd pulls nbias and st low and pdb pulls pbias high, so no branch and no copy carries current.
XMND nbias pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD st pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_ref
