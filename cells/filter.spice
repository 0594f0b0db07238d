* dvcc_filter analog top
.include core.spice
.include vcm_ref.spice
.include out_buf.spice
.include in_switch.spice
.include passives.spice

* wire loads, also used by the testbenches that load a block as the filter does
.param wire_o=20f wire_x=15f wire_z=20f

.subckt filter vdd vss vin vcm out sig_a sig_b sig_c ref_a ref_b ref_c tune_on2 tune_on1 tune_on0 pd tap_short

* input switches
Xsw_a vdd vss vin vcm na sig_a ref_a in_switch
Xsw_b vdd vss vin vss nb sig_b ref_b in_switch
Xsw_c vdd vss vin vss nc sig_c ref_c in_switch

* passives and banks, scaled so that the built circuit gives 4.8 MHz at tt at code 4
* R1 = R2: adding the reference impedance of input a to R1 lowered the band-pass peak at tt
Xpassives vdd vss o x z na nb nc tune_on2 tune_on1 tune_on0 passives

* DVCC and bias, x sensed at the resistor junction
Xcore vdd vss o z x x z tap ib_vcm ib_buf pd core

* common-mode reference and output buffer
Xvcm vdd vss vcm tap vcm ib_vcm pd tap_short vcm_ref
Xbuf vdd vss o out out ib_buf pd out_buf

* estimated wire loads
XCW_o o vss cparasitic c={wire_o}
XCW_x x vss cparasitic c={wire_x}
XCW_z z vss cparasitic c={wire_z}
XCW_a na vss cparasitic c=15f
XCW_vcm vcm vss cparasitic c=30f
XCW_out out vss cparasitic c=30f
XCW_tap tap vss cparasitic c=10f
.ends filter
