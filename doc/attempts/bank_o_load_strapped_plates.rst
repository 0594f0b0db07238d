Capacitance on o: top plates strapped on TopMetal1
==================================================

The first drawing of the passives (commit 1deb7d9) took every unit's top plate out of the array on its own island and channel wire, and the bank rows read 6.33% of C1 on o and 5.52% of C2 on z at fast, against 5%. Most of the load on o beyond the drawn C1 was wiring: channel wires beside the bottom-plate rims of the neighbouring columns, and bus tracks above the array.

The first attempt joined the units of one net that sit above each other in a column with a TopMetal1 strap over the two plates, which crosses only the row gap, bridged the two halves of o over the centre unit (t10) on TopMetal1, and took each joined group out of the array once, from its top unit. The switch bands and the bus tracks were put in the order of the channels, so that the wires of o and z cross fewer others.

The runs were ``signoff sim signoff/dvcc_filter.toml bank --corner tt,fast --samples 0`` and ``signoff sim signoff/dvcc_filter.toml modes --corner tt --samples 0`` on the working tree that then became commit 606fa5f, with the core, the input switches and the passives extracted.

================================ ============ ============
Figure                           1deb7d9      strapped
================================ ============ ============
bank_o_load at fast              6.33%        6.21%
bank_o_load at tt                5.72%        5.60%
bank_z_load at fast              5.52%        5.39%
bank_z_load at tt                4.96%        4.82%
modes at tt                                   1.294 dB
================================ ============ ============

One exit a group shortened the channel wires, but the bus tracks and the pass bands' strips stayed, and the row moved by 0.12%. The straps were kept. modes read 1.294 dB, as f0 fell with the added load; commit 606fa5f recentres f0 with 36.2 um resistors (modes 1.014 dB at tt).
