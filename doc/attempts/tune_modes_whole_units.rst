Tuned modes at code 0: bases of whole units
===========================================

The third attempt drew each base capacitor as separate unit instances, so that C2 = 2 C1 holds in units at every code and the ratio of base to bank rests on unit matching. Two sizes were run. Commit 2accd83 draws the bases as 8 and 16 units of 178 fF (10.84 um), as the plan gives them. The second size draws them as 7 and 14 units of 194 fF (11.32 um), so that the fixed capacitance on o and z stands in for the missing base units and f0 follows 1/(1 + k/8)::

    .param r_length=37u unit_side=11.32u
    XC1b0 o nb cap_cmim w={unit_side} l={unit_side}
    ...
    XC1b6 o nb cap_cmim w={unit_side} l={unit_side}
    XC2b00 z nc cap_cmim w={unit_side} l={unit_side}
    ...
    XC2b13 z nc cap_cmim w={unit_side} l={unit_side}

The runs were ``signoff sim signoff/dvcc_filter.toml modes --corner tt --samples 0 --at code=N`` for codes 0, 4 and 7, ``signoff sim signoff/dvcc_filter.toml notch --corner tt --samples 0`` and ``signoff sim signoff/dvcc_filter.toml tune --samples 0``, with the core extracted and the other blocks from their schematics.

=============================== ================ ================
Figure                          8 and 16 units   7 and 14 units
=============================== ================ ================
f0 at code 0 / code 4, tt, 0 C  7.07 / 4.90 MHz  7.36 / 4.91 MHz
tune_modes at code 0            1.95 dB          1.33 dB
Worst tone at code 0            low-pass 2 f0    band-pass f0/4
modes at code 4                 0.93 dB          0.94 dB
tune_modes at code 7            0.92 dB          0.80 dB
Notch depth, codes 0, 4 and 7   32.9 to 55.3 dB  31.7 to 53.1 dB
tune_step_max, worst corner     11.1% (tt)       12.6% (fast)
=============================== ================ ================

With 8 and 16 units, the fixed capacitance (about one unit on o and two on z, taken from f0 at code 0 against code 4) holds code 0 at 1.44 times the reset f0, 2% under its nominal 7.2 MHz, and the low-pass tone at 2 f0 reads 1.95 dB low. With 7 and 14 units, f0 follows the nominal, but the band-pass tone at f0/4 enters through C2 from input c, and its gain well below f0 is w R C2 with C2 the drawn capacitance alone. The drawn C2 at code 0 falls from 2848 to 2716 fF, which takes 0.41 dB from that tone, so it becomes the worst at 1.33 dB low. About 1.1 dB of its loss, the ratio of drawn to total C2, is present in both sizes.

A design review of the second size worked the response through with the fixed capacitance in it. The low-pass tone at 2 f0 gains about 0.21 dB per 1% of f0, and the band-pass tone at f0/4 loses about 0.09 dB per 1% of drawn C2, so a base of whole units of any size balances the two near 1.25 dB. The second size also makes the step from code 0 to code 1 equal to 1/(7 + a), with a the fixed capacitance in units, which crosses the 13% of tune_step_max once a falls under 0.69. The bases stay at 8 and 16 units. The row is out of reach at code 0 until the fixed capacitance on o and z is cut (bank gate drains, the y pair's and the output buffer's input gates, wiring), and it stands in signoff/pending with the figure of the 8 and 16 units.
