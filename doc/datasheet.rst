dvcc_filter datasheet
=====================

dvcc_filter is a second-order continuous-time filter for IHP SG13G2, made of sg13_lv devices only. Its main mode is a 4.8 MHz Butterworth low-pass that you place ahead of the sampler of a droop or current-sense monitor. The same core gives band-pass, high-pass and notch responses when you change the mode pins, and three tune pins move f0 in eight steps. The filter runs from 1.08 to 1.32 V over 0 to 110 C, and its signal sits at one third of the supply.

One differential voltage current conveyor (DVCC) forces v(x) - v(vref) = v(y1) - v(y2) and copies the current of its X stage to Z. R1 runs from the output node o to x, R2 from x to input a, C1 from o to input b and C2 from z to input c, with y1 = o and y2 = z. What the input switches connect to a, b and c sets the response. C2 = 2 C1 and R1 = R2 (about 9.6 kOhm at tt) set Q near 0.71 and a band-pass gain of -1 at f0. C1 and C2 each hold a base capacitor and a binary bank of unit capacitors, which the tuning code connects to o and z. An output buffer copies o to the pin out and drives up to 2 pF.

Block diagram
-------------

::

                  clk rst_n pd mode[1:0] tune[2:0]
                              |
                         [mode_ctrl] -- ready
                              |
                  sig_a..c, ref_a..c to sw_a..c, tune_on[2:0] to the bank gates [g],
                  tap_short to vcm_ref; pd also to bias_ref, vcm_ref and out_buf

    vin --+--[sw_a]-- R2 -- x --R1--+-- o --[out_buf]-- out (2 pF)
          |                         |
          +--[sw_b]--+-- C1b -------+
          |          +-- C1 bank --[g]-- o      1, 2 and 4 units
          |
          +--[sw_c]--+-- C2b ---------- z
                     +-- C2 bank --[g]-- z      2, 4 and 8 units

    [core: dvcc + bias_ref, drawn]  y1 = o, y2 = z = Z, X = x
    [vcm_ref] -- vcm (pin, sw_a reference), tap (vref)
    [bias_ref in core] -- ib_vcm to vcm_ref, ib_buf to out_buf

Ports
-----

======== ========= ==============================================================================
Pin      Direction Function
======== ========= ==============================================================================
vdd      supply    1.08 to 1.32 V
vss      supply    ground
vin      input     signal, centred on vcm, from 100 Ohm or less
vcm      output    common-mode reference at vdd/3, for the stage that drives vin
out      output    filter output, centred on vcm, up to 2 pF
clk      input     clock of the mode and tune pins, 50 MHz
rst_n    input     asynchronous reset, active low
pd       input     asynchronous power-down, active high; low-pass and code 4 while high
mode1:0  input     mode select, sampled on clk
tune2:0  input     tuning code k (tune2 is the most significant bit), sampled on clk, 4 at reset
ready    output    high once the filter has settled after power-up, reset or power-down
======== ========= ==============================================================================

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

mode_ctrl samples mode[1:0] through two flip-flops and acts only on a code that it sees on two clk cycles in a row, so a two-bit change whose bits arrive on different edges never passes through a third mode. On a change every switch opens for one clk cycle before the new set closes. A change on the pins reaches the switches after three to five clk cycles (80 ns in the mode-change plot below). rst_n low applies low-pass and code 4 at once, without a clock, and both hold for two clk cycles after rst_n rises.

A change of b or c between vss and vin steps o and z by about vcm, and out shows a spike of up to 0.3 V that settles within a few microseconds (mode-change plot). Do not change the mode while the sampler behind the filter is in use.

