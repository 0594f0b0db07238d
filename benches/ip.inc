* IP fixture: the whole circuit with its logic, from power-up
* The mode logic runs as its RTL in Icarus through d_cosim, not as the routed netlist in
* the kit's standard-cell SPICE. Its 50 MHz clock edges would hold ngspice to sub-nanosecond
* steps through these microsecond runs. The routed netlist comes from the same RTL and its
* timing is held by the flow rows; no equivalence check between the two is run.
.include ../cells/dvcc_filter.spice

* supply: ramp to 1.32 V, settle, then step to the corner supply in 100 ns
Vdd vdd 0 pwl(0 0 1u 1.32 {tstep} 1.32 {tstep+100n} {vdd})

* 50 MHz clock and reset through 100 Ohm
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 1.5u 0 1.5005u {vdd})
Rrst rst_src rst_n 100
* power-down pin, high from the start when pd_high=1 and low from pd_fall
.param pd_high=0 pd_fall=1
Vpd pd_src 0 pwl(0 {vdd*pd_high} {pd_fall} {vdd*pd_high} {pd_fall+0.5n} 0)
Rpd pd_src pd 100
Rmode1 mode1_src mode1 100
Rmode0 mode0_src mode0 100

* tuning pins with 0.5 ns edges: code from the start, then code1, code2 and code3 from tune_at1, tune_at2 and tune_at3
* The default change times lie apart and beyond any run, so each PWL keeps rising time points.
.param code=4 code1=4 code2=4 code3=4 tune_at1=1 tune_at2=2 tune_at3=3
.func bit(value, place) {floor(value/2**place) - 2*floor(value/2**(place+1))}
Vtune2 tune2_src 0 pwl(0 {vdd*bit(code,2)}
+ {tune_at1} {vdd*bit(code,2)} {tune_at1+0.5n} {vdd*bit(code1,2)}
+ {tune_at2} {vdd*bit(code1,2)} {tune_at2+0.5n} {vdd*bit(code2,2)}
+ {tune_at3} {vdd*bit(code2,2)} {tune_at3+0.5n} {vdd*bit(code3,2)})
Vtune1 tune1_src 0 pwl(0 {vdd*bit(code,1)}
+ {tune_at1} {vdd*bit(code,1)} {tune_at1+0.5n} {vdd*bit(code1,1)}
+ {tune_at2} {vdd*bit(code1,1)} {tune_at2+0.5n} {vdd*bit(code2,1)}
+ {tune_at3} {vdd*bit(code2,1)} {tune_at3+0.5n} {vdd*bit(code3,1)})
Vtune0 tune0_src 0 pwl(0 {vdd*bit(code,0)}
+ {tune_at1} {vdd*bit(code,0)} {tune_at1+0.5n} {vdd*bit(code1,0)}
+ {tune_at2} {vdd*bit(code1,0)} {tune_at2+0.5n} {vdd*bit(code2,0)}
+ {tune_at3} {vdd*bit(code2,0)} {tune_at3+0.5n} {vdd*bit(code3,0)})
Rtune2 tune2_src tune2 100
Rtune1 tune1_src tune1 100
Rtune0 tune0_src tune0 100

* driving stage referenced to vcm, 100 Ohm source
Evin vin1 0 vcm 0 1
Rsrc vin2 vin 100

Xdut vdd 0 vin vcm out clk rst_n pd mode1 mode0 tune2 tune1 tune0 ready dvcc_filter
Cload out 0 2p
Cready ready 0 1p
