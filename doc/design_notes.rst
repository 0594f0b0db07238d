Design notes
============

Each entry is a failure met while the filter was built, with its cause and the fix. Entries marked as first cut were met on the schematic and end with the CI run of commit 5f9575d. The later entries were met while the corners were closed and the core was drawn. Their sizing figures come from `signoff sim` runs of the testbench named, on the schematic core unless the entry says extracted, and are not part of CI. Final figures come from the CI run named in the README, where the core is simulated from its extracted layout (capacitance only) and the other blocks from their schematics. Figures of the output buffer, the vcm reference and the input switch in the first cut come from block-level ngspice runs, which are not part of CI.

DVCC
----

**X stage loaded R2.** The first X stage was a plain common-source NMOS under a PMOS source, and the low-pass gain was -0.76 dB at DC (tt). The sg13_lv_nmos output conductance is about 9 uS at 25 uA with 0.4 V across it, and it hardly falls with a longer L (an Early voltage near 3 V). The current that this conductance draws from x is not copied to Z, so it flows in R2 as a DC error. The X and Z sinks are now cascoded and the PMOS sources are long, which gave -0.09 dB at tt.

**Cascode in triode at fast.** A small diode set the cascode gate. At fast it sat at 0.65 V and left 0.06 V across the cascode, and the gain fell to -0.52 dB. The cascode gate is now a replica at the cascode's current density plus 5 uA in 41 kOhm, a drop that tracks temperature with the beta multiplier.

**X loop too slow (first cut).** With large X and Z sinks and a 0.3 pF cap on their gate node, the X loop crossed at 43 MHz. f0 fell, Q rose, and the low-pass response rolled off faster than a second-order one above f0, so the 2 f0 tone of the mode testbench read 1.75 dB under the ideal response. The pairs now run at 20 uA a device, the sinks are halved, the cascodes are shorter, and the cap is 150 fF. The loop crosses at 85 MHz with 47 deg of margin at tt, and the worst mode error is 0.82 dB.

**No margin without the cap (first cut).** With the cap removed the loop crossed at 110 MHz with 25 deg of margin (tt). The 150 fF cap to vss sets the dominant pole. A Miller cap to x was not used, because its current would not be copied to Z.

**Z error current over budget.** With the filter's DC connection, the Z error current of the first cut had a sigma of 290 nA over 100 mismatch samples at slow, against the 180 nA budget, and the offset sigma was 3.66 mV. At slow the X sink ran at 18 uA with a gm of 245 uS, so its 0.8 mV threshold sigma (12 by 2 um) gave about 275 nA, and the 16 by 2 um PMOS sources gave about 85 nA. The error of a strong-inversion pair falls with L at a fixed current, so the sinks were lengthened and the sources enlarged. Three sizes were tried before the final one:

- 12 by 4 um sinks gave 155 nA, but at fast and 110 C the X stage carries 40 uA, its sink needs 0.32 V of drain voltage, and the cascode fell into triode. THD at fast rose from -47 to -40.5 dB.
- 24 by 4 um sinks gave 150 nA and clean THD, but their gates on nl slowed the X loop to 41 MHz. The low-pass notch moved down to 17 MHz and took 2.9 dB from the 2 f0 tone of the modes testbench.
- 16 by 3 um sinks with 32 by 4 um sources gave 182 nA.

The final 16 by 3 um sinks with 48 by 6 um sources give 178 nA and an offset sigma of 2.5 mV on the extracted core. The margin on the Z error row is small, but the offset row, which it serves, has 37% margin.

**X loop margin.** The first cut had 47 deg at tt. Adding 50 fF to each node of the loop in the stability testbench showed that x and the cascode node nx set the second pole, because the 20 um2 gate of the xs device loads x. The y and x pairs were cut to 10 by 0.5 um (the same W/L, a quarter of the gate), the cascodes to 12 by 0.3 um, and the 150 fF cap on nl was removed, because the larger X and Z gates now set the dominant pole alone. The loop crosses at 64 MHz with 63 deg on the schematic core and keeps 60.5 deg on the extracted core. A smaller pair raises its own offset, which moves z and not the output, and its flicker noise, which leaves the output noise at 136 uV.

**Low-pass notch and stop-band floor.** The low-pass has a pair of zeros near 22 MHz at tt and then settles near -26 dB up to about 100 MHz. Above the X loop's crossing the X port no longer holds x, and its output impedance rises like an inductance whose value is the crossing's inverse times R1 parallel to R2. Input a then reaches x through R2, and x reaches o through R1 into C1. This path cancels the filtered path at the zeros and sets a floor near (f0/fz) squared above them, so the floor falls only as fast as the crossing rises. The own row lp_stop (-30 dB from 50 MHz to 1 GHz) is missed by 5 dB at fast, 110 C. Three attempts are recorded, each in its own page under doc/attempts: a faster loop (1.4 dB for 46 uA), and a pole in the input path made by splitting R2 around a cap_cmim, which met the row with 3.2 pF but pulled lp_f0 under 3.5 MHz at slow and pushed the modes row to 2.9 dB. The row stays pending with its best figure.

**Signal on the tap.** The first cut carried 1.3% of the input on the tap and on the vcm pin at 100 kHz, through the gate capacitance of the x pair's vref device into the 470 kOhm tap filter. The smaller x pair cut it to 0.31% at 100 kHz and 0.35% at 2.45 MHz in low-pass. In band-pass and high-pass the vcm pin also carries the R2 current through the follower's output impedance, 3.7% and 1.7% of the input at f0. These figures come from AC runs of the whole filter at tt with the schematic core, outside CI. The 12 um pairs that keep the X loop's speed with the hot-corner fix raise the low-pass share to 0.44% at 100 kHz, read the same way on the extracted core of commit e20b690.