Reset during band-pass, high-pass or notch turns the signal gates of b and c off and their reference gates on in the same event. Each input switch interlocks its two gates, so the gate that closes waits until both devices of the other gate are off, and vin never meets vss or vcm through a switch. The overlap testbench swaps the enables of switch b on one edge and reads 2.9 to 4.0 fC flowing from vin to vss over the locked corners on the extracted switch (CI run named in the README), most of it the current through the coupling of the pass strips to node rather than through both gates at once (0.88 to 1.74 fC on the schematic switch in the second release's CI), against 25 to 33 fC on the first release's schematic switch, which had no interlock (design notes, "Both gates closed on a reset swap").

Tuning
------

The code k on tune2:0 switches binary banks of unit capacitors onto o and z. C1 is a base of 8 units and C2 one of 16, and the banks add k units to C1 and 2k to C2, so C1 = C1b (1 + k/8) and C2 = 2 C1 in drawn units at every code, and Q holds while f0 falls with the code. Code 4 is applied at reset and draws 2.14 and 4.27 pF, where the gates' load makes up the first release's f0. The capacitance on o and z that does not scale with the code (about one unit on o and two on z, estimated from f0 at code 0 against code 4) compresses the range, so code 0 gives 1.44 times the f0 of code 4, not 1.5.

The figures in this section come from the CI run named in the README unless they say otherwise. Over the locked corners and both temperature ends, f0 falls at every step by 6.5 to 11.2%, Q stays between 0.673 and 0.741 at every code, and the best code brings f0 within 0.18 to 3.1% of 4.8 MHz. The modes testbench, run against the ideal response at each code's nominal f0 (4.8 MHz x 1.5/(1 + k/8)), reads a worst tone error of 0.964 dB at code 4 and 0.975 dB at code 7. At code 0 it reads 2.19 dB, with the low-pass tone at 2 f0 the worst, because the fixed capacitance on o and z holds f0 under its nominal 7.2 MHz. This own row stands unmet. The notch at out is 33.0 to 52.7 dB deep at codes 0, 4 and 7.

.. image:: tune_tt.png

Low-pass magnitude and phase at out against vin at every code at tt, drawn by `make plots` through signoff with the extracted core. The dotted line marks 4.8 MHz, and each code's f0 lies where its phase crosses -90 degrees.

The table gives f0 at out at every code at each locked corner.

.. include:: tune_codes.rst

Taking a code
~~~~~~~~~~~~~

mode_ctrl takes tune2:0 through the same two-flip-flop synchroniser as the mode pins. It applies a code only once it has seen it on two clk cycles in a row, and then sets all bits on one edge, so a change whose bits are sampled on different edges never applies a third code. A new code reaches the banks three to four clk cycles after the pins change. rst_n low applies code 4 at once, without a clock. A code change does not open the input switches.

Choosing the code
~~~~~~~~~~~~~~~~~

f0 at code 4 moves with process, supply and temperature, so you choose the code on the part. Measure f0 once at code 4, as the frequency at which out lags vin by 90 degrees, which is how every f0 in this datasheet is read. f0 scales as 1/(9 + k), the 8 + k units of C1 and about one unit that does not scale, so the code to use is

::

    k = round(13 f0_4 / 4.8 MHz - 9), limited to 0 to 7

where f0_4 is the f0 that you read at code 4. A part that reads 4.00 MHz, for example, takes code 2, where f0 is 4.00 MHz x 13/11 = 4.73 MHz. You can check the choice against the f0 of its code in the table above. You can also apply a 4.8 MHz tone and step the code instead. Where out lags vin by more than 90 degrees, f0 is below 4.8 MHz and a lower code raises it, so you keep the code whose lag is nearest to 90 degrees.

Code changes
~~~~~~~~~~~~

A code change steps out. Every open unit is shorted to its bottom plate and holds no charge, so a unit that the new code connects shares its zero charge with o or z. The tune_change testbench runs the whole circuit with its logic under a 200 mVpp, 500 kHz tone through codes 4, 0, 7 and back to 4, and out is back within 1% of its settled swing 0.23 to 0.30 us after each change (its row allows 5 us).

Before it settles, out leaves the range of the tone. In low-pass each joining unit takes the charge for the whole level of o or z above vss, so out first falls, by more the more capacitance joins and the higher vcm sits. The change from 0 to 7, which connects every bank unit at once, is the largest, and the testbench reads how far out falls below the trough of its settled tone within 1 us of it. The changes from 4 to 0 and from 7 to 4 only open units, and out stays within the tone. The last column gives the largest difference from the settled waveform in the same microsecond.

====== ================= ========================= ========================
Corner Back within 1%    Below the trough, 0 to 7  Off the settled waveform
====== ================= ========================= ========================
tt     0.266 us          49.9 mV                   153 mV
slow   0.296 us          31.0 mV                   131 mV
fast   0.246 us          78.2 mV                   183 mV
hot    0.228 us          42.8 mV                   146 mV
====== ================= ========================= ========================

The figures come from the tune_change testbench in the CI run of commit abc226a, with the core, the input switches and the passives extracted from their drawn layouts. Choose the code before the sampler behind the filter is in use, as you would the mode, and if you change it under a signal, allow for the excursion within the input range of the sampler.

Banks
~~~~~

Each unit reaches o or z through a transmission gate on its top plate, so every tuning gate sits in series with a capacitor and none meets a resistor. At the worst code of each corner, the gates and the drawn wiring put 4.4 to 5.3% of C1 on o and 4.0 to 4.9% of C2 on z beyond the drawn capacitors (bank testbench on the extracted passives, slow to fast, in the CI run named in the README). The share on o misses the project's own 5% row at fast and hot (5.34% at code 6), because every closed unit brings the channel of its gate and the wiring of its plate, about 9 fF a unit of 160 to 178 fF; the row stands in signoff/pending. The on-resistance of the largest bit's gate sets a zero at 231 MHz or more at slow, with its node anywhere from 0.1 V below to 0.1 V above vcm, in the stop band.

Power-down
----------

pd high puts the IP in power-down at once, without a clock. bias_ref pulls pbias to vdd and nbias to vss and holds its start-up branch off with no current in its pull-up. The mirror gates that the bias feeds (ib_vcm in vcm_ref, ib_buf and the quasi-floating gate gp in out_buf) are pulled to vdd by their own switches, so no mirror copies leakage, and out_buf's n1 is pulled to vss. vcm_ref opens its ladder at both ends, so the tap keeps most of its charge and no current flows in the ladder. out and vcm are high-impedance. mode_ctrl treats pd as it treats rst_n: it applies low-pass and code 4 at once and keeps that set closed, so vin meets only R2 and off devices, and ready falls at once.

Wake-up runs in two counts of clk cycles, which start once pd is low and rst_n is high, two cycles after the release for the synchroniser:

======================= ============== ============ ===============================================
Step                    clk cycles     At 50 MHz    What happens
======================= ============== ============ ===============================================
first count             256            5.12 us      the bias starts as at power-up; tap_short closes
                                                    a switch across the tap filter's 3.6 MOhm and
                                                    the resistor that filters the follower's tail
                                                    gate, so the tap and the tail settle within it
mode and code applied   2              40 ns        the short opens, and the mode and code on the
                                                    pins are applied as a normal change
second count            256            5.12 us      covers that change's step at slow
ready rises             515 in all     10.3 us      after pd falls or rst_n rises
======================= ============== ============ ===============================================

The mode and tune pins act only after the first count, so a mode set on the pins before pd falls takes effect about 5.2 us later. Power-up with pd low runs the same sequence from the release of rst_n. ready falls at once with pd or rst_n. The counts are WAKE_CYCLES and READY_CYCLES in rtl/mode_ctrl.sv, fixed in clk cycles, so their times scale with the clock period. ready follows pd by 515 cycles, so the 20 us of the wake_up row holds for clk at 26 MHz or faster, and the first count covers the bias start (2.0 us at hot, start-up row) for clk up to about 120 MHz. The testbenches run clk at 50 MHz only.

The power_down testbench holds pd high from the supply ramp and reads the supply current and the current that vin draws as averages from 15 to 20 us of a 20 us transient. The wake_up testbench lets pd fall after 16 us of power-down under a 200 mVpp, 500 kHz low-pass tone and reads out over the period from ready's rising edge against its settled level and amplitude (rows idd_off, idd_off_hot, vin_off, wake_up, wake_level and wake_tone in the characteristics table). ready rises 10.3 us after pd falls at every corner, with out within 0.10 to 0.36 mV of its settled level and the tone within 0.017% of its settled amplitude (`signoff sim` of the wake_up testbench on this release's circuit, outside CI; the CI figures are in the table).

