Stop band: a small pole in the input path
=========================================

The second attempt split R2 into two halves and placed a cap_cmim from the midpoint to vss, so the current that input a sends into x falls above the pole. Only the low-pass and notch paths pass through R2, so band-pass and high-pass keep their shape. The change to cells/filter.spice was::

    .param ... cm_side=30u
    XR2a na m2 vss rppd w=1u l={r_length/2}
    XR2b m2 x vss rppd w=1u l={r_length/2}
    XCM m2 vss cap_cmim w={cm_side} l={cm_side}

A 30 um square gives 1.35 pF, a pole near 47 MHz with the two 5 kOhm halves in parallel. The runs were ``signoff sim signoff/dvcc_filter.toml ac --corner tt,slow,fast --samples 0`` and ``signoff sim signoff/dvcc_filter.toml modes --corner tt``, on the extracted core of commit a6f0fb2 with the change. The figures without it come from the CI run named in the README, whose circuit is the same.

============================== ============ ============
Figure                         Without      With 1.35 pF
============================== ============ ============
lp_stop at fast, 110 C         -25.0 dB     -28.1 dB
lp_stop at slow, 0 C           -27.1 dB     -31.8 dB
lp_f0 at slow, 110 C           4.00 MHz     3.64 MHz
lp_f0 at fast, 0 C             6.04 MHz     5.49 MHz
modes, worst tone error        0.85 dB      1.66 dB
============================== ============ ============

The pole also takes 0.9 dB from the low-pass tone at twice f0, which the modes row compares with an ideal second-order response. The row was missed, so the change was not kept.
