* dvcc_filter capacitor bank switch
.subckt bank_switch vdd vss node plate bottom en units=1

* Drains (the shared middle diffusions) face node, so o and z see the least junction.
* A bit of n units has 2n fingers of XMN1 and n of XMP1. Junction areas are Wf*0.34u per
* outer and Wf*0.38u per shared diffusion.

* pass the bank
* 2u fingers, 4u a unit: the largest bit's zero reads about 230 MHz at ss, 1.08 V, 0 C on the
* drawn block with the node 0.1 V above vcm, at the top of the swing. Each finger's channel and
* drain load o and z whenever the bit is on or off and cost band-pass gain, so the width is held
* near the zero's limit rather than at 2.25u fingers (267 MHz).
XMN1 node on plate vss sg13_lv_nmos w={4u*units} l=0.13u ng={2*units}
+ ad={units*2u*0.38u} pd={units*2*(2u+0.38u)}
+ as={2*2u*0.34u+(units-1)*2u*0.38u} ps={4*(2u+0.34u)+(units-1)*2*(2u+0.38u)}
* small PMOS, it only helps at the high supply
* One 0.5u finger a unit, so the drawn fingers get full contacts (0.25u fingers need a
* dogbone that the gate pads of a shared row cannot clear). W is kept, and so is the
* drain area of the bits of 2 units or more.
XMP1 node off plate vdd sg13_lv_pmos w={0.5u*units} l=0.13u ng={units}
+ ad={floor(units/2)*0.5u*0.38u+(units-2*floor(units/2))*0.5u*0.34u}
+ pd={floor(units/2)*2*(0.5u+0.38u)+(units-2*floor(units/2))*2*(0.5u+0.34u)}
+ as={min(units,2)*0.5u*0.34u+max(floor(units/2)-1,0)*0.5u*0.38u}
+ ps={min(units,2)*2*(0.5u+0.34u)+max(floor(units/2)-1,0)*2*(0.5u+0.38u)}

* short the open units
* An open top plate would float on leakage, and the operating point would not solve. The
* short takes the units to zero charge, which a code change then shares with the node.
XMN4 plate short bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drive the gates
* the largest bit's gates take about 100 fF, which a 2u inverter switches in about 1 ns
XMN2 off en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 off en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 on off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 on off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drive the short
* It closes only once en and the pass NMOS drive are both low, so it never meets a closed gate.
XMN5 short en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN6 short on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 short en stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 stack on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bank_switch