The supply current in power-down by block, from a 20 us transient of the filter with pd high and each block on its own 0 V source from vdd (a probe deck outside CI), in nA:

====== ====== ======= ====== ======= ========== ========= ======
Corner core   vcm_ref ladder out_buf switches   passives  filter
====== ====== ======= ====== ======= ========== ========= ======
tt     19.7   10.6    0.15   10.0    13.0       3.2       57
slow   0.94   0.53    0.001  0.47    1.29       0.21      3.5
fast   1148   818     32     746     432        245       3428
hot    674    412     1.7    389     59         36        1573
====== ====== ======= ====== ======= ========== ========= ======

At 110 C it is junction and subthreshold leakage of the off devices, and the 110 C corners have their own bar of 10 uA (idd_off_hot). With vin near vss, as in the power_down testbench, whose source rides on vcm and so falls towards vss in power-down, vin draws 1.1 nA at tt and up to 0.24 uA at fast, where vin_off sets no bar (CI run of commit abc226a, with the core, the input switches and the passives extracted and vcm_ref and out_buf from their schematics). Held at vdd/3, vin draws more, through R2 into the leakage of the X stage, and fails vin_off's 10 nA at tt (runs outside CI on the same circuit). No testbench holds vin at vdd/3 in power-down, so CI does not check that case.