**Cascode squeezed hot at the low supply.** At fs, 1.08 V and 110 C with bcs passives the first release read -37.7 dB of THD and a Z output conductance of 4.2 uS. An operating point of the low-pass at that corner (schematic core) showed why. The reference runs at 8.6 uA there, so the X stage carried 34 uA and its 16 by 3 um sink needed 0.25 V of drain voltage. The cascode bias drop had grown with temperature to 0.32 V, which put nx at 0.27 V. With x at 0.26 V at the bottom of a 200 mVpp swing the X cascode had nothing left, and even at mid-swing it sat in triode (0.09 V against a saturation voltage of 0.17 V). The current that the X stage then draws with x is not copied to Z and flows in R2, mostly as a second harmonic. A shorter bias resistor alone trades one failure for the other. At 100 um THD reached -41.7 dB, but the sinks fell into triode and the Z conductance rose to 6.5 uS. The fix lowers the sink's overdrive instead. The X and Z sources now carry 3.3 times the reference (21 uA at tt, 28 uA hot) in place of 4, the cascodes are 24 um wide with a 6 um replica, and the bias resistor is 135 um. Hot, the sink keeps 0.24 V and the X cascode 0.12 V at mid-swing. On the extracted core THD at hot is -45.3 dB and the Z conductance 2.4 uS. The lighter X stage also lowers the Z error sigma at slow to 157 nA and the offset sigma to 2.2 mV.

**Q fell at fast with the lighter X stage.** With the X stage at 3.3 times the reference, Q at fast and 110 C fell from 0.69 to 0.66, and to 0.63 with larger tails (schematic core). The mirror under the pairs carries half of both tails, four times the sinks' current density, so nl sat 0.19 V below nr and MM1 worked in deep triode. Its low output resistance at nl cut the X loop's gain, the more so as the tails grew or the X stage shrank. A 9 um mirror in place of 6 um keeps MM1 nearer saturation, and Q at fast is back to 0.68.

**X loop slowed by the lighter X stage.** The sink's gm falls with its current, so the X loop crossed at 62 MHz on the extracted core in place of about 64 MHz, and the modes row read 0.97 dB at tt. Almost all of it was on the 2 f0 tone of the low-pass, whose notch moves down with the loop. Larger pairs and tails bring the crossing back. The table gives `signoff sim` runs of the stab and modes testbenches at tt on the extracted core, with the X stage and mirror as above.

============================ ======== ========== ==========
Pairs, tails                 Crossing X margin   modes row
============================ ======== ========== ==========
10 by 0.5 um, 10x reference  62 MHz   59.0 deg   0.97 dB
12 by 0.5 um, 10x            66 MHz   56.3 deg   0.87 dB
10 by 0.5 um, 12x            68 MHz   57.0 deg   0.83 dB
12 by 0.5 um, 11x (kept)     69 MHz   55.2 deg   0.81 dB
16 by 0.5 um, 10x            74 MHz   51.0 deg   0.73 dB
============================ ======== ========== ==========

The wider xs gate loads x and costs margin, and each step of the tails costs 13 uA at tt. Against the first release the kept sizes give up 5 degrees of X loop margin (55.2 against 60.5 deg) and 26 uA of supply current (680 against 653 uA at tt), and they lower the modes row from 0.86 to 0.81 dB.

Bias
----

**Reference current above its design value.** The beta multiplier was sized for 5 uA a branch from the weak-inversion estimate n*Ut*ln(4)/R, but it carries 6.5 uA at tt. The devices sit closer to moderate inversion than assumed. The current stays at 6.5 uA. Every block was sized and every row closed at this current, and the supply current was cut in the blocks that copy it (section "Supply current"). A lower current would slow the X loop, whose speed sets the modes row and the stop band, and raise the follower's output impedance. The current rises to about 10 uA at fast and 110 C, which is why the X stage needs its headroom there.

Output buffer
-------------

**Loop gain short at 500 kHz.** The first cut (15 uA tail, 0.38 pF Miller cap) crossed at 47 MHz and had 40 dB of loop gain at 500 kHz. A 20 uA tail, a 40 um pair and a 4.2 kOhm nulling resistor raised it to 45 dB or more.

**Gate recovery after a rail droop.** With a 6 um triode PMOS as the DC return of the quasi-floating gate, R times C was 0.87 us at slow and the gate took 6.9 us to recover from a 1.32 to 1.08 V step. A 4 um device gives 0.61 us and 4.7 us.

vcm reference
-------------

**Output impedance.** A symmetric five-transistor follower cannot reach 2 mS within 150 uA. The pair and its mirror were scaled 1:4 (1:8 since the third release, below), so 4/5 of the tail flowed in the feedback device. Seen through switch a, the impedance is 3.2 to 4.0% of R2 over the corners (vcmz testbench).

**Tail coupling into the tap.** The output impedance rose by about 10% above the tap filter's corner, because the tail swing coupled into the tap through the wells, and the pair's wells were tied to vdd. With the slower tap of the third release that choice cost the supply rejection instead: the wells then carry vdd's ripple into the tap through XM1's gate-well capacitance, and the psrr row read 12.9 to 13.9 dB. The wells are tied to the tail again, and the tap capacitor is sized against the tail coupling (next entry).

**Tap capacitor against the modes row.** With the tap filter at 24 x 75 kOhm into 8 pF, the psrr row read 53.7 dB at tt, but the modes row read 1.03 dB at tt against its limit of 1 dB (0.98 dB before). Variants of the tap filter alone showed that the resistance does not matter (1.8 and 3.6 MOhm and a single 0.4 MOhm read the same) and the capacitance does: 8 pF gave 1.03 dB, 3.9 pF 1.00 dB, 2 pF 0.95 dB and 1.1 pF 0.88 dB. The tap is the reference of the X loop, and the x pair's vref gate couples the X-loop signal into it, so the stiffer the tap, the further the response moves from the ideal one at the stop-band tones. A small capacitor lets XM1's gate couple the tail into the tap, which raises the follower's output impedance: vcm_impedance read 4.80% at hot with 2 pF and 4.52% with 3 pF. The tap filter is 12 x 300 kOhm into 2.5 pF: modes 0.969 dB at tt, vcm_impedance 4.64% at hot, psrr 37.9 dB at hot. These figures come from `signoff sim` runs of the modes, vcmz and psrr testbenches with the core, the input switches and the passives extracted, outside CI.

