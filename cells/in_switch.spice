* dvcc_filter input switch
.subckt in_switch vdd vss sig ref node en_sig en_ref

* junction areas as drawn: Wf*0.34u per outer and Wf*0.38u per shared diffusion, drains on node
* a diffusion that two devices share counts half to each, perimeters with both long edges

* pass the input
* The NMOS carries the swing at 1.08 V. Keep l=0.2u and 20u fingers, because shorter or
* narrower devices have a higher threshold here and a higher on-resistance.
XMN1 node sig_on sig vss sg13_lv_nmos w=40u l=0.2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* small PMOS, it only helps near the top of the swing
XMP1 node sig_off sig vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=1.9p ps=20.68u pd=10.38u

* pass the reference
* same gate as the input, the vcm reference sits in the swing
XMN2 node ref_on ref vss sg13_lv_nmos w=40u l=0.2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XMP2 node ref_off ref vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=1.9p ps=20.68u pd=10.38u

* Each gate closes only after the other gate's last driver stage has turned its PMOS off. That
* stage follows the NMOS drive, so both pass devices of the other gate are off by then. Reset
* swaps the enables in one event, which the logic's break-before-make does not cover.

* interlock the input gate
* 2u in the stack pulls down as hard as a 1u inverter, into about 10 fF of the next stage
XMN3 sig_open en_sig stack_sig vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMN4 stack_sig ref_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMP3 sig_open en_sig vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMP4 sig_open ref_off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u

* drive the input gate
* the pass NMOS gate and the last stage take about 75 fF, switched in about 0.2 ns
XMN5 sig_on sig_open vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMP5 sig_on sig_open vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the pass PMOS gate and the other interlock take about 20 fF
XMN6 sig_off sig_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 sig_off sig_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u

* interlock the reference gate
XMN7 ref_open en_ref stack_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMN8 stack_ref sig_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMP7 ref_open en_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMP8 ref_open sig_off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u

* drive the reference gate
XMN9 ref_on ref_open vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMP9 ref_on ref_open vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN10 ref_off ref_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 ref_off ref_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u

.ends in_switch