.. image:: wake_up_tt.png

The whole circuit waking from power-down at tt under a 200 mVpp, 500 kHz tone: pd falls at 16 us, tap_short is high for the first count, and ready rises 10.3 us after pd falls. vcm is high-impedance in power-down, and the testbench's source rides on vcm, so vcm wanders by tens of millivolts before pd falls. A stage that drives vin from vcm must not rely on vcm in power-down.

Operating conditions
--------------------

=========================== ========================== ====================================
Condition                   Value                      Note
=========================== ========================== ====================================
Supply                      1.08 to 1.32 V             locked corners at 1.08, 1.2, 1.32 V
Temperature                 0 to 110 C                 corners at 0, 27, 110 C
Input common mode           vcm (vdd/3)                drive vin from a stage referenced to vcm
Input swing                 200 mVpp                   THD row; the model clips above 0.8 Vpp
Source impedance of vin     100 Ohm                    used in every testbench
Load on out                 2 pF                       used in every testbench
Clock                       50 MHz                     the flow times 20 ns with a 5% derate
=========================== ========================== ====================================

Every row is held at four locked corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives), fast (ff, 1.32 V, 110 C, bcs passives) and hot (fs, 1.08 V, 110 C, bcs passives). The hot corner is where the X and Z stages have the least headroom at the bottom of the swing, so THD, the Z output conductance and the 100 kHz gain are worst there. vcm and out settle within 2.4 us of the supply ramp at tt (start-up plot), because the first wake-up count after the release of rst_n shorts the tap filter. The whole-circuit testbench first settles the rail at 1.32 V and then steps it to the corner's supply in 100 ns, 8 us before it measures its tone. The tap filter (3.6 MOhm into 2.5 pF, about 9 us) is slow by design, for supply rejection, so the tap follows a slow supply step with that time constant. The quasi-floating gate of the output buffer returns to its bias through 140 kOhm in about 50 ns.

Electrical characteristics
--------------------------

Each figure is the least, the typical and the greatest value over the four locked corners: tt (1.2 V, 27 C, typical passives), slow (ss, 1.08 V, 0 C, wcs passives), fast (ff, 1.32 V, 110 C, bcs passives) and hot (fs, 1.08 V, 110 C, bcs passives), at both temperature ends where the row asks for them, and over 100 fixed-seed mismatch samples at slow for the statistical rows. "Extracted leaves" means that the core (the DVCC and its bias), the input switches and the passives with their bank switches are simulated from their drawn layouts, extracted with capacitance only, and vcm_ref and out_buf from their schematics with junction areas and estimated wire loads. A row runs at code 4 unless it names its codes. The stretch rows (PSRR and the two rows at 1.0 V) come last. A row whose Min and Max are equal is measured at one corner or as one statistic.

.. include:: characteristics.rst

The low-pass stop band misses the project's own -30 dB row at every corner. Above the X loop's crossing the X port no longer holds x, so input a reaches o through R2 and R1, and the response rises back to a plateau from about 40 to 150 MHz before it falls again. The characteristics table gives its highest point at code 4, which the hot corner sets (-23.1 dB at 110 C). The plateau rises as 1/C1 at the lower codes. In the runs behind the tuning plot (tt) it reads -26.6 dB at code 4 and -23.3 dB at code 0, 3.3 dB higher. You must allow for the plateau at your code when you choose the sampling rate behind the filter.

