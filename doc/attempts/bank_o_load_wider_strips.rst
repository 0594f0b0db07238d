Capacitance on o: a wider strip pitch in the pass bands
=======================================================

The second attempt spaced the source and drain strips of the bank switches' pass bands twice as far apart (two track pitches in place of one). Every strip of a pass NMOS on o or z runs beside a strip on the unit's plate or on vss, and those sidewalls load o and z whether the bit is open or closed. The first attempt's straps stayed.

The runs were ``signoff sim signoff/dvcc_filter.toml bank --corner tt,slow,fast,hot --samples 0`` on commit 606fa5f, which holds this pitch together with 36.2 um resistors that recentre f0 and do not change the capacitance, with the core, the input switches and the passives extracted.

================================ ============ ============ ============
Figure                           1deb7d9      strapped     606fa5f
================================ ============ ============ ============
bank_o_load at fast              6.33%        6.21%        6.10%
bank_o_load at hot                                         6.10%
bank_o_load at tt                5.72%        5.60%        5.49%
bank_o_load at slow                                        5.00%
bank_z_load at fast              5.52%        5.39%        5.35%
bank_zero at slow                                          267 MHz
================================ ============ ============ ============

The pitch took a further 0.11% off o. The strips of the pass bands are a small part of the load; the rest is the channel wire and the bus tracks of o, and the channel and junctions of the pass NMOS of each closed unit. The pitch was kept.
