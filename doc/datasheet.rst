dvcc_filter datasheet
=====================

dvcc_filter is a single-DVCC biquad for IHP SG13G2. The DVCC forces v(x) - v(vref) = v(y1) - v(y2) and copies the current of its X stage to Z. With R1 from o to x, R2 from x to input a, C1 from o to input b and C2 from z to input c, and y1 = o, y2 = z, the output o is a second-order response whose type is set by what drives a, b and c. Because C2 = 2 C1 (drawn as 4.37 pF and 2.17 pF) and R1 = R2 (9.58 kOhm at tt in the switch testbench), Q is close to 0.71 and the band-pass gain at f0 is -1. The output buffer copies o to the pin out and drives 2 pF.

.. image:: response_tt.png

The curves come from `python3 doc/plot_response.py` (schematic core, tt, 1.2 V, 27 C, 100 Ohm source, 2 pF load), read from the vin pin to out. The low-pass curve has a notch near 22 MHz and then a floor near -27 dB up to about 100 MHz, before it falls again. Above the X loop's crossing (64 MHz at tt, `signoff sim` of the stab testbench on the schematic core) the X port no longer holds x, so input a reaches o through R2 and R1. On the extracted core the floor is -25.0 dB at fast and 110 C (the CI run named in the README), which misses the project's own -30 dB stop-band row. You must allow for it when you choose the sampling rate behind the filter.

Modes
-----

========== ========= ======= ======= ======= ==========================
Mode       mode[1:0] a       b       c       Response at out
========== ========= ======= ======= ======= ==========================
Low-pass   00        vin     vss     vss     unity DC gain
Band-pass  01        vcm     vss     vin     gain -1 at f0
High-pass  10        vcm     vin     vin     unity high-frequency gain
Notch      11        vin     vin     vin     zero at f0
========== ========= ======= ======= ======= ==========================

mode[1:0] is sampled by two flip-flops on clk (50 MHz) and acted on only when the synchronised code is the same on two cycles in a row, so a skewed two-bit change never passes through a third mode. On a change every switch opens for one clk cycle before the new set closes. rst_n low applies low-pass at once, and low-pass holds for two clk cycles after rst_n rises. A change on the pins reaches the switches after three to five clk cycles.

Ports
-----

======== ========= ==========================================================
Pin      Direction Function
======== ========= ==========================================================
vdd      supply    1.08 to 1.32 V
vss      supply    ground, tied to the simulator's node 0 in testbenches
vin      input     signal, centred on vcm, 200 mVpp, from 100 Ohm or less
vcm      output    common-mode reference, vdd/3, for the stage that drives vin (see below)
out      output    filter output, centred on vcm, up to 2 pF
clk      input     50 MHz mode clock
rst_n    input     asynchronous reset, low active
mode1:0  input     mode select
======== ========= ==========================================================

Operating conditions
--------------------

The figures hold for 1.08 to 1.32 V and 0 to 110 C. The signal common mode is vdd/3 (0.36 V at 1.08 V), so every input stage is PMOS. The source that drives vin must reference vcm, and its impedance of 100 Ohm is used in every testbench. The vcm tap settles within 8 us of the supply ramp, so the filter output is valid about 10 us after power-up. In the whole-circuit testbench the rail first settles at 1.32 V and then steps to the corner's supply in 100 ns, 8 us before the measured period of its tone. Block-level ngspice runs of out_buf and vcm_ref during design, which are not part of CI, gave the quasi-floating gate of the output buffer a time constant of 0.6 us or less and the tap filter one of 1.7 to 2.4 us.

Signal on vcm
-------------

vcm is the reference of input a in band-pass and high-pass, so it carries part of the signal. A stage that drives vin and is referenced to vcm sees this share in its own reference. The table gives it as a share of the signal at the vin pin (AC runs of the whole filter at tt with the schematic core, outside CI).

========== ======================== ==================
Mode       Share at 100 kHz         Share at f0
========== ======================== ==================
Low-pass   0.31%                    0.30%
Band-pass  0.08%                    3.7%
High-pass  0.04%                    1.7%
========== ======================== ==================

In low-pass the share comes from the gate capacitance of the DVCC's vref input into the tap filter. In band-pass and high-pass the R2 current flows through the follower's output impedance.

Blocks
------

============ ========================== ====================================================================
Block        File                       Content
============ ========================== ====================================================================
dvcc         cells/dvcc.spice           PMOS y and x pairs into an NMOS mirror, cascoded common-source X stage
                                        under a PMOS source, Z copied from the same gates
bias_ref     cells/bias_ref.spice       beta multiplier on rppd (6.5 uA a branch at tt), start-up that
                                        turns off, sinks of twice that for vcm_ref and out_buf
core         cells/core.spice           dvcc and bias_ref, drawn by layout/core.py (50.2 by 113.7 um)
vcm_ref      cells/vcm_ref.spice        rppd ladder at vdd/3, tap filter below 100 kHz, 1:4 PMOS-input follower
out_buf      cells/out_buf.spice        two-stage Miller, PMOS input, quasi-floating-gate class-AB output
in_switch    cells/in_switch.spice      transmission gates to sig and ref with local drivers
filter       cells/filter.spice         analog top with passives and estimated wire loads
dvcc_filter  cells/dvcc_filter.spice    IP top: filter and mode_ctrl through ngspice's d_cosim
mode_ctrl    rtl/mode_ctrl.sv           synchroniser, break-before-make, reset to low-pass
============ ========================== ====================================================================

Four blocks have one pin more than a plain block would, so that a testbench can break each feedback loop at a gate. The filter ties each pair together.

============ ======================== ===================================
Block        Extra pin                Tied in the filter to
============ ======================== ===================================
dvcc, core   xs, gate of the x pair   x, at the R1 and R2 junction
out_buf      inn, inverting input     out
vcm_ref      fb, inverting input      vcm
============ ======================== ===================================

The DVCC takes only pbias from the bias block. Its NMOS devices are biased by the loop and by its own cascode bias.

Figures
-------

The results table of the README lists every row with the run that made it. The core is simulated from its extracted layout (capacitance only) and the other blocks from their schematics, with junction areas and estimated wire loads. doc/crossings.rst gives the runs at the crossings of the specification's ranges.

.. image:: core_layout.png

The core layout comes from `make plot-layout`.