The plateau stays because each way of lowering it costs a binding row (dvcc_filter architecture, section "Stop band"). A pole after o that lowers it adds phase at f0, which moves the f0 read at out down and costs lp_f0 its margin at slow. Raising the biquad to make up for it moves every fixed tone of the modes row off the ideal response by 0.16 dB per 1% of f0. A faster X loop gained only 1.4 dB for 46 uA. The attempts are recorded in "Stop band: a faster X loop", "Stop band: a small pole in the input path" and "Stop band: a large pole in the input path", and the row stands as unmet with its best figure.

Offset and input range
~~~~~~~~~~~~~~~~~~~~~~

Besides the mismatch offset of the offset row (sigma 2.09 mV at slow, in the table above), out carries a systematic offset against vcm, and vcm sits a few millivolts above vdd/3. The dc testbench settles the whole filter in low-pass at code 4 after a 1 ms supply ramp. With vin at exactly vdd/3 through 100 Ohm, it reads out - vin and vcm - vdd/3. With vin at vcm it reads out - vcm, the systematic part of the offset row's figure. It then moves vin from vcm by 100 and 150 mV either way and gives the tracking error, the change of out - vin from its value at vcm, for the worse of the two signs.

====== ============== ============== ============= ============== ==============
Corner out - vcm,     out - vin,     vcm - vdd/3   Tracking error Tracking error
       vin at vcm     vin at vdd/3                 at 100 mV      at 150 mV
====== ============== ============== ============= ============== ==============
tt     -0.42 mV       -0.43 mV       -0.49 mV      1.03 mV        1.87 mV
slow   0.52 mV        0.50 mV        -1.32 mV      1.22 mV        2.18 mV
fast   -3.34 mV       -3.16 mV       2.52 mV       1.13 mV        2.25 mV
hot    -2.21 mV       -2.10 mV       2.30 mV       3.57 mV        9.35 mV
====== ============== ============== ============= ============== ==============

Most of the tracking error is the DC gain of the low-pass, about 1% under unity. At hot the error grows below vcm. It reads 1.3 mV at vcm + 100 mV and 1.9 mV at vcm + 150 mV, but 3.6 mV at vcm - 100 mV and 9.3 mV at vcm - 150 mV, where the gain over the step (-0.56 dB) falls outside the limit of the gain row. The low-pass gain therefore holds from vcm - 100 mV to vcm + 150 mV at every locked corner, which covers the 200 mVpp of the operating conditions, and from vcm - 150 mV at every corner but hot.

The figures come from `signoff sim signoff/dvcc_filter.toml dc --corner tt,slow,fast,hot` on the circuit of this release, with the core, the input switches and the passives extracted from their drawn layouts and vcm_ref and out_buf from their schematics. No row judges them, and CI does not run the dc testbench. The systematic offset of out comes from the output buffer and that of vcm from the vcm follower (design notes, section "DC offset and common mode").

Supply current and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply current by block at tt, from an operating point of the filter with each block on its own 0 V source from vdd (a probe deck outside CI, on this release's circuit with the core, the input switches and the passives extracted). mode_ctrl runs in Icarus in the whole-circuit testbenches and draws no current there, so the supply row (characteristics table) adds only a few microamperes of switching on the clk and gate lines.

================================== =========== ================================================
Block                              uA at tt    Set by
================================== =========== ================================================
core: DVCC and bias_ref            194         the X loop's speed and the Z error and THD rows
vcm_ref: bias diode and tail       231         vcm_impedance, 5% of R2 (about 2.5 mS)
vcm_ref: ladder                    5.4         wake-up settling of the tap at slow
out_buf: diode, tail and output    137         90 uA class-AB quiescent, pm_buf and THD
input switches and passives        under 0.1   leakage
whole filter                       568
================================== =========== ================================================

Supply ripple reaches out through every block. A probe deck put the 1 MHz ripple on one block's source at a time: the vcm follower's path is the largest (-42.4 dB at tt, -39.7 dB at hot), then the core's at hot (-40.5 dB) and the ladder's through the tap filter (-50.8 and -48.8 dB). The design notes (section "Supply rejection") give every path before and after the third release.

Typical curves
--------------

The curves come from `make plots` (doc/plots/make_plots.py) on the circuit of commit abc226a. Each runs through signoff at the corner named in its title, with the extracted core.

.. image:: lowpass_corners.png

Low-pass magnitude and phase at out against vin at the four locked corners. The notch near 20 MHz and the phase jump there come from the path through R2 and R1 described above.

.. image:: modes_tt.png

The four modes at tt. The band-pass peak is -0.57 dB at 4.97 MHz, and the notch is 52.7 dB deep at 4.95 MHz.

.. image:: stopband_corners.png

The low-pass stop band to 1 GHz at the four locked corners, with the -30 dB line of the stop-band row.

.. image:: offset_slow.png

Output offset against vcm over the 100 mismatch samples at slow (sigma 2.09 mV).

.. image:: psrr_corners.png

Supply rejection from vdd to out at the four locked corners, from the psrr testbench's AC case (ripple on vdd, vin's source riding on vcm), with the psrr row's 1 MHz point marked.

