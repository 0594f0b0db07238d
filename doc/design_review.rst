Design review
=============

The plan was reviewed twice before the first cut, the first cut was reviewed once more before the corners were closed, and the first release was reviewed before the hot corner was locked. The first review broke the earlier topology and its budgets, and the plan was changed as each fix says. The second review worked four cases through the changed plan. The third read the first cut cell by cell and ran it at the locked corners and at crossings. The fourth ran the first release at hot low-supply corners and exercised its model, logic testbench and flow with mutants. Figures in the rows of the third review come from the first release's CI run (commit 4cd80b0) on the extracted core, except those marked as schematic, which come from `signoff sim` runs of the stability testbench on the schematic core. Figures in the rows of the fourth review come from the CI run named in the README. The rows give the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Row names refer to signoff/dvcc_filter.toml and its locked limits.

First review
------------

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
1   Z conductance divided against R2 in low-pass,        High     C2 from z to c, C1 from o to b, so z is pinned at vref at DC  lp_gain, mc_gain, func, z_conductance
    -0.7 to -6.3 dB at 100 kHz                                    and Gz only lowers Q
2   Same-gate replicas of a high-gm X driver gave 12 to  High     X drives R1 and R2. Z is copied from the gates of a cascoded  mc_offset, z_error
    16 mV offset sigma                                            strong-inversion X stage of moderate gm, 24 um2 a sink
3   f0 at slow fell under 3.5 MHz                        High     4.8 MHz is the target for the built circuit at tt             lp_f0, mc_f0
4   f0 lowest hot with wcs passives, where no row        Medium   lp_f0 and lp_q run at 0 and 110 C at every corner            lp_f0, lp_q
    looked
5   Output noise 253 to 301 uV                           High     R halved to 10 kOhm, lower X and Z currents                  noise
6   Replicas copied the Miller current, f0 -11%          Medium   Z copies the X stage's channel current only, and the X loop  modes, z_transfer
                                                                  is compensated by a cap to vss, not to x
7   vcm follower impedance broke R1 = R2 in band-pass    Medium   1:4 follower, 3.9% of R2 at tt. Adding it to R1 lowered the    modes, vcm_impedance
    and high-pass                                                 band-pass peak, so R1 = R2 is kept
8   Capacitance on o divided C1                          Medium   Counted in C1, which is sized for the built circuit           modes
9   Skewed mode bits passed through a third mode         Medium   mode_ctrl acts on a code seen on two cycles in a row          logic_bench, fault mode_ctrl_single_cycle
10  Supply ripple reached o through the vdd/3 tap        Medium   tap filtered below 100 kHz                                    psrr (stretch, 24.0 dB), startup
11  Offset budget used typical R2 at slow                Medium   Budget uses R2 at wcs with margin                             mc_offset
12  Input pairs at slow left too little for the tail     Low      Pair wells tied to their sources, weak-inversion pairs        thd, func, crossing runs
=== ==================================================== ======== ============================================================ ==============================================

Second review
-------------

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
1   An X follower with a series sense mirror has no      High     X is a cascoded common-source NMOS under a PMOS source       lp_gain, thd and func at slow
    headroom at 1.08 V, slow                                      inside the loop, and Z is copied from the same gates
2   The mode tones all lay in the pass band, so a wire   High     A stop-band tone for each mode: 2 f0 in low-pass, f0/4 in    modes
    from vin to out passed the modes row                          band-pass, f0/2 in high-pass
3   f0 and Q read at o missed the buffer's phase lag     Medium   f0 and Q are read at out with 2 pF, in the corner and        lp_f0, lp_q, mc_f0
                                                                  mismatch runs. The buffer's closed-loop bandwidth is 140     out_buf block run (bandwidth)
                                                                  MHz or more
4   A rail droop upset the bias of the DVCC and of the   Medium   The quasi-floating gate's R times C is 0.6 us or less, and   func, and the out_buf
    quasi-floating buffer gate, and no testbench moved            it recovers within 5 us. The whole-circuit testbench ramps   block run of the
    the rail                                                      to 1.32 V and steps to the corner's supply in 100 ns before  droop during design, outside CI
                                                                  its tone
=== ==================================================== ======== ============================================================ ==============================================

Review of the first cut
-----------------------

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
13  The testbench source rode on vcm, which carried      Medium   Every gain, f0 and Q is read against the vin pin. The        lp_gain, lp_f0, lp_q, func, modes
    1.3% of the signal, so lp_gain read -0.03 dB where            smaller x pair cut the tap's share to 0.31%, and the
    the gain from vin was -0.115 dB                               datasheet states what vcm carries in each mode