**Output impedance over its row at a crossing.** With the 1:4 follower and the slow tap, the crossing run read vcm_impedance 5.02% at ss with bcs passives, 1.08 V and 0 C (4.44% in the second release), where R2 is at its smallest. A 280 um tail (about 29 uA more) read 4.65%, and a 1:4 pair of half the width 5.44%, because its gm fell with the width. The pair and its mirror are now scaled 1:8 (XM1 100 um, XM3 2.5 um, XM2 and XM4 unchanged), so 8/9 of the tail flows in the feedback device and the tap gate that couples the tail into the tap is halved. vcm_impedance reads 4.39% at that crossing and 3.27 to 4.09% at the locked corners. The mirror pole fell with XM3, and pm_vcm read 52.2 deg at fast. The vcm decoupling went from 1.9 to 2.9 pF (55.9 deg) and then, after the review of the change, to 5 pF, which gives 63.0 deg at fast and 65.6 deg at tt against the plan's 60 deg budget. The modes row reads 0.964 dB at tt, psrr 40.8 dB at hot and mc_offset 2.09 mV at slow (`signoff sim` runs outside CI, and the crossing case through crossings/crossings.toml). The change was reviewed against the specification and the plan before it was built (design review, "Review of the 1:8 follower").

**Phase margin.** Without decoupling the follower had 51 to 55 deg. A 1.9 pF cap_cmim on vcm gives 62 deg or more.

Input switch
------------

**On-resistance at slow.** A first cut with l = 0.13 um and 5 um fingers gave 246 Ohm at slow for a 40 um NMOS. Short and narrow devices have a higher threshold here. With l = 0.2 um and 20 um fingers the same width gives 98 Ohm (0.93% of R2).

**Both gates closed on a reset swap.** Reset during band-pass, high-pass or notch turns en_sig off and en_ref on in one event. Each gate of the first release had its own two-inverter driver, so both gates conducted for one gate transition and vin met vss through switches b and c. The overlap testbench read 25 to 33 fC on that switch. The first stage of each driver is now a NAND that also takes the other gate's last stage, which drives that gate's PMOS and follows its NMOS drive. A gate therefore closes only after both devices of the other gate are off. The overlap reads 0.8 to 1.7 fC, and the pass devices and the on-resistance are unchanged.

**Leakage of the open gate read as overlap.** A first overlap testbench integrated 10 ns after each swap and read 7.7 fC at fast with the interlock in place. Nearly all of it was the 0.75 uA that the open 40 um NMOS leaks from vin to vss at 110 C, which flows at the same time as the closed gate's current. The testbench now integrates 2 ns from each swap. A lost interlock, as in the planted fault, overlaps within the first nanosecond.

Testbenches
-----------

**Voltage injection read optimistic margins.** Breaking a loop with a series source alone read 85 deg for the vcm follower, whose 800 um feedback gate is no longer a high impedance near 300 MHz. The stability testbench uses Middlebrook's double injection for all three loops.

**Buffer pins swapped in the stability testbench.** The buffer's inn and out were swapped, so the loop gain was a flat -6 dB and the margin read 415 deg. The instance now follows the port order.

**Tones measured while the tap settled.** The first mode testbench read each tone by its peak-to-peak value during the tap's 2 us settling, which moved the input with vcm. The tones now start after the tap has settled, and each amplitude is a correlation over whole periods.

**Z error read as the pair offset.** A first Z error testbench held x at vref, so it read the DVCC input offset divided by R2 (956 nA at tt). It now uses the filter's DC connection, with z free on C2.

**Reference impedance read through a loop in its testbench.** The vcmz testbench fed x back to the tap through 10 kOhm and left z free. x follows vref, which is the tap, so the tap ran away with it, and the follower read 5.1% of R2 at fast in the first cut and over 40000% with the extracted core. A 14-times tail and a wider reference gate were tried first, against a fault that lay in the testbench. x and z are now held at copies of the tap, the impedance is 3.2 to 4.0%, and the follower and switch keep their first-cut sizes.

**Start-up read from device currents.** The start-up testbench read the reference and start-up currents from the devices of the bias block. The extraction renumbers the devices, so it now reads the reference through its mirror copy in the common-mode reference's bias diode and the start-up current from a replica biased at the start-up gate's final voltage. That gate is probed by its extracted name (xbias_st), because signoff does not map the schematic name of a net two levels down, so the testbench runs on the drawn core only.

**Gains read against the driving source.** The testbench source rides on vcm, which carried 1.3% of the signal, so the first cut read -0.03 dB where the gain from the vin pin was -0.115 dB. Every gain, f0 and Q is now read against the vin pin, in AC as v(out)/v(vin) and in transients as the same tone at vin. The remaining loss at DC is the X stage's PMOS source conductance against R2, which Z does not copy (-0.09 dB at tt, -0.12 dB at fast).

**R1 raised by the vcm impedance.** Adding the typical reference impedance of input a to R1, as planned, lowered the band-pass gain at f0 from -0.82 to -1.02 dB at tt. R1 = R2 is kept. Read against the vin pin, the band-pass tone at f0 is -0.10 dB with the resized DVCC (modes testbench, schematic core), so most of the shortfall was the source riding on vcm. The rest comes from the reference impedance of input a, 3.4% of R2 at tt, which lowers R1/R2 in the band-pass numerator.

**Whole-circuit gain read against the drifting input.** The first whole-circuit testbench took the Fourier magnitude of the input node, which carries vcm while the tap settles, and read -0.10 to -0.20 dB. It now reads the gain against the source tone alone (vin2 minus vin1), which gives -0.06 to 0 dB.

**A circuit fault the drawn core hid.** The first planted circuit fault narrowed the Z copy sink in cells/dvcc.spice. Once the core was simulated from its layout, the schematic change no longer reached any testbench, and signoff reported it as not caught. The circuit fault now swaps C1 and C2 in the filter, which the lp_q row catches.

Layout
------

The core is drawn by layout/core.py from the kit's PCells (5710 um2 at first, 6779 um2 with the power-down devices of bias_ref, core configuration run in CI). Each trap below was met by the kit's DRC deck or by LVS in `signoff run signoff/core.toml`.

- The rppd PCell's l is one stripe's length. The bent cascode-bias resistor sets l = (135 - 3 x 2.18)/4 um, so its centre line is 135 um. The model counts each bend as 2/1.85 squares, so the drawn resistor simulates about 2% low, which lowers the cascode bias by about 5 mV.
- An rppd with an odd number of bends and ps of 0.4 um raises an exception in the kit's code, and KLayout goes on with a broken cell. The script stops on any PCell failure.
- rppd stripes at a 1.8 um pitch broke Sal.b (0.42 um between salicide blocks). The pitch is 2 um.
- Metal2 tracks with one via broke M2.d (0.144 um2 minimum area). Every track runs 0.3 um past its last via.
- Substrate-tie vias landed on gate vias on the vss track (V1.a, M1.b). Tie positions skip anything within 0.6 um of another via.
- The deck does not know that the n-wells of the two pairs and the PMOS sources sit on different nets (NBL.b), so the wells are 2.6 um apart.
- A resistor stub that ran to the nearest vss spine shorted sr to vss across its own stripe. Stubs keep off the far end.

