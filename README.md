# dvcc_filter

dvcc_filter is a second-order continuous-time filter IP for IHP SG13G2, built from sg13_lv devices only. One differential voltage current conveyor (DVCC), two rppd resistors and two cap_cmim capacitors form a biquad whose main mode is a 4.8 MHz Butterworth low-pass. A 3-bit code on tune2:0 scales both capacitors, so that the best code centres f0 near 4.8 MHz at every corner. It anti-aliases the droop and current-sense monitor of a tile. Band-pass, high-pass and notch come from the same core by input selection. The IP runs from the tile's 1.2 V rail (1.08 to 1.32 V) over 0 to 110 C, with the signal common mode at one third of the supply.

```
               clk rst_n pd mode[1:0] tune[2:0]
                      |
                 [mode_ctrl]  sig_a..c, ref_a..c, tune_on[2:0], tap_short, ready
                      |       (pd also powers down bias_ref, vcm_ref and out_buf)
 vin --+--[sw_a]-- R2 -- x --R1--+-- o --[out_buf]-- out (2 pF)
       |                         |
       +--[sw_b]-- C1 -----------+      [core: dvcc + bias_ref, drawn]
       +--[sw_c]-- C2 -- z              y1 = o, y2 = z = Z, X = x
                               [vcm_ref] -- vcm (pin, sw_a reference), tap (vref)

 C1 = 8 units + banks of 1, 2, 4 units, C2 = 16 units + banks of 2, 4, 8 units,
 each bank behind a bank_switch on tune_on[2:0] (cells/passives.spice)
 drawn leaves: core, in_switch (sw_a..c), passives with the bank switches
```

The datasheet (doc/datasheet.rst) gives the ports, modes, operating conditions, electrical characteristics, typical curves and the real-number model (model/dvcc_filter.sv). The design notes (doc/design_notes.rst) keep each design failure met on the way, and the design review table (doc/design_review.rst) names the test that covers each finding.

## Results

The figures below come from the CI run of commit abc226a (`bash .ci/run` on a clean clone with HOME unset, which runs the tests and `signoff run` on signoff/core.toml, signoff/dvcc_filter.toml, signoff/in_switch.toml and signoff/passives.toml). It took 1029 s (17 minutes) on eight cores, with nothing else running. The later CI run of commit ae3db09, which adds the crossing results to the documents, ended the same way in 989 s. Three leaves are drawn, and every testbench simulates them from their layouts, extracted with capacitance only: the core (dvcc and bias_ref), the input switch (placed three times) and the passives with their bank switches. vcm_ref and out_buf are simulated from their schematics with junction areas and estimated wire loads, so signoff labels the rows as met on the schematic. The wire loads in cells/filter.spice stand for the wiring between the blocks. Each figure is the one nearest its limit over the four locked corners (tt 1.2 V 27 C, slow ss 1.08 V 0 C with wcs passives, fast ff 1.32 V 110 C with bcs passives, hot fs 1.08 V 110 C with bcs passives), and over both temperature ends where the row asks for them. Every row of the specification runs at the reset code, code 4, powered up. The column Before gives the CI run of commit b4a4a51, before power-down and the cuts in supply current.

