* dvcc_filter IP top
.include filter.spice

.subckt dvcc_filter vdd vss vin vcm out clk rst_n pd mode1 mode0 tune2 tune1 tune0 ready

* filter core with its input switches
Xfilter vdd vss vin vcm out sig_a sig_b sig_c ref_a ref_b ref_c tune_on2 tune_on1 tune_on0 pd tap_short filter

* sample the logic pins at half supply
Apins [clk rst_n pd mode1 mode0 tune2 tune1 tune0] [clk_d rst_n_d pd_d mode1_d mode0_d tune2_d tune1_d tune0_d] logic_pin

* run the mode logic
* Vector ports map most significant bit first, so sig[2] (input c) leads each group.
Alogic [clk_d rst_n_d pd_d mode1_d mode0_d tune2_d tune1_d tune0_d]
+ [sig_c_d sig_b_d sig_a_d ref_c_d ref_b_d ref_a_d tune_on2_d tune_on1_d tune_on0_d tap_short_d ready_d] mode_logic

* drive the switch and bank enables, the tap short and ready
* Tie vss to ground, because the bridge outputs are referred to node 0.
Agates [sig_a_d sig_b_d sig_c_d ref_a_d ref_b_d ref_c_d tune_on2_d tune_on1_d tune_on0_d tap_short_d ready_d]
+ [sig_a sig_b sig_c ref_a ref_b ref_c tune_on2 tune_on1 tune_on0 tap_short ready] gate_drive

.model logic_pin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model mode_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/mode_ctrl.vvp"] delay=100p
.model gate_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

.ends dvcc_filter