The input switch and the passives are drawn by layout/in_switch.py and layout/passives.py with the same helpers (layout/draw.py), and each is judged on its own by `signoff run signoff/in_switch.toml` and `signoff run signoff/passives.toml`. These traps were met there.

- Gates of 0.13 um with a contact pad at the diffusion edge broke Gat.d and Cnt.f, and the pad's Metal1 came within 0.18 um of the strips (M1.b). A gate under 0.3 um now runs a 0.16 um neck out of the diffusion before its pad. Every gate of the core is 0.3 um or longer, so its drawing is unchanged.
- The bank switch's small PMOS had 2n fingers of 0.25 um. Such a finger needs a widened contact that the gate pads of a shared row cannot clear, so it is drawn as n fingers of 0.5 um, with the same W and with junction areas to match.
- The 20 um fingers of the input switch made its pass band too tall for the band's own taps, so the leaf adds vertical n-taps beside its PMOS pair (LU.a) and a row of substrate ties above the pass band (LU.b).
- The kit's PCell library writes a scratch file of fixed name in the temporary folder and removes it after loading. Two drawings that run at once, as the planted faults' builds do, removed each other's file and stopped. `make layout` keeps that folder in build/tmp.
- With the passives drawn, the extracted netlist no longer carries the sizes that cells/passives.spice sets (r_length, unit_side), and the model's block runs, which read R2's size from them, stopped. The model now takes those lines from the schematic.

**The overlap figure grew on the drawn switch.** The overlap testbench read 0.88 to 1.74 fC on the schematic and reads 2.9 to 4.0 fC on the drawn switch (`signoff run signoff/in_switch.toml`). The Metal1 strips inside the 20 um pass fingers put 6.3 fF between node and sig and 6.5 fF between node and ref, and the swap drives a capacitive current through both that the figure counts as charge through the two gates at once. With both couplings removed from the extracted netlist the figure returned to 1.0 fC at tt, so the interlock works as before. The row allows 10 fC.

Crossings
---------

**Z conductance at fast and hot on the low supply.** At ff, 1.08 V and 110 C the Z output conductance is 3.88 uS against the 3 uS budget (doc/crossings.rst). The bias current is at its highest there and the supply at its lowest, so the Z cascode has too little drain voltage. At that corner the cascode needs 0.17 V and the sink 0.25 V, and z sits at 0.36 V. Three changes were tried on the dvcc testbench at that crossing (schematic core):

- 24 um cascodes with a 6 um replica gave 3.30 uS.
- A 135 um cascode-bias resistor, which lowers the cascode gate, gave 3.72 uS.
- Both together gave 2.83 uS, and THD at fast improved to -54 dB. Drawn and extracted, however, they raised the modes row to 1.006 dB and the Z error to 192 nA at slow, so they were taken back out.

Q was 0.69 at that corner, so the effect on the filter was small, and the case stood in signoff/pending. The lighter X and Z stages and wider cascodes that mend THD at the hot corner (see "Cascode squeezed hot at the low supply") bring the Z conductance to 2.05 uS at ff_low_hot and 2.54 uS at ff_bcs_low_hot, its worst crossing (crossing run of commit e20b690), so the case has left signoff/pending.

Tuning banks
------------

The figures in this section come from `signoff sim` runs at tt of the testbench named, with the core extracted and the passives, bank switches, input switches, vcm_ref and out_buf from their schematics, outside CI, unless they name the CI run. modes at codes 0 and 7 is the tune_modes row.

**Which plate takes the gate.** An AC run of one bank bit at tt, 1.2 V, with its node at vcm, compared the two places for the gate (5 um a unit). With the gate on the top plate, an open unit put 3.9 fF on o, and a closed one 14 fF beyond its own capacitance, mostly the pass NMOS's channel. With the gate on the bottom plate, an open unit put 20.6 fF on o (the unit in series with its plate's 10%), and a closed one nothing. Over the codes the top plate gives 1.9 to 3.6% of C1 and the bottom plate 0 to 9.1%, so each gate sits on the top plate.

**Gate load cost band-pass gain.** With the first release's capacitors drawn at code 4 and 5 um gates, the gates' load lowered f0 at tt to 4.78 MHz, and the modes row read 1.29 dB (2 f0 tone in low-pass). The band-pass tone at f0/4 reads R times the capacitance driven from input c, and the gates' capacitance to ground is not driven, so the gates were cut to 3 um a unit, which halves their load.

**The bank zero over the swing.** With 3 um gates the zero of the largest bit read 496 MHz at slow with its node at vcm, but 147 MHz with the node 0.1 V above vcm, at the top of a 200 mVpp swing. High-pass and notch put vin on that node, so the zero must hold over the swing. The gates are now 4.5 um a unit, and bank_zero reads the lowest zero with the node at vcm - 0.1 V, vcm and vcm + 0.1 V, 276 MHz at slow.

**Code 0 misses the tones.** With the bases drawn as 8 and 16 whole units, the capacitance on o and z that does not scale with the code (about one unit on o and two on z) holds code 0 at 1.44 times the reset f0, 2% under its nominal 7.2 MHz. The low-pass tone at 2 f0 then reads 1.95 dB low, against 1 dB. Three attempts are recorded in "Tuned modes at code 0: base capacitors that absorb the gates' load", "Tuned modes at code 0: a smaller C1b" and "Tuned modes at code 0: bases of whole units". Bases drawn smaller than whole units read 1.22 and 1.13 dB. A further 4% off C1b read 0.83 dB, but C2b/C1b was then 2.27 and the notch fell to 16 to 27 dB, so the own row notch_depth now holds the notch at 20 dB at codes 0, 4 and 7. Bases of 7 and 14 units read 1.33 dB, because the band-pass tone at f0/4 follows R times the drawn C2, and a design review showed that a whole-unit base of any size balances the two tones near 1.25 dB. The bases stay at 8 and 16 units, and tune_modes stands in signoff/pending until the fixed capacitance on o and z is cut.