| Row | Limit | Worst | Where | Before (b4a4a51) | Status |
|---|---|---|---|---|---|
| Low-pass f0 at out | 3.5 to 6.5 MHz | 3.96 and 5.96 MHz (tt: 4.87 MHz at 0 C) | slow, 110 C and fast, 0 C | 3.99 and 5.97 MHz (tt: 4.89 MHz at 0 C) | met |
| Low-pass Q at out | 0.6 to 0.85 | 0.679 | fast, 110 C | 0.674 | met |
| Low-pass gain at 100 kHz, from the vin pin | -0.5 to +0.3 dB | -0.140 dB | hot | -0.130 dB | met |
| THD, 200 mVpp at 500 kHz | below -40 dB | -44.9 dB | hot | -45.5 dB | met |
| Output noise, 10 kHz to 10 MHz | below 300 uV | 129 uV | tt | 126 uV | met |
| f0 over 100 mismatch samples | 3.5 to 6.5 MHz | 4.00 MHz | slow | 4.04 MHz | met |
| Gain over 100 mismatch samples | -0.5 to +0.3 dB | -0.107 to -0.087 dB | slow | -0.112 to -0.083 dB | met |
| Output offset sigma, 100 samples | below 4 mV | 2.09 mV | slow | 2.07 mV | met |
| Supply current | below 750 uA | 572 uA | tt | 680 uA | met |
| Switch a on-resistance against R2 | below 2% | 0.95% | slow | 0.95% | met |
| Whole circuit with its logic, 500 kHz gain | -0.5 to +0.3 dB | -0.197 dB | hot | -0.179 dB | met |
| Modes, worst tone error | below 1 dB | 0.964 dB | tt | 0.98 dB | met |
| Phase margin, DVCC X loop | above 45 deg | 55.5 deg | tt | 55.7 deg | met |
| Phase margin, output buffer | above 45 deg | 56.9 deg | fast | 52.0 deg | met |
| Phase margin, vcm follower | above 45 deg | 63.0 deg | fast | 62.3 deg | met |
| Bias settled, from the ramp start | below 10 us | 2.01 us | hot | 2.01 us | met |
| Start-up current left over | below 1% | 0.16% | fast | 0.16% | met |
| PSRR at 1 MHz (stretch) | above 30 dB | 40.8 dB | hot | 22.8 dB | met |
| f0 at 1.0 V (stretch) | 3.5 to 6.5 MHz | 4.02 MHz | slow | 4.06 MHz | met |
| Whole circuit at 1.0 V (stretch) | -0.5 to +0.3 dB | -0.27 dB | hot | -0.25 dB | met |
| Core area (reported only) |  | 6779 um2 | drawn core | 6072 um2 |  |
| Model f0 against the transistors (model against the extracted leaves) | within 3% | 0.21% | fast | 0.25% | met |
| Mode logic testbench and reset test (RTL and model) | 0 failures | 0 | Icarus | 0 | met |
| Mode logic slack, slow and fast with a 5% derate (routed netlist) | 0 ns or more | 0.10 ns | flow | 0.10 ns | met |
| Mode logic routing, DRC and antenna violations | 0 | 0 | routed layout | 0 | met |

The project's own rows, from the budgets of the architecture and the reviews:

| Row | Limit | Worst | Where | Before (b4a4a51) | Status |
|---|---|---|---|---|---|
| Low-pass stop band, 50 MHz to 1 GHz | below -30 dB | -23.1 dB | hot, 110 C | -23.1 dB | missed, three attempts recorded |
| DVCC i(z)/i(x) error at 10 MHz | below 2% | 0.92% | hot | 0.90% | met |
| Z output conductance | below 3 uS | 2.41 uS | hot | 2.42 uS | met |
| Z error current sigma, 100 samples | below 180 nA | 167 nA | slow | 157 nA | met |
| Reference impedance seen by input a, to 10 MHz | below 5% of R2 | 4.09% | hot | 4.05% | met |
| Reset overlap of an input switch, vin to vss (drawn in_switch) | below 10 fC | 3.98 fC | fast | 3.98 fC | met |
| Model gain at f0 against the transistors | within 0.5 dB | 0.062 dB | fast | 0.064 dB | met |
| Model f0 at code 0 / code 7 against the transistors | within 3% | 0.21% / 0.19% | fast | 0.28% / 0.22% | met |
| Largest f0 step between adjacent codes | at most 13% | 11.2% | fast, 0 C | 11.3% | met |
| Smallest f0 step, f0 falling at every step | at least 3% | 6.5% | hot, 110 C | 6.5% | met |
| Best code against 4.8 MHz | within 6.5% | 3.1% | slow, 110 C | 2.3% | met |
| Q at every code | 0.6 to 0.85 | 0.673 to 0.741 | fast, 110 C and hot, 0 C | 0.668 to 0.731 | met |
| Modes at codes 0 and 7 against the code's nominal f0 | below 1 dB | 2.19 dB at code 0 (0.975 dB at code 7) | tt | 2.20 dB at code 0 (0.998 dB at code 7) | missed, three attempts recorded |
| Code change, out back within 1% of its swing | within 5 us | 0.30 us | slow | 0.30 us | met |
| Notch depth at codes 0, 4 and 7 | at least 20 dB | 33.0 dB | tt, code 0 | 33.0 dB | met |
| Capacitance of the passives on o beyond the drawn C1, worst code | below 5% | 5.34% | fast, code 6 | 5.34% | missed, three attempts recorded |
| Capacitance of the passives on z beyond the drawn C2, worst code | below 5% | 4.86% | fast | 4.86% | met |
| Zero of the largest bank bit over the swing | above 200 MHz | 231 MHz | slow | 231 MHz | met |
| C2/(2 C1) at codes 0, 4 and 7 and R1/R2, drawn passives | within 1% | 0.09% | hot | 0.09% | met |
| Routed mode logic netlist with the kit's cell models | 0 failures | 0 | Icarus | 0 | met |
| Supply current in power-down, tt and slow | below 1 uA | 0.057 uA | tt |  | met |
| Supply current in power-down, fast and hot (110 C) | below 10 uA | 3.43 uA | fast |  | met |
| vin current in power-down, vin near vss (source on vcm) | below 10 nA | 1.15 nA | tt |  | met; fails with vin held at vdd/3 |
| Wake-up, pd falling to ready | within 20 us | 10.3 us | every corner |  | met |
| Level of out at ready against its settled level | within 2 mV | 0.36 mV | fast |  | met |
| Tone at out at ready against its settled amplitude | within 1% | 0.017% | fast |  | met |
| Core alone: i(z)/i(x) error at 10 MHz (signoff/core.toml) | below 2% | 0.92% | hot | 0.90% | met |
| Input switch alone: reset overlap (signoff/in_switch.toml) | below 10 fC | 3.98 fC | fast | 3.98 fC | met |
| Passives alone: C2/(2 C1) and R1/R2 (signoff/passives.toml) | within 1% | 0.09% | hot | 0.09% | met |

