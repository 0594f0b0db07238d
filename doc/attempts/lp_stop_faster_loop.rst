Stop band: a faster X loop
==========================

The stop-band floor of the low-pass falls as the X loop's crossing rises, so the first attempt raised the gm of the y and x pairs. Both tails were widened from 32 um (8 times the reference) to 48 um (12 times) in cells/dvcc.spice::

    XMTA sa pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 ...
    XMTB sb pbias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 ...

The core was simulated from its schematic, because the drawn core keeps the 32 um tails. The runs were ``signoff sim signoff/dvcc_filter.toml ac stab --corner tt,slow,fast --samples 0 --schematic`` and ``signoff sim signoff/dvcc_filter.toml modes supply --corner tt --schematic``, on commit 2881b71 with the tails changed.

=================================== ============ ============
Figure                              32 um tails  48 um tails
=================================== ============ ============
X loop crossing at tt               64 MHz       78 MHz
pm_dvcc, worst corner               62.9 deg     59.1 deg
lp_stop at fast, 110 C              -25.4 dB     -26.8 dB
lp_stop at tt, 0 C                  -27.1 dB     -28.0 dB
lp_q at fast, 110 C                 0.694        0.658
Supply current at tt                653 uA       699 uA
modes, worst tone error             0.72 dB      0.72 dB
=================================== ============ ============

The stop band gained 1.4 dB for 46 uA. Reaching -30 dB this way needs a crossing near twice the present one, which the supply row leaves no room for. The tails stay at 32 um.
