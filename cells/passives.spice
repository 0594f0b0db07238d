* dvcc_filter passives and capacitor banks
.include bank_switch.spice

* sizes, also used by the testbenches that load a block as the filter does
* C1b is 8 units and C2b 16, so C2 = 2 C1 in units at every code and C1 = C1b (1 + k/8).
* Code 4 draws 2.14 and 4.27 pF, and the gates' load makes up the first release's f0.
* R1 and R2 are 36.5u, not 37u, to lift f0 back against the drawn wiring on o, z and the bank plates.
.param r_length=36.5u unit_side=10.84u
* unit counts of the base instances XC1b and XC2b below, for the bank testbench
.param base1_units=8 base2_units=16

.subckt passives vdd vss o x z na nb nc tune_on2 tune_on1 tune_on0

* resistors, R1 = R2
XR1 o x vss rppd w=1u l={r_length}
XR2 x na vss rppd w=1u l={r_length}

* base capacitors, 8 and 16 units, bottom plates on the switch side, away from o and z
XC1b0 o nb cap_cmim w={unit_side} l={unit_side}
XC1b1 o nb cap_cmim w={unit_side} l={unit_side}
XC1b2 o nb cap_cmim w={unit_side} l={unit_side}
XC1b3 o nb cap_cmim w={unit_side} l={unit_side}
XC1b4 o nb cap_cmim w={unit_side} l={unit_side}
XC1b5 o nb cap_cmim w={unit_side} l={unit_side}
XC1b6 o nb cap_cmim w={unit_side} l={unit_side}
XC1b7 o nb cap_cmim w={unit_side} l={unit_side}
XC2b00 z nc cap_cmim w={unit_side} l={unit_side}
XC2b01 z nc cap_cmim w={unit_side} l={unit_side}
XC2b02 z nc cap_cmim w={unit_side} l={unit_side}
XC2b03 z nc cap_cmim w={unit_side} l={unit_side}
XC2b04 z nc cap_cmim w={unit_side} l={unit_side}
XC2b05 z nc cap_cmim w={unit_side} l={unit_side}
XC2b06 z nc cap_cmim w={unit_side} l={unit_side}
XC2b07 z nc cap_cmim w={unit_side} l={unit_side}
XC2b08 z nc cap_cmim w={unit_side} l={unit_side}
XC2b09 z nc cap_cmim w={unit_side} l={unit_side}
XC2b10 z nc cap_cmim w={unit_side} l={unit_side}
XC2b11 z nc cap_cmim w={unit_side} l={unit_side}
XC2b12 z nc cap_cmim w={unit_side} l={unit_side}
XC2b13 z nc cap_cmim w={unit_side} l={unit_side}
XC2b14 z nc cap_cmim w={unit_side} l={unit_side}
XC2b15 z nc cap_cmim w={unit_side} l={unit_side}

* C1 bank, 1, 2 and 4 units
* Each gate sits on the top plate, so an open unit leaves only the gate's drain on o. A
* gate on the bottom plate would leave the unit in series with its plate's 10% on o.
* An open unit is shorted, so it loads neither o nor input b.
XS10 vdd vss o t10 nb tune_on0 bank_switch units=1
XC100 t10 nb cap_cmim w={unit_side} l={unit_side}
XS11 vdd vss o t11 nb tune_on1 bank_switch units=2
XC110 t11 nb cap_cmim w={unit_side} l={unit_side}
XC111 t11 nb cap_cmim w={unit_side} l={unit_side}
XS12 vdd vss o t12 nb tune_on2 bank_switch units=4
XC120 t12 nb cap_cmim w={unit_side} l={unit_side}
XC121 t12 nb cap_cmim w={unit_side} l={unit_side}
XC122 t12 nb cap_cmim w={unit_side} l={unit_side}
XC123 t12 nb cap_cmim w={unit_side} l={unit_side}

* C2 bank, 2, 4 and 8 units
XS20 vdd vss z t20 nc tune_on0 bank_switch units=2
XC200 t20 nc cap_cmim w={unit_side} l={unit_side}
XC201 t20 nc cap_cmim w={unit_side} l={unit_side}
XS21 vdd vss z t21 nc tune_on1 bank_switch units=4
XC210 t21 nc cap_cmim w={unit_side} l={unit_side}
XC211 t21 nc cap_cmim w={unit_side} l={unit_side}
XC212 t21 nc cap_cmim w={unit_side} l={unit_side}
XC213 t21 nc cap_cmim w={unit_side} l={unit_side}
XS22 vdd vss z t22 nc tune_on2 bank_switch units=8
XC220 t22 nc cap_cmim w={unit_side} l={unit_side}
XC221 t22 nc cap_cmim w={unit_side} l={unit_side}
XC222 t22 nc cap_cmim w={unit_side} l={unit_side}
XC223 t22 nc cap_cmim w={unit_side} l={unit_side}
XC224 t22 nc cap_cmim w={unit_side} l={unit_side}
XC225 t22 nc cap_cmim w={unit_side} l={unit_side}
XC226 t22 nc cap_cmim w={unit_side} l={unit_side}
XC227 t22 nc cap_cmim w={unit_side} l={unit_side}

* The plates' parasitics and the wiring come from the extraction of the drawn block.

.ends passives