14  After its notch the low-pass rose to -25 dB near     High     Own row lp_stop. Three attempts (a faster loop, and two      lp_stop (pending, three recorded attempts)
    100 MHz                                                       poles in the input path) did not meet it without breaking
                                                                  lp_f0 or the modes row
15  X loop margin of 47 deg left nothing for the layout  Medium   Smaller pairs and cascodes, no cap on nl. 63 deg on the      pm_dvcc
                                                                  schematic core, 60.5 deg extracted
16  Offset sigma 3.66 mV at slow, Z error 290 nA         Medium   16 by 3 um sinks, 48 by 6 um sources. 178 nA and 2.5 mV      mc_offset, z_error
17  Band-pass read -0.82 dB at f0 against the source     Low      Read at the vin pin, -0.10 dB. The rest is the reference     modes
    riding on vcm                                                 impedance of input a in R2
=== ==================================================== ======== ============================================================ ==============================================

Review of the first release
---------------------------

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
20  `make` on a clean clone stopped, because the ac      Medium   The default target builds the core's GDS and the logic       a clean-clone run of `make`
    testbench needs build/gds/core.gds and the default            before it runs the testbench
    target built only the logic
21  A model with Q inverted in its biquad still passed   Medium   Own row model_gain holds the model's gain at f0 within 0.5   model_gain at every corner, fault
    model_f0 at 1.79%, because f0 read at -90 deg does            dB of the transistors'. Fitting it showed the model's floor  model_inverted_q
    not depend on Q                                               counted twice and its block runs held at the wrong DC
                                                                  levels, and both were mended
23  bias_ref's comments gave 5 uA a branch and 10 uA     Low      The comments state the currents that the netlist runs        reading of cells/bias_ref.spice
    sinks, where the netlist runs 6.5 and 13 uA
29  THD -37.7 dB and a Z conductance of 4.1 uS at fs,    High     Locked corner hot. The X and Z stages carry 3.3 times the    thd, z_conductance and every row at hot,
    1.08 V, 110 C with bcs passives, where the X and Z            reference, with 24 um cascodes, a 135 um cascode-bias        fault narrow_z_cascode
    cascodes had no headroom at the bottom of the swing           resistor and a 9 um mirror. 12 um pairs and 11x tails keep
                                                                  the X loop's speed. -45.3 dB and 2.4 uS at hot
30  The crossing runs covered six testbenches, so thd,   Medium   Every testbench with corners runs at eight crossing          doc/crossings.rst
    func, offset and psrr never ran at a crossing                 corners, which include 1.08 V and 110 C at tt and at ff
                                                                  with typical and with bcs passives
=== ==================================================== ======== ============================================================ ==============================================

Review of the second-release plan
---------------------------------

The plan of the tuned f0 was reviewed before it was built, and the flow finding of the first release's review (22) was mended with the grown logic. The figures come from the CI run named in the README.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
22  The flow's figures read 0 violations with a fanout   Medium   Check_types violators (slew, capacitance, fanout) and        flow_slack, flow_drc, tests of
    violation and two unconstrained endpoints, did not            unconstrained endpoints count as violations. A read_spef     flow/flow_figures.py
    check read_spef, and counted only the router's DRC            line or an unannotated net stops the figures. The flow
    before the fill                                               carries mode_ctrl to GDS and runs the kit's KLayout deck
                                                                  (main, extra and antenna rules) on it
24  A 45 MHz buffer pole pair at the reset code moved    High     The buffer keeps its bandwidth. Code 4 keeps the first       modes
    every fixed tone of the modes row 0.16 dB per 1% of           release's f0 within 1%
    f0, to 1.9 to 2.6 dB
25  A buffer pole that takes 6 dB at 50 MHz at fast      High     No stop-band pole. lp_stop stays unmet with its best figure  lp_stop (signoff/pending)
    leaves lp_f0 at slow, 110 C 1.4% inside its limit
26  Q at code 0, slow, 0 C can reach 0.84 to 0.85        Medium   Q is held at every code, corner and temperature end          tune_q_low, tune_q_high
27  Open units on their floating plate put 44 fF on o    Medium   Each gate sits on the top plate, and an open unit is         bank_o_load, bank_z_load, modes,
    and 89 fF on z at code 4, and 8% of C1b on o at code          shorted to its bottom plate, so o and z see only the gates.  tune_modes
    0                                                             The passives' load beyond the drawn capacitors is counted
                                                                  at every code
28  The overlap figure counted the reference NMOS's      Low      The figure integrates only the current that leaves sig and   overlap
    own channel charge, about 60 fC with a perfect                enters ref at the same time
    interlock