**Open top plates left the operating point unsolved.** With the open units' top plates floating behind their gates, the tune testbench failed its operating point at tt and slow at 0 C ("timestep too small"), and the model testbench at slow. The plates have no DC path but the off devices, and in silicon they would drift on leakage. Each bank switch now shorts its open units to their bottom plate through a small NMOS, driven by a NOR of the enable and the pass NMOS's drive, so the short never meets a closed gate. A shorted unit loads neither o nor input b. A code change then shares the unit's zero charge with o or z, and out is back within 1% of its swing 0.23 to 0.30 us after each change (tune_change in the CI run named in the README).

**The first code change came before the tap settled.** tune_change made its first change at 10 us. With wcs passives the tap settles until about 12 us, so the figure after that change held the tail of the start-up, and read 2.9 us at ff_wcs_hot in the crossing run of commit b39718a. The changes now come at 14, 22 and 30 us, and the figure reads 0.33 us there in the crossing run of commit 8b217b6.

**A joining unit pulls out beyond the tone.** An open unit is shorted to its bottom plate, which sits at vss in low-pass, so a unit that a new code connects takes the charge for the whole level of o or z from that node. In tune_change only the change from 0 to 7 connects units, 7 on o and 14 on z, which nearly doubles both capacitors. Within 1 us of it out falls 37.0 mV (slow), 55.2 mV (tt), 44.4 mV (hot) and 82.8 mV (fast) below the trough of its settled tone, and 136 to 188 mV off the settled waveform. The changes from 4 to 0 and from 7 to 4 only open units and stay within the tone. The post-script of the testbench prints both figures for each change, excursion_mv and deviation_mv for the worst, against the same settled period as the settling time. The figures come from the tune_change testbench in `signoff run signoff/dvcc_filter.toml` on commit c46de3a, with the core, the input switches and the passives extracted from their drawn layouts. On the schematic leaves before, the same change read 35.9, 55.3, 45.1 and 78.1 mV below the trough: the larger change at fast was not traced, though the drawn bank plates now carry 13 to 45 fF of wiring each, which joins o and z with their units.

**Parking the open units at vcm.** A joining unit takes C_u (v(o) - v(park)), where park is the node that holds its top plate while it is open. With the source of the short on vcm in place of the bottom plate, only the signal and the offsets of o and z against vcm would be left, about a quarter of today's charge at the peak of a 200 mVpp tone, and the charge would always pull the node towards vcm, into the tone. A trial on a copy of the leaves, with a vcm line to the short of each of the six bank switches and not kept, read no excursion beyond the tone at tt and fast, 16 and 18 mV off the settled waveform in place of 157 and 183 mV, and settling within 0.21 and 0.20 us (tune_change, schematic with the extracted core).

The cost falls on vcm and on inputs b and c, because an open unit is then a capacitor from vcm to nb or nc in place of a shorted pair of plates. Over both banks that is 3(7 - k) units, 1.6 pF at code 4 and 3.7 pF at code 0. In low-pass, with b and c at vss, it only adds to the 1.9 pF that decouples vcm, which lowers the crossing of the follower and adds margin. Where an input carries vin, c in band-pass and both in high-pass and notch, the open units of its bank load vin with their capacitance to vcm, behind the switch and the source (a pole above 200 MHz), and drive a signal current into vcm. Through the impedance of the follower, about 0.3 kOhm (3.2 to 4.0% of R2 in the own row vcm_impedance), the 1.07 pF of open C2 units at code 4 put about 1% of vin on vcm at f0 in band-pass. Input a takes vcm as its reference in band-pass and high-pass, so that share enters through R2. In the same trial the modes row read 0.996 dB at tt against 0.933 dB, with both band-pass tones 0.063 dB lower, and at code 0, with 2.5 pF open in the C2 bank, the band-pass tone at f0/4 read 1.14 dB against 0.92 dB. The vcm_impedance row would not move, since its testbench holds no banks and the added capacitance lowers the impedance only above about 100 MHz. The cost is the signal that the banks drive into vcm, not a higher impedance. The open units therefore stay on their bottom plates, and the datasheet gives the excursion under "Code changes".

**Margins against the first release.** The CI figures of the second release are compared with those of the first release's CI run (commit bfd3250) in the README. The binding rows that lost margin are:

- modes reads 0.93 dB (0.81 dB before), 0.07 dB under its limit. Its worst tone is band-pass at f0/4, whose gain is R times the drawn C2. Code 4 draws 4.27 pF against 4.37 pF before, because the gates' load makes up the rest of f0, and that costs the tone 0.2 dB.
- The offset sigma reads 2.42 mV (2.16 mV before). The circuit at DC differs only by the bank switches, and a `signoff run` of the absorbed bases (the sizes of commit e33e607, core extracted) read 1.95 mV. A sigma from 100 samples has a standard error of about 7%, and the three figures lie within two of it.
- lp_q reads 0.676 at fast, 110 C (0.680 before). At the worst code of that corner the passives put 3.5% of C1 on o and 3.2% of C2 on z, which would lower Q by about 0.15%. The rest was not traced.
- lp_gain and func read 0.003 dB lower (-0.133 and -0.182 dB), which was not traced.

lp_f0 (4.00 to 6.00 MHz against 4.00 to 6.04 MHz), the noise (128 uV), the supply current (680 uA), pm_dvcc (55.2 deg) and every other binding row keep their margin. lp_stop, already unmet, reads -23.1 dB at hot, 110 C (-23.0 dB before).

Drawn passives and input switches
---------------------------------

The passives with their bank switches and the input switch are drawn as leaves (layout/passives.py, layout/in_switch.py), and every testbench of the filter simulates their extraction by Magic, capacitance only. The extracted figures below come from the netlists that `signoff run signoff/passives.toml` and `signoff run signoff/in_switch.toml` wrote on commit c46de3a, summed per net from the netlist's capacitors outside CI. The loads by code come from the bank testbench at tt with the load on o and z printed by code, on a copy of the testbench outside CI, for the schematic passives of commit edbb7b1 and the drawn passives of commit c46de3a.

**Extracted capacitance against the estimates it replaces.** The schematic passives carried typed loads to vss on the bottom plates and the bank plates, and none on o, x, z or na. The input switch carried none.

