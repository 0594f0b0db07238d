Model records
=============

This file is written by ``make model-records`` (model/records.py), here on commit 1e59d92. Edit the generator, not this file.

The records run the real-number model at 1.2 V with the parameters that the model testbench derived from the typical block runs, a cubic term set from the distortion testbench (-57.7 dB at 200 mVpp) and output noise set from the noise testbench (128 uVrms). All three testbenches ran at tt, with the core from its extracted layout and the other blocks as schematics. The figures below are model figures, not transistor figures.

Parameters: F0_HZ 5.027e+06, Q 0.7052, GAIN 0.9908, F_BUF_HZ 1.186e+08, OFFSET_V -0.0006659, FLOOR 0.04785, K3 0.5203, NOISE_V 0.0001281.

Low-pass linearity at 500 kHz
-----------------------------

The input sits at vdd/3, so the output clips at vss above 0.8 Vpp. The model's noise is off here.

========== ========= =========
Input Vpp  Gain (dB) THD (dB)
========== ========= =========
0.010      -0.082    -109.8
0.020      -0.083    -97.7
0.050      -0.084    -81.8
0.100      -0.091    -69.8
0.200      -0.116    -57.7
0.400      -0.219    -45.5
0.600      -0.393    -38.3
0.700      -0.507    -35.5
0.800      -0.642    -33.1
0.900      -0.797    -30.9
========== ========= =========

Output spectrum
---------------

One 200 mVpp tone at 500 kHz, 1,048,576 samples at 1 ns, Blackman-Harris window, noise from 10 kHz to 10 MHz.

========== =========
Figure     Value
========== =========
Tone       98.7 mVpk
THD        -57.3 dB
SFDR       57.3 dB
Noise      122 uVrms
SNR        55.1 dB
========== =========

Mode changes under signal
-------------------------

A 100 mVpp tone at 2 MHz runs while the mode steps through every ordered pair. The peak is the largest deviation of out from vcm in the 6 us after the change, and the tone is read over the next 4 us. Every visit to a mode settled to the same tone within 0.023 dB.

========== ========== ========== ===========
From       To         Peak (mV)  Tone (mVpk)
========== ========== ========== ===========
low-pass   band-pass  231.9      27.4
band-pass  high-pass  383.8      7.7
high-pass  notch      42.0       41.0
notch      low-pass   302.8      48.7
low-pass   high-pass  366.8      7.7
high-pass  band-pass  388.1      27.4
band-pass  notch      384.7      41.0
notch      high-pass  44.7       7.7
high-pass  low-pass   339.9      48.8
low-pass   notch      367.6      41.0
notch      band-pass  354.4      27.4
band-pass  low-pass   280.5      48.7
========== ========== ========== ===========