=== ==================================================== ======== ============================================================ ==============================================

Review of the built banks
-------------------------

The built passives were reviewed twice against the specification and the plan, first the bases drawn smaller than whole units (commit e33e607), then a base of 7 and 14 units proposed to close tune_modes at code 0. The second review worked the biquad through with the fixed capacitance on o and z. The figures come from `signoff sim` runs at the corners named, with the core extracted.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
36  The bases were drawn smaller than 8 and 16 units,    High     Each base is 8 or 16 separate unit instances, so C2 = 2 C1   notch_depth (own row, codes 0, 4 and 7),
    with C2b/C1b at 2.27, so C2 = 2 C1 held at no                 in units at every code                                       tune_q_low, tune_q_high
    code and the notch read 16 to 27 dB
37  The largest bit's zero fell to 147 MHz at slow with  Medium   Bank gates of 4.5 um a unit. bank_zero reads the lowest      bank_zero
    its node 0.1 V above vcm, and bank_zero read it at            zero with the node at vcm - 0.1 V, vcm and vcm + 0.1 V
    vcm only
38  bank_o_load and bank_z_load read the gates' load     Low      The load is read against (8 + k) and (16 + 2k) units         bank_o_load, bank_z_load
    against bases that were not whole units
39  tune_change made its first change at 10 us, before   Medium   The changes come at 14, 22 and 30 us                         tune_change
    the tap settles with wcs passives (about 12 us)
40  The bottom-plate load of nb and nc followed the      Low      10% of 15 and 30 units, 267 and 534 fF                       modes, notch_depth
    earlier capacitor sizes
41  swapped_capacitors swapped two instances that no     Low      The fault swaps the 8 and 16 base units                      fault swapped_capacitors (lp_q)
    longer exist
42  Bases of 7 and 14 units read 1.33 dB on tune_modes   High     The bases stay at 8 and 16 units. tune_modes at code 0       tune_modes (signoff/pending, three recorded
    at code 0. The band-pass tone at f0/4 follows R               stands unmet with its best figure                            attempts)
    times the drawn C2, and a whole-unit base of any
    size balances it against the low-pass tone at 2 f0
    near 1.25 dB
43  With 7 and 14 units the step from code 0 to 1 is     Medium   The bases stay at 8 and 16 units, where the step is 1/(8 +   tune_step_max
    1/(7 + a), with a the fixed capacitance in units,             a), 12.5% at most
    and crosses 13% once a falls under 0.69
44  swapped_capacitors did not apply to the 7 and 14     High     The bases stay at 8 and 16 units, which the fault matches    fault swapped_capacitors
    units
45  The comments of the passives and the bank switch     Low      The bases stay at 8 and 16 units, which the comments give    reading of cells/passives.spice and
    gave 8 and 16 units and a 276 MHz zero                                                                                     cells/bank_switch.spice
46  The plan's array of 45 units has a centre cell for   Low      The bases stay at 8 and 16 units                             passives_ratio (third release)
    one odd group, and 7 and 14 units give two
47  The record of the attempt laid the band-pass loss    Low      The record gives the loss through C2 from input c, 0.41 dB   reading of "Tuned modes at code 0: bases of
    on input b and 1.2 dB                                         beyond the 8 and 16 units                                    whole units"
=== ==================================================== ======== ============================================================ ==============================================

Review of the third-release plan
--------------------------------

