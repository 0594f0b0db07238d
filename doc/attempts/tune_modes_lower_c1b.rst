Tuned modes at code 0: a smaller C1b
====================================

The second attempt lowered C1b by a further 4% from the sizes of the first, which raises f0 at every code by 1 to 2% and Q by 3 to 4%. This is commit e33e607::

    .param r_length=37u unit_side=11.39u c1b_side=28.92u c2b_side=43.60u

The runs were ``signoff sim signoff/dvcc_filter.toml modes --corner tt --samples 0 --at code=N`` for codes 0, 4 and 7, and the notch testbench at tt at the same codes, with the core extracted.

======================== ===========
Figure                   e33e607
======================== ===========
tune_modes at code 0     0.83 dB
modes at code 4          0.64 dB
tune_modes at code 7     0.62 dB
Notch depth, codes 0-7   16 to 27 dB
======================== ===========

The tones met the row, but C2b/C1b was 2.27 in area, so C2 = 2 C1 no longer held at any code and the notch lost its depth. The bases were also no whole number of units, so the ratio of base to bank did not rest on unit matching. The sizes were not kept.