============== =============== ================================================================
Net            Typed estimate  Extracted (coupling to the largest neighbours)
============== =============== ================================================================
o              none            39.8 fF: vss 17.9, nb 7.0, the C1 bank plates 10.0, vdd 1.6
z              none            67.0 fF: vss 26.1, nc 13.4, the C2 bank plates 22.8, vdd 1.9
x              none            1.1 fF (the ends of R1 and R2)
na             none            1.0 fF in the passives, 15.5 fF in its input switch
nb             267 fF to vss   228.5 fF: nc 124.2, vss 87.9, o 7.0; 15.5 fF in its input switch
nc             534 fF to vss   400.9 fF: vss 244.9, nb 124.2, z 13.4; 15.5 fF in its input switch
t10, t11, t12  1, 2, 4 fF      13.5, 16.9, 23.6 fF
t20, t21, t22  2, 4, 8 fF      26.2, 33.5, 44.7 fF
============== =============== ================================================================

What moved: o and z had no estimate inside the leaf (the 20 fF of wire_o and wire_z in cells/filter.spice stand for the wiring between the blocks and stay), and now carry the channel wires, the bus tracks and the spines that join the array to the pass bands and to their pins. The bank plates carry 3 to 13 times their estimate, because each runs from its island up a channel, along a bus track and into its pass band. The bottom plates came out below their estimates, but nb and nc now couple to each other by 124 fF, since their Metal4 wires run side by side in every row gap. Both sit at vss in low-pass and both carry vin in high-pass and notch. In band-pass nc carries vin and nb sits at vss, so the coupling loads the source of vin behind switch c, a pole far above 1 GHz with the 100 Ohm source. Each input switch adds 15.5 fF to its node, mostly its pass strips against the sig and ref strips, which also raised the overlap figure (section "Layout").

The extraction puts 0.020 fF per um of MIM edge between each top plate and its own bottom plate (7.0 fF between o and nb for 347 um of edge, 13.4 fF between z and nc for 694 um), beside the sidewall term of 0.04 fF per um in the kit's cap_cmim model. If the two count the same field, the load rows read about 0.3% of C1 high. That was not settled, and the rows are judged on the extraction as it stands.

**Load on o and z by code.** The load beyond the drawn C1 and C2 at codes 0, 4 and 7, at tt:

====== =============================== ===============================
Code   On o: schematic / drawn         On z: schematic / drawn
====== =============================== ===============================
0      23.9 / 62.5 fF                  41.1 / 107.1 fF
4      55.7 / 97.8 fF                  102.8 / 171.2 fF
7      81.6 / 124.5 fF                 151.2 / 224.7 fF
====== =============================== ===============================

The part that grows with the code stayed: each closed unit adds 8.9 fF on o and 8.4 fF on z on the drawn passives, against 8.2 and 7.9 fF with the schematic's 4.5 um gates and typed plate loads. The fixed part grew by 39 fF on o and 66 fF on z, the wiring of the two nodes in the table above.

**Load on o over its row.** At code 6 the load reads 5.34% of C1 at fast and 5.32% at hot, against the own row's 5% (bank testbench in `signoff run signoff/dvcc_filter.toml`, commit c46de3a). The first drawing read 6.33% at fast. Three attempts are recorded under doc/attempts: the top plates of a column strapped on TopMetal1 with one exit a group (6.21%), a wider strip pitch in the pass bands (6.10%), and the pass bands placed over the channels with 4 um gates a unit (5.34%). z met its row on the third (4.86%). Meeting 5% at code 6 and fast needs about 8 fF, a fifth of o's wiring, off o. The row stands in signoff/pending with its best figure.