.. image:: startup_tt.png

Start-up of the whole circuit from a 1 us supply ramp at tt. rst_n rises at 1.5 us, and the first wake-up count shorts the tap filter, so vcm and out are within 1% of their final values 2.4 us after the ramp starts.

.. image:: mode_change_tt.png

The whole circuit with its mode logic stepped through the four modes under a 2.4 MHz tone at tt.

Real-number model
-----------------

model/dvcc_filter.sv is a real-number SystemVerilog model for chip simulation, with the ports of the IP (analog pins as ``real``, mode as ``logic [1:0]``, tune as ``logic [2:0]``, and pd and ready as ``logic``). It contains mode_ctrl itself, so the switch sequence, the applied tuning code, the two wake-up counts and ready are the RTL's. In power-down the model holds every state and out and vcm at their last values, because it has no high impedance, and carries on from them when pd falls. The filter runs in discrete time with a step of STEP_NS (1 ns). Its states are the voltages on C1 and C2, advanced by the trapezoidal rule with f0 prewarped, which is the bilinear form of the biquad.

============== ====================================================================
Parameter      Meaning
============== ====================================================================
F0_HZ          f0 of the biquad at o at the reset code, read at -90 degrees
Q              Q of the biquad at o at the reset code
GAIN           pass-band gain from vin to out
F_BUF_HZ       pole of the output buffer
OFFSET_V       offset of out against vcm
FLOOR          stop-band floor of input a at the reset code, as a gain
F0_RATIO_k     f0 at code k over F0_HZ, for every code k but 4
Q_RATIO_k      Q at code k over Q, for every code k but 4
FLOOR_RATIO_k  floor at code k over FLOOR, for every code k but 4
K3             cubic compression of o (1/V^2), 0 by default
NOISE_V        output noise from 10 kHz to 10 MHz (rms) at the reset code, 0 by default
VDD_MIN/MAX    supply range; outside it the model prints a warning
============== ====================================================================

A new code changes the rates of the two capacitor voltages on the step where mode_ctrl applies it, and the voltages carry on from their last values, so out does not step by itself. The charge that a joining bank unit shares with o or z is not modelled. The per-code values are ratios, so if you override F0_HZ alone, every code moves with it. The input noise is set at the reset code and held, so the output noise grows with f0 at the lower codes as kT/C does.

The model testbench (model/model_f0.py) derives the parameters at each corner from block runs: the passives block with its bank switches as admittances between o, x, a and z at each of the eight codes, the core with its wire loads as a three-port, and the output buffer's gain and input admittance. It takes the input switches as ideal. It then runs the model in Icarus on tones around f0, with codes 4, 0 and 7 on its tune pins, and compares its f0 at out, and at code 4 its gain at that f0, with those of the whole transistor filter at the same code, each read at its own -90 degree crossing. The parameters below come from the CI run of commit abc226a, with the core, the input switches and the passives extracted. At codes 0 and 7 the model's f0 lies within 0.06 to 0.21% of the transistors' at every corner.

====== ======== ====== ====== ======== ========= ====== ================== ======== ==========
Corner F0_HZ    Q      GAIN   F_BUF_HZ OFFSET_V  FLOOR  f0 model/filter    model_f0 model_gain
====== ======== ====== ====== ======== ========= ====== ================== ======== ==========
tt     5.006e6  0.702  0.991  99.3e6   -0.42 mV  0.048  4.852 / 4.844 MHz  0.15%    0.005 dB
slow   4.203e6  0.698  0.989  69.2e6   0.52 mV   0.043  4.042 / 4.037 MHz  0.12%    0.033 dB
fast   6.004e6  0.669  0.991  130.3e6  -3.18 mV  0.055  5.837 / 5.825 MHz  0.21%    0.062 dB
hot    5.967e6  0.707  0.984  102.1e6  -2.13 mV  0.072  5.771 / 5.763 MHz  0.15%    0.041 dB
====== ======== ====== ====== ======== ========= ====== ================== ======== ==========