Each drawn leaf also shows no DRC error in the kit's deck and an LVS match in its own configuration, which ends in SIGNOFF PASS (core 6779 um2, in_switch 924 um2, passives 31119 um2), and `make check` runs the project's own LU.b and wide-metal scripts on the three GDS files with no violation. dvcc_filter ends in SIGNOFF OPEN: every row that is not met is listed, with its best figure and reason, in signoff/pending, which CI prints. The twelve planted faults (six in circuits with their drawings, one in the schematic of vcm_ref, one in the core layout, three in the mode logic and one in the model) are all caught in the same run. The crossing runs of commit de8b695 (doc/crossings.rst) ran every testbench at eight crossing corners with the drawn leaves, in 28 minutes on eight workers. They meet every locked row that the specification sets at every corner, the PSRR stretch row, and every own row but lp_stop, tune_modes and bank_o_load, which miss there as at the locked corners. idd and modes, which the specification sets at tt only, and idd_off and vin_off, which the project sets at tt and slow, miss at some crossings (doc/crossings.rst gives the reasons).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. It runs the project's testbenches at the locked corners and holds each figure to the specification's limits in signoff/dvcc_filter.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

## Running

The test command is `make check`, which CI calls through `.ci/run`. It runs the measurement and rule-script tests (pytest), draws the three leaves, measures LU.b and the wide-metal rules on them, compiles the mode logic for d_cosim and runs `signoff run` on each configuration in signoff/. Within the main configuration, the model testbench composes the model's parameters from block runs at each corner and compares its f0 and its gain at f0 with the transistors, the logic testbench runs the mode logic's self-checking testbench and reset test in Icarus, and the flow testbench takes mode_ctrl through the OpenROAD flow and times it at slow and fast. `.ci/run` then prints signoff/pending.

| Command | What it does |
|---|---|
| `make` | draws the leaves, builds the logic and runs the typical low-pass AC response, printing f0, Q, the 100 kHz gain and the stop band, then judges every row of signoff/dvcc_filter.toml (`signoff run --only spec`, about ten minutes on eight cores); it exits 0 when every row that misses stands in signoff/pending, prints each such miss with its reason, and exits 1 on any other miss |
| `make check` | what CI runs |
| `make layout` | draws the core, the input switch and the passives into build/gds/ |
| `make plot-layout` | redraws doc/core_layout.png and doc/passives_layout.png |
| `make crossings` | the crossing runs of doc/crossings.rst, outside CI (`CROSSING_WORKERS=N` sets the workers) |
| `make crossings-table` | writes the crossing results into doc/crossings_results.rst from the last run, on a clean tree |
| `make plots` | redraws the datasheet's curves through signoff (needs matplotlib) |
| `make model-records` | the model's linearity, spectrum and mode-change records in doc/model_records.rst |
| `bash flow/mode_ctrl.sh` | the mode logic's flow alone, into build/flow |
| `bash tb/logic.sh` | the mode logic's testbench and reset test alone |
| `signoff sim signoff/dvcc_filter.toml BENCH --corner tt` | one testbench at one corner while you work |
| `signoff extract signoff/core.toml core` | the extracted core, in build/extracted/core.spice |

You need ngspice with the OSDI models of the kit, Icarus Verilog with ngspice's ivlng library, the kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys, KLayout's Python module (pip package klayout), Python 3 with pytest and NumPy, and `signoff`. Magic, which signoff runs to extract the drawn leaves, stops with a segmentation fault when HOME is unset, so `.ci/run` sets HOME to /tmp when it is empty.