**Code 0 on the drawn passives.** tune_modes reads 2.20 dB at code 0 and 0.998 dB at code 7 at tt on the extracted passives in `signoff run signoff/dvcc_filter.toml` on commit c46de3a (1.95 and 0.92 dB on the schematic passives in the second release's CI), as the fixed capacitance on o and z grew. The row stays in signoff/pending with the drawn figure. No new attempt was made on it.

**Margins against the second release.** The figures of `signoff run signoff/dvcc_filter.toml` on commit c46de3a, with the three leaves extracted, are compared here with the second release's CI figures in its README (run of commit 0a07e6f, every leaf but the core from its schematic).

- modes reads 0.980 dB (0.933 dB before), 0.02 dB under its limit, and stays the row of least margin. Its worst tones are band-pass at f0/4 (0.980 dB) and low-pass at 2 f0 (0.975 dB). The band-pass tone reads R times the drawn C2, and the drawn wiring on z, 68 fF more at code 4, is not driven from input c. The resistors went from 37 to 36.5 um to hold f0 (4.89 MHz at tt, 0 C, against 4.90 MHz before).
- lp_f0 reads 3.99 MHz at slow, 110 C (4.00 MHz) and 5.97 MHz at fast, 0 C (6.00 MHz), 14% from its lower limit as before.
- tune_q_low reads 0.668 (0.669), idd 680 uA (680 uA) and z_error 157 nA (157 nA), with the same margins. thd reads -45.5 dB at hot (-45.4 dB).
- switch_ron reads 0.945% at slow (0.93%) on the drawn input switch, and vcm_impedance 4.05% at hot (3.99%). The latter was not traced.
- overlap reads 3.98 fC at fast (1.70 fC on the schematic switch), explained in section "Layout".
- bank_z_load reads 4.86% (3.2%) and bank_zero 231 MHz at slow (276 MHz), from the drawn wiring and the narrower gates.
- mc_offset reads 2.07 mV (2.42 mV), within the standard error of a sigma from 100 samples.

Supply current
--------------

**Supply current with 9% margin.** The second release drew 680 uA at tt against 750 uA. The table splits it by block, from an operating point of the filter with each block on its own 0 V source from vdd (a probe deck on the circuit of commit 5efc78a and of this release, outside CI, core, input switches and passives extracted). The sinks of bias_ref deliver 17.4 uA to each of vcm_ref and out_buf at tt.

================================= ============== ==============
Block at tt                       Before (uA)    Now (uA)
================================= ============== ==============
core (DVCC and bias_ref)          194            194
vcm_ref follower: diode and tail  240            231
vcm_ref ladder                    4.1            5.4
out_buf: diode, tail and output   241            137
input switches and passives       under 0.1      under 0.1
whole filter                      680            568
================================= ============== ==============

The follower's tail is set by vcm_impedance (5% of R2 needs about 2.5 mS), which held 4.05% at hot and 4.44% at the ss, bcs, 0 C crossing, so it had almost no room and keeps its current but for a 5% cut (a 247 um tail in place of 260 um). The output stage of out_buf drew 191 uA at tt, far above its 110 uA design value, because its 66 um PMOS was sized against a 10 uA diode that runs at 17 uA. The output PMOS is now 30 um (five times the diode, about 90 uA), the NMOS 12 um, so that n1 rests within 30 mV of the mirror diode d1, the tail 30 uA, and the Miller network 5.5 kOhm and 0.38 pF for a 100 MHz crossing. pm_buf reads 57 deg at fast, its worst corner, against 52 deg before. The supply row reads 572 uA at tt (`signoff sim` of the supply testbench); the CI figure is in the README.

Supply rejection
----------------

**Supply ripple through the tap and the follower.** The PSRR stretch row read 22.8 dB at hot against 30 dB in the second release. A probe deck gave each block of the filter its own 0 V source from vdd (the ladder one of its own) and ran the psrr testbench's AC case with the ripple on one source at a time. The table gives the gain from each source to out at 1 MHz, before (circuit of commit 5efc78a) and now, at tt and hot, with the core, the input switches and the passives extracted. The whole filter reads the same as the psrr testbench.

=============================== ==================== ====================
Path from vdd to out at 1 MHz   Before, tt / hot     Now, tt / hot
=============================== ==================== ====================
whole filter                    -25.1 / -22.8 dB     -49.0 / -40.9 dB
vcm_ref follower                -26.5 / -25.2 dB     -42.4 / -39.7 dB
ladder through the tap filter   -31.6 / -30.2 dB     -50.8 / -48.8 dB
core (DVCC and bias_ref)        -50.3 / -39.5 dB     -54.7 / -40.5 dB
out_buf                         -42.9 / -40.7 dB     -50.6 / -49.1 dB
input switches, passives        below -65 dB         below -65 dB
=============================== ==================== ====================

Four causes were mended. The follower's tail mirrored the ib_vcm line, which picks up ripple in the core's bias, so the tail current carried it to vcm: the tail gate now sits behind a 4 um long PMOS and a 200 um2 gate capacitor to vdd, which hold it to vdd above about 200 kHz (60 kHz at slow), and a switch bypasses that resistor during the first wake-up count. The pair's wells are tied to the tail, not to vdd, and the 1:8 pair of section "vcm reference" couples less of the tail into the tap. The ladder's third of the ripple reached the tap through 0.47 MOhm into 4.1 pF; the tap filter is now 3.6 MOhm into 2.5 pF, which would take about 27 us to settle within 5%, so the wake-up short settles it instead. In out_buf the quasi-floating gate was returned through a triode PMOS of up to 0.7 MOhm behind a 0.6 pF coupling capacitor, so the output PMOS's gate stood still while its source moved with vdd, and n1 had to swing against the ripple. A 140 kOhm rppd return and a 0.22 pF capacitor let the gate follow vdd up to a few MHz. The psrr row now reads 49.0 dB (tt), 50.0 dB (slow), 49.9 dB (fast) and 40.9 dB (hot) in `signoff sim` of the psrr testbench; the CI figures are in the README. The largest paths left are the follower and, at hot, the core.

Power-down
----------

**vin drew 18 nA with the core alone powered down.** The first power_down run pulled only bias_ref's lines, and vin drew 17.9 nA at tt against 10 nA, with 4.35 uA of supply current: out_buf and vcm_ref were still biased by the leakage of the sinks, and the follower kept driving the reference of input a. With the mirror gates ib_vcm, ib_buf and gp pulled to vdd, out_buf's n1 pulled to vss and the ladder opened at both ends, vin draws 1.1 nA and the supply 0.057 uA at tt.

**Wake-up level read in the wrong unit.** signoff refused the wake_level row on a figure of 0.037 mV, 54 times below its 2 mV limit, as likely printed in another unit. The figure is in millivolts, and the wake_up testbench now declares it as printed. The crossing run then refused idd_off_hot at ss, bcs, 0 C for the same reason (3.5 nA against 10 uA), so the power_down testbench declares its two figures as printed too.

**Margins after power-down.** In the CI run of commit abc226a, against that of commit b4a4a51 before power-down and the cuts in supply current, the Z error sigma reads 167 nA at slow (157 nA) against 180 nA, THD -44.9 dB at hot (-45.5 dB), pm_buf 56.9 deg at fast (52.0 deg) and pm_vcm 63.0 deg (62.3 deg). The Z error change was not traced. The drawn core gained the power-down devices of bias_ref, and the X and Z stages are unchanged.

The supply current in power-down by block, from a transient of the filter with pd high and each block on its own 0 V source (probe deck, outside CI), in nA:

====== ====== ======= ====== ======= ========== ========= ======
Corner core   vcm_ref ladder out_buf switches   passives  filter
====== ====== ======= ====== ======= ========== ========= ======
tt     19.7   10.6    0.15   10.0    13.0       3.2       57
slow   0.94   0.53    0.001  0.47    1.29       0.21      3.5
fast   1148   818     32     746     432        245       3428
hot    674    412     1.7    389     59         36        1573
====== ====== ======= ====== ======= ========== ========= ======

DC offset and common mode
-------------------------

The figures at out and vcm and the tracking errors in this section come from `signoff sim signoff/dvcc_filter.toml dc --corner tt,slow,fast,hot` on commit c46de3a, with the core, the input switches and the passives extracted from their drawn layouts, low-pass at code 4 with vin at exactly vdd/3 unless they say otherwise. They differ from the runs on the schematic leaves before by 0.05 mV or less. The operating points of the devices and the leakage of the bank gates come from the same deck on the schematics of every block (--schematic), outside CI, before the leaves were drawn, when the bank's pass NMOS were 4.5 um a unit; they were not run again on the drawn leaves.

**out below vin, from the output buffer.** out reads -0.65 mV (tt), +0.36 mV (slow), -3.76 mV (fast) and -2.52 mV (hot) against vin, and -0.56, +0.43, -3.48 and -2.26 mV of it lies between o and out. The second stage of the buffer holds n1 at the gate voltage of the 24 by 0.25 um output NMOS at its quiescent current (124 uA at slow to 316 uA at fast), while the mirror diode d1 of the first stage sits at that of a 3 by 1.5 um device at half the tail. n1 lies 22 mV (tt), -18 mV (slow), 112 mV (fast) and 77 mV (hot) below d1, so the output device of the mirror and the inp device of the pair work at other drain voltages than their partners. Their output conductances (3.4 to 8.2 uS and 2.3 to 4.3 uS) turn the step into 0.10 to 1.4 uA of imbalance, which the gm of the pair (0.24 to 0.38 mS) cancels with 0.43 to 3.7 mV at its inputs, within 6% of the offsets read. Most of the rest is leakage on o at 110 C. The pass NMOS of the open bits (13.5 um at code 4, gates at 0 V) conduct 15 nA at hot and 34 nA at fast from o to their shorted plates, which holds o 0.13 and 0.30 mV below x through R1. x sits within 0.14 mV of vin at every corner, which bounds what the Z error current puts into R2.

**vcm above vdd/3, from the vcm follower.** With the 1:8 follower of the third release, vcm reads -0.49 mV (tt), -1.32 mV (slow), +2.52 mV (fast) and +2.30 mV (hot) against vdd/3 (dc testbench, `signoff sim` outside CI). The analysis below is of the 1:4 follower of commit c46de3a. vcm read 1.70 mV (tt), 2.51 mV (slow), 2.05 mV (fast) and 3.22 mV (hot) above vdd/3. The ladder node is within 0.03 mV of vdd/3, and the gate leakage of the tap device of the follower and of the vref device of the x pair (0.47 and 0.05 nA at fast) raises the tap by 0.01 to 0.18 mV (fast) through the 0.4 MOhm filter. The rest, 1.66 to 3.19 mV, is the systematic offset of the 1:4 follower. Its mirror diode XM3 sits 78 mV (tt), 122 mV (slow), 75 mV (fast) and 128 mV (hot) above vcm, which is the drain of the mirror output XM4, and the fb device XM2 has that much more drain voltage than the tap device XM1. With 47 to 78 uS on XM4 and 16 to 43 uS on XM2, the pair unbalances by 6.6 to 13 uA against the gm of the fb device (3.0 to 4.8 mS), which gives 1.7 to 3.5 mV, within 10% of the offsets read.

**Tracking below vcm when hot.** Over 100 mV either side of vcm the tracking error is mostly the low-pass DC gain, about 1% under unity, and reads 0.80 to 1.18 mV at tt, slow and fast. At hot it reads 1.2 and 1.7 mV at vcm + 100 and + 150 mV, but 3.3 and 8.6 mV at vcm - 100 and - 150 mV. At vcm - 150 mV, x sits at 0.22 V, the X cascode keeps 27 mV against a saturation voltage of 0.17 V, and the sink below it falls into triode too (nx at 0.20 V against 0.24 V, schematic core). The X stage then carries 1.1 uA less than its Z copy, and that current flows in R2 (8.8 kOhm at hot) as about 9 mV. This is the headroom of "Cascode squeezed hot at the low supply", run out 50 mV beyond the 200 mVpp swing of the THD row.

Model and logic
---------------

The model's parameters are composed from block runs at each corner: the passives as two-ports, the core with its wire loads as a three-port (o, x and z), and the output buffer's gain and input admittance. The figures below come from `signoff sim` runs of the model testbench, with the core extracted.

**A fault that the model tracked.** The first circuit fault for the model drew the input switch's pass NMOS at 4 um. It moved the transistors' f0 by 2%, and model_f0 read 2.9% at tt and 3.4% at slow and fast, which is too close to the row to count as a catch. A 2 um length moved f0 even less. The fault now draws the device as one 2 um finger, which gives 5.2 to 6.7%. The model takes the switches as ideal, because switch_ron holds them under 2% of R2, so model_f0 is the row that sees a switch gone wrong.

**Buffer pole above the step rate.** A test that gave the model a buffer pole at 1 THz with a 1 ns step read no -90 degree crossing. The prewarped bilinear form maps a pole above half the step rate to a wrong one. The model now stops with an error when f0 or the buffer pole lies above a quarter of the step rate.

**Noise read high in the long record.** The first output spectrum read 146 uV of noise where the samples held 130 uV. The 500 kHz tone is not coherent in 2^20 samples at 1 ns, and the sidelobes of a Blackman window leaked it into the noise bins. A four-term Blackman-Harris window, with 8 bins kept clear around each harmonic, reads 129.6 uV.

**Noise in the distortion bins.** At 10 mVpp the linearity record read -45.7 dB, because the model's 136 uV of noise filled the harmonic bins of a 40 us window. The linearity record runs with the model's noise off, and the spectrum record gives the noise.

**Model gain at f0 low at every corner.** The model read 0.20 to 0.48 dB under the transistors' gain at f0, worst at hot, for three reasons. The model adds its floor path to its biquad, but Q was read off the composed response at o, which already holds the feedthrough of input a, so the feedthrough was counted twice near f0 (about 0.27 dB at hot). The biquad is now fitted on the composed response with the model's own floor path taken out, so the model's sum gives back that response at f0. The block runs also held o, z and a at copies of the tap. x then sat at the core's offset (10 to 13 mV) from o and a and drew a DC current through R1 and R2, which moved the bias of the X and Z stages. The pass-band gain depends on their output conductances against R2, and read 0.956 at hot against 0.970 for the transistors. The block runs now hold each port at the level that the filter's DC connection settles to, with input a at vcm, and the two gains agree within 0.01%. Last, the port solution took the current into o from v(o) alone. The core couples o to x and z, so the composed f0 read 0.4% high at tt, and the current into o now has terms in v(z) and i(x). model_f0 reads 0.12 to 0.20% and model_gain 0.007 to 0.049 dB at the four corners, and model_gain applies at every corner. With the lower f0 error, the narrow_input_switch fault reads 3.9 to 6.6% on model_f0.

**Unconstrained mode inputs in the flow.** With only a maximum delay on the asynchronous mode and reset inputs, OpenSTA warned of missing input delays and left the D pins of the first synchroniser stage unconstrained. An input delay of 0 against clk on those ports cleared the warnings, and the maximum delay of 20 ns stays.

**Model tones off the code's f0.** Once the logic testbench ran its mode cases at code 2, its model-output checks still played their tone at the code-4 f0 and ran at whatever code the reset cases had left. The low-pass gain read 0.85 and the notch 0.31 at that tone. The checks now settle at code 2 first and play the tone at that code's f0.

**Unknown check in Icarus.** In the reset testbench, $isunknown on an element of a packed array picked by a variable index returned a wrong result in Icarus 13. The testbench copies the element into a plain variable before the check.