Four rows hold the model to the transistors at every corner: model_f0, model_f0_code0 and model_f0_code7 on f0 at codes 4, 0 and 7 (within 3%), and model_gain on the gain at f0 at code 4, each side read at its own f0 (within 0.5 dB), which holds Q. `make model-records` runs the model for records too long for CI, low-pass linearity from 10 mVpp to 0.9 Vpp, a spectrum of 2^20 samples with noise, and every ordered mode change under a tone. doc/model_records.rst gives the results and the command.

Mode logic
----------

mode_ctrl (rtl/mode_ctrl.sv) takes the mode and the tune pins and pd, and drives tap_short and ready. pd acts as rst_n does, and the two wake-up counts run after either is released (section "Power-down"). The flow testbench takes it through the kit's OpenROAD flow (flow/mode_ctrl.sh) to GDS, and the kit's KLayout DRC deck then runs on the routed logic with its main, extra and antenna rules and finds no errors. The density rules are left out, because they apply to a whole chip after its fill. In the run of the flow testbench the routed logic has 3473 um2 of cell area, and timed at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) with a 5% derate, its worst slack is 0.10 ns (hold at fast). The flow counts every slew, capacitance and fanout violator that check_types reports and every unconstrained endpoint as a violation, and it fails on any read_spef warning and on any net left without parasitics. Routing leaves no DRC, antenna or open violation.

The testbench tb/mode_ctrl_tb.sv checks every mode pair, skewed two-bit changes, break-before-make and reset during a change, and the same cases for the tune code, with code changes during mode changes too. It also checks pd during a mode change, during a code change and during reset, reset with pd low, the length of both wake-up counts and tap_short, and that the mode and tune pins act only after the first count. tb/mode_ctrl_reset_tb.sv checks that no output is unknown after reset and that ready is low in reset and power-down and rises after the two counts. The logic testbench runs both on the RTL, and the logic_gates testbench runs them on the routed netlist with the kit's standard-cell Verilog models in Icarus, with its own row (0 failures). The kit's models carry zero path delays, so logic_gates checks the function of the netlist and the flow checks its timing.

In the whole-circuit testbenches the logic still runs as its RTL in Icarus through ngspice's d_cosim, not as the routed netlist in the kit's standard-cell SPICE.

Blocks
------

============ ========================== ====================================================================
Block        File                       Content
============ ========================== ====================================================================
dvcc         cells/dvcc.spice           PMOS y and x pairs into an NMOS mirror, cascoded common-source X stage
                                        under a PMOS source, Z copied from the same gates
bias_ref     cells/bias_ref.spice       beta multiplier on rppd (6.5 uA a branch at tt), start-up that
                                        turns off, sinks of twice that for vcm_ref and out_buf; in
                                        power-down pbias to vdd, nbias to vss and the start-up off
core         cells/core.spice           dvcc and bias_ref, drawn by layout/core.py (57.0 by 118.9 um)
vcm_ref      cells/vcm_ref.spice        rppd ladder at vdd/3 opened at both ends in power-down, tap filter
                                        of 3.6 MOhm into 2.5 pF shorted during the first wake-up count,
                                        1:8 PMOS-input follower with a filtered tail gate
out_buf      cells/out_buf.spice        two-stage Miller, PMOS input, quasi-floating-gate class-AB output
                                        (90 uA quiescent); ib, gp to vdd and n1 to vss in power-down
in_switch    cells/in_switch.spice      transmission gates to sig and ref, local drivers that interlock them
passives     cells/passives.spice       R1 and R2 (rppd), C1b and C2b, and banks of 1, 2 and 4 and of 2, 4
                                        and 8 unit capacitors (cap_cmim), each bit on its bank_switch
bank_switch  cells/bank_switch.spice    transmission gate on a bit's top plate, a small NMOS that shorts
                                        the open units, and the drivers of both
filter       cells/filter.spice         analog top: input switches, passives, core, vcm_ref, out_buf and
                                        estimated wire loads
dvcc_filter  cells/dvcc_filter.spice    IP top: filter and mode_ctrl through ngspice's d_cosim
mode_ctrl    rtl/mode_ctrl.sv           synchroniser for mode and tune, break-before-make, reset and
                                        power-down to low-pass and code 4, two wake-up counts, tap_short
                                        and ready
