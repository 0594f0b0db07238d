* dvcc_filter input switch
.subckt in_switch vdd vss sig ref node en_sig en_ref

* junction areas are Wf*0.34u per outer and Wf*0.38u per shared diffusion, drains on node

* pass the input
* The NMOS carries the swing at 1.08 V. Keep l=0.2u and 20u fingers, because shorter or
* narrower devices have a higher threshold here and a higher on-resistance.
XMN1 node sig_on sig vss sg13_lv_nmos w=40u l=0.2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
* small PMOS, it only helps near the top of the swing
XMP1 node sig_off sig vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* pass the reference
* same gate as the input, the vcm reference sits in the swing
XMN2 node ref_on ref vss sg13_lv_nmos w=40u l=0.2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
XMP2 node ref_off ref vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* drive the input gate
* first stage minimum, second stage switches about 0.1 pF in 0.2 ns
XMN3 sig_off en_sig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 sig_off en_sig vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 sig_on sig_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 sig_on sig_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drive the reference gate
XMN5 ref_off en_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 ref_off en_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN6 ref_on ref_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 ref_on ref_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load the node wiring
XCW1 node vss cparasitic c=10f

.ends in_switch
