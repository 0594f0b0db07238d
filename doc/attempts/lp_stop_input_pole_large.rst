Stop band: a large pole in the input path
=========================================

The third attempt repeated the split of R2 with a 46 um cap_cmim at the midpoint (3.2 pF, a pole near 20 MHz), which is the smallest capacitor that met the row at every corner. The runs and the commit were those of the second attempt, and the figures without the change again come from the CI run named in the README.

============================== ============ ============
Figure                         Without      With 3.2 pF
============================== ============ ============
lp_stop at fast, 110 C         -25.0 dB     -33.6 dB
lp_stop at tt, 110 C           -25.7 dB     -35.8 dB
lp_f0 at slow, 110 C           4.00 MHz     3.28 MHz
lp_f0 at tt, 0 C               4.91 MHz     4.03 MHz
modes, worst tone error        0.85 dB      2.91 dB
============================== ============ ============

The stop band was met, but lp_f0 fell below its 3.5 MHz floor at slow and the modes row failed by nearly 2 dB. Shortening R2 and R1 to bring f0 back also shortens the pole's time constant, and it moves the band-pass and high-pass tones off their ideal values, because those modes share the denominator. The change was not kept, and lp_stop stays pending with the figures of the drawn core.