The plan of the third release (every analog block drawn, the assembled IP and its views, supply current, PSRR and power-down) was reviewed before it was built. The passives and the input switches are drawn and power-down is built, so the findings on the listing of the drawn leaves and on power-down (31, 33 and 34) are answered here. Finding 32 concerns the assembled IP and its views, and stands open with them.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
31  ready in its two commonest sequences. With pd tied   High     pd acts on mode_ctrl as rst_n does and keeps the low-pass    wake_up, wake_level and wake_tone (wake_up
    low, ready waited for a pd edge that never comes, so          set closed. The counts start when pd is low and rst_n high,  testbench, out read at ready's rising edge),
    it stayed low after power-up and after every reset.           the mode on the pins is applied after the first (256 clk     logic_bench (reset with pd low, both counts,
    After pd fell, the switches were open during the              cycles), and ready rises after a second of 256 that covers   pins only after the first count), and the
    count, o and z drifted, and ready rose on the very            that change's step                                           fault mode_ctrl_early_set
    edge that closed the low-pass set, when out steps by
    up to 0.3 V
33  Wake-up at slow after a long power-down. With the    High     The ladder opens at both ends in power-down, and tap_short   wake_up and wake_level at every corner after
    ladder opened at the bottom the tap parks at vdd,             shorts the tap filter (now 3.6 MOhm into 2.5 pF) and the     16 us of power-down, psrr (38 dB or more at
    and the tap filter needs 14.1 us to come within 2             follower's tail-gate filter during the first count. The tap  every corner)
    mV. The tap path alone reaches out at about -29.8 dB          path reads -48.9 dB at hot and 1 MHz
    at hot and 1 MHz, so PSRR needs a slower tap, which
    would push wake-up to about 30 us
34  Power-down at fast and hot. With nbias at vss the    Medium   ib_vcm, ib_buf and gp are pulled to vdd and out_buf's n1 to  idd_off (tt, slow), idd_off_hot (fast, hot)
    sinks of bias_ref still leak, and out_buf and                 vss in power-down, and the start-up pull-up's gate is pd.    and vin_off (tt) in the power_down testbench,
    vcm_ref copy that leakage, so out_buf alone draws             The design notes and the datasheet give the power-down       and the fault vcm_ref_ladder_closed
    1.5 to 5 uA and out and vcm stay driven by leakage-           current by block
    biased amplifiers. The start-up pull-up keeps
    flowing at tt
35  With filter listed in place of its leaves, the       Medium   dvcc_filter.toml lists core, in_switch and passives by their every block row (stab, dvcc, vcmz, switch,
    testbenches that instantiate core, vcm_ref,                   layout keys and never a level above them, and bank_switch    overlap, passives), the model's block runs,
    out_buf and in_switch directly would simulate                 no longer, since it is drawn inside the passives leaf. Each  and the passives and in_switch
    wire-free schematics, and pm_dvcc would lose its              drawn leaf has its own configuration of kind analog with one configurations
    layout                                                        row on the block alone
=== ==================================================== ======== ============================================================ ==============================================

Review of the 1:8 follower
--------------------------

With the slow tap filter, the vcm follower's output impedance missed its row at the ss, bcs, 0 C crossing, and the 1:4 pair and mirror of the plan's drawn-leaf table were changed to 1:8 (design notes, "Output impedance over its row at a crossing"). One reviewer read the specification, the plan and both netlists, and reran stab and vcmz at the four locked corners and three crossings, offset over 100 samples, noise, modes and tune_modes, and the follower alone with its bias. The power_down, wake_up, startup, psrr, supply and thd testbenches were not part of the review, and ran afterwards at the four corners. No finding blocked the change.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
52  vcm - vdd/3 at hot rests on XM3's 1.25 um fingers    Medium   Open until vcm_ref is drawn. The schematic keeps the narrow  vcm_error (vcm_ref configuration, once drawn);
    against XM4's 2.5 um, which offset the 0.13 V step            fingers, with a comment on them, and the drawing must either dc testbench, outside CI, for now
    between the mirror diode and vcm. Drawn with equal            keep the ratio of finger widths or remove the step at its
    units, the follower alone reads 3.71 mV at hot                source
    against the 3 mV of the vcm_error row
53  pm_vcm fell by about 8 deg at every corner with the  Medium   The vcm decoupling is 5 pF. pm_vcm reads 63.0 deg at fast,   pm_vcm (stab) at every corner and crossing
    1:8 mirror and read 55.9 to 59.0 deg with 2.9 pF on           its worst locked corner, and 65.8 deg or more at the ss and
    vcm, under the plan's 60 deg budget, and about 1.1            ff bcs crossings
    deg more goes for every 30 fF of wiring on the
    mirror node
54  tune_modes at code 7 moved from 0.935 to 0.975 dB    Medium   R1 = R2 stays (design notes, "R1 raised by the vcm           tune_modes, modes
    against 1 dB, because the follower's impedance at tt          impedance"). Code 7 stays under 1 dB, and the row stands in
    fell from 365 to 319 Ohm and input a's reference              signoff/pending for code 0
    moves
55  The random offset of vcm against the tap rises from  Low      None. mc_offset, which takes out against vcm, reads 2.09 mV  mc_offset
    0.71 to 0.94 mV sigma at slow (40 samples of the              before and after
    follower alone), and no row bounds it
56  The netlist comments still gave 1:4, 1.9 pF and a    Low      Comments and junction areas corrected                        none (not a circuit check)
    mirror gate near vcm, and XM1's junction areas did
    not follow the file's rule for five fingers
=== ==================================================== ======== ============================================================ ==============================================

Review of the hot-corner, tuned-f0 and power-down releases
----------------------------------------------------------

These cases came from runs of the released circuit outside CI. They changed testbenches, the default target and the datasheet, not the architecture.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
48  `make` on a clean clone exited non-zero on lp_stop,  Low      `make` judges every row through `signoff run --only spec`,   a clean-clone run of `make`
    a row that stands in signoff/pending                          which exits 0 when every miss stands in signoff/pending and
                                                                  prints each with its reason
49  The datasheet gave the mismatch sigma of the output  Low      The dc testbench reads out - vcm, out - vin and vcm - vdd/3  dc (figures only, every corner)
    offset but not its systematic part, nor how far vcm           at every corner, and the tracking error over 100 and 150 mV
    sits from vdd/3, nor the input range of the gain              either side of vcm
50  The tune pins were driven from B-sources on          Low      PWL sources with 0.5 ns edges through 100 Ohm, as the mode   tune_change, modes, func
    floor(time), so every code change was a zero-time             pins
    step
51  A code change under a tone moved out up to 77 mV     Medium   tune_change prints the excursion beyond the settled tone     tune_change (figures), datasheet "Code
    below the tone's trough at fast, which no figure              within 1 us of each change. Parking the open units at vcm    changes"
    showed                                                        removes it but loads vcm with the open units in band-pass
                                                                  and costs the modes row 0.06 dB, so it was not taken
57  vin_off holds only with vin near vss, where the      Low      The datasheet, the README and the row's description name     none (no testbench holds vin at vdd/3)
    power_down source follows vcm down; held at vdd/3,            vin's level and the failure
    vin fails 10 nA at tt
=== ==================================================== ======== ============================================================ ==============================================

Model and logic
---------------

These cases were met while the model, the logic testbench and the flow were built. No architecture change followed from them.

=== ==================================================== ======== ============================================================ ==============================================
#   Failing case                                         Severity Fix                                                          Covered by
=== ==================================================== ======== ============================================================ ==============================================
18  Reset during band-pass, high-pass or notch turns     Low      Each in_switch interlocks its two gates, so a gate closes    overlap (own row, 10 fC), fault
    the signal gates of b and c off and their reference           only after both devices of the other are off. 0.8 to 1.7 fC  switch_no_interlock, logic_bench (reset
    gates on in one event                                         flow from vin to vss at the swap, against 25 to 33 fC        during a change, RTL only)
                                                                  without the interlock
19  The model takes the input switches as ideal, so a    Medium   model_f0 compares the model with the whole transistor        model_f0, fault narrow_input_switch
    switch that no longer meets switch_ron leaves the             filter at every corner
    model's f0 behind the transistors'
=== ==================================================== ======== ============================================================ ==============================================

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project. Six change a schematic and the drawing script of its leaf alike, so LVS still matches and a row of the filter or of the leaf must catch the change. One changes the schematic of vcm_ref, which is not drawn yet, one changes a drawing script alone, which LVS must catch, and four change the mode logic or the model. All twelve are caught in CI (the last CI run named in the README).

=========================== ============================================================ ==========================
Fault                       Slip                                                         Caught by
=========================== ============================================================ ==========================
swapped_capacitors          the base capacitors C1b and C2b swapped in the passives'     lp_q
                            schematic and drawing alike
narrow_input_switch         the pass NMOS of every input switch is one 2 um finger,      model_f0
                            in the schematic and the drawn switch alike
narrow_z_cascode            the Z cascode left at 12 um, drawn and in the schematic,     z_conductance at hot
                            when the X cascode was widened to 24 um
switch_no_interlock         the reference gate's interlock taken from the input          overlap
                            driver's first stage in place of its last, in the
                            schematic and the drawn switch alike
bank_bit_wrong_line         the 4-unit bit of the C2 bank on tune_on2 in place of        tune_step_max
                            tune_on1, in the schematic and the drawing alike
c2_unit_on_c1               one unit of C2 moved to the C1 side in the passives'         passives_ratio (passives
                            schematic and drawing alike                                  configuration)
layout_swapped_x_pair       gates of MB1 and MB2 swapped in layout/core.py               lvs (core configuration)
mode_ctrl_single_cycle      mode_last loaded from the first synchroniser stage           logic_bench
mode_ctrl_tune_edges        tune bit 2 applied one clk cycle after bits 1 and 0          logic_bench
mode_ctrl_early_set         the mode's set closed a few clk cycles after a release of     logic_bench
                            reset or power-down, before the first wake-up count ends
vcm_ref_ladder_closed       the ladder switches of vcm_ref held closed, so the ladder     idd_off
                            stays across the supply in power-down
model_inverted_q            the model's biquad takes Q where it needs 1/Q                model_gain
=========================== ============================================================ ==========================
