Capacitance on o: pass bands over the channels, narrower gates
==============================================================

The third attempt placed the pass bands of the six bank switches in a row just above the array, each over the channel that carries its plate's wire, with those of C1 beside the channel of o (t22, t10, t11, t12, t20, t21 from the left) and the drive bands at both ends. The wire of each plate then runs straight up into its band, and the spines of o from the three C1 bands come down to o's bus track next to them. The channel that carries the three long wires of the C1 bank was widened by 2 um, and the bus tracks were spread by pitches chosen to part o and z from the plates that differ from them at the worst codes. The pass NMOS was cut from 4.5 to 4 um a unit (2 um fingers), which leaves the bank zero at 231 MHz at slow against 200 MHz. R1 and R2 went to 36.5 um to hold f0.

The runs were ``signoff run signoff/dvcc_filter.toml`` on commit c46de3a, with the core, the input switches and the passives extracted.

================================ ============ ============
Figure                           606fa5f      c46de3a
================================ ============ ============
bank_o_load at fast              6.10%        5.34%
bank_o_load at hot               6.10%        5.32%
bank_o_load at tt                5.49%        4.79%
bank_o_load at slow              5.00%        4.36%
bank_z_load at fast              5.35%        4.86%
bank_zero at slow                267 MHz      231 MHz
modes at tt                                   0.980 dB
================================ ============ ============

z met its row. o still misses at fast and hot, at code 6. An AC run of the bank testbench with the load printed by code (tt) reads 62.5 fF on o beyond the drawn C1 at code 0 and 124.5 fF at code 7, so each closed unit adds about 9 fF, which the schematic passives with typed plate loads also gave (8.2 fF a unit), and the 40 fF of fixed wiring on o is what grew. At code 6 and fast, meeting 5% needs about 8 fF, a fifth of o's wiring, off o. By estimate from the channel capacitance of the gate, a narrower gate would take the zero under its row (about 160 MHz at slow) before it did that. The layout was kept, and the row stands in signoff/pending with this figure.