============ ========================== ====================================================================

Four blocks have one pin more than a plain block would, so that a testbench can break each feedback loop at a gate. The filter ties each pair together.

============ ======================== ===================================
Block        Extra pin                Tied in the filter to
============ ======================== ===================================
dvcc, core   xs, gate of the x pair   x, at the R1 and R2 junction
out_buf      inn, inverting input     out
vcm_ref      fb, inverting input      vcm
============ ======================== ===================================

Signal on vcm
-------------

vcm is the reference of input a in band-pass and high-pass, so it carries part of the signal. A stage that drives vin and is referenced to vcm sees this share in its own reference. The table gives it as a share of the signal at the vin pin, from AC runs of the whole filter at tt and 4.8 MHz with the extracted core of commit e20b690, outside CI.

========== ======================== ==================
Mode       Share at 100 kHz         Share at f0
========== ======================== ==================
Low-pass   0.44%                    0.43%
Band-pass  0.08%                    3.8%
High-pass  0.04%                    1.7%
========== ======================== ==================

Layout
------

.. image:: core_layout.png

Three leaves are drawn, each by its own short script in layout/ that places the kit's PCells, and each is judged on its own in a configuration of kind analog (DRC in the kit's deck, LVS and one row on the extraction). `make layout` draws them and `make plot-layout` draws the images.

========= ===================== ========== ==============================================================
Leaf      Script                Area       Matching
========= ===================== ========== ==============================================================
core      layout/core.py        6779 um2   input pairs common-centroid with dummies, X and Z stages and
                                           mirror interdigitated, PMOS sources a common-centroid quad
in_switch layout/in_switch.py   924 um2    pass devices above the drivers that close them, the interlock
                                           stages between the drivers of the two gates
passives  layout/passives.py    31119 um2  R1 and R2 side by side between dummies in one orientation, 45
                                           unit capacitors common-centroid in the 7 x 7 core of a 9 x 9
                                           array with a ring of dummies, the bank switches' pass devices
                                           in a row above the array over the channels of their plates
========= ===================== ========== ==============================================================

Each area is the bounding box that `signoff run` reports for the leaf's own configuration (signoff/core.toml, signoff/in_switch.toml, signoff/passives.toml) in the CI run of commit abc226a.

.. image:: passives_layout.png

The passives' array places the 1-unit bit of C1 at the centre and every other group of units in pairs about it, so a gradient across the array moves C1 and C2 alike and leaves C2 = 2 C1. Units of one net above each other in a column are joined on TopMetal1 and leave the array once. The filter places in_switch three times. vcm_ref and out_buf are simulated from their schematics, and mode_ctrl is placed and routed on its own by the flow.

What was not run
----------------

- A layout of the whole IP, and its DRC, LVS and extraction. The core, the input switches and the passives are drawn as leaves. vcm_ref and out_buf are simulated from their schematics, and the wiring between the blocks from the estimated loads in cells/filter.spice.
- An equivalence check of the routed mode_ctrl netlist against its RTL, and LVS of its layout. The logic_gates testbench runs the self-checking testbenches on the routed netlist instead, and the whole-circuit testbenches run the RTL, not the routed netlist in the kit's standard-cell SPICE.
- Most rows at codes other than 4. Only the tune rows, tune_change, the modes row at codes 0 and 7, the bank rows and the model's f0 at codes 0 and 7 leave code 4, so THD, noise, PSRR, the offset and the stop band are judged at code 4 alone.
- A limit on band-pass, high-pass and notch away from tt. The modes row and its runs at codes 0 and 7 are judged at tt, as the specification asks. The crossing runs (doc/crossings.rst) record the modes testbench at eight crossing corners and the AC responses of the three modes at slow and fast.
- Transistor noise in transients. ngspice's devices are silent there, so the noise row comes from .noise and the model's spectrum record uses the noise row's figure.
- The AC runs behind the signal on vcm, and the probe decks behind the supply current and the supply rejection by block and the power-down current by block, are not part of CI.
- A wake-up with a clock slower than 50 MHz, and a pd pulse shorter than the first count. The logic testbench checks pd during every phase of the counts on the RTL, but the wake_up testbench runs one 16 us power-down at 50 MHz.
