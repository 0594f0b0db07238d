Model records
=============

This file is written by ``make model-records`` (model/records.py), here on commit abc226a. Edit the generator, not this file.

The records run the real-number model at 1.2 V with the parameters that the model testbench derived from the typical block runs, a cubic term set from the distortion testbench (-57.5 dB at 200 mVpp) and output noise set from the noise testbench (129 uVrms). All three testbenches ran at tt, with the core from its extracted layout and the other blocks as schematics. The figures below are model figures, not transistor figures.

Parameters: F0_HZ 5.006e+06, Q 0.7017, GAIN 0.9907, F_BUF_HZ 9.929e+07, OFFSET_V -0.0004223, FLOOR 0.04805, F0_RATIO_0 1.446, F0_RATIO_1 1.297, F0_RATIO_2 1.18, F0_RATIO_3 1.08, F0_RATIO_5 0.9267, F0_RATIO_6 0.8657, F0_RATIO_7 0.811, Q_RATIO_0 1.019, Q_RATIO_1 1.011, Q_RATIO_2 1.003, Q_RATIO_3 0.9997, Q_RATIO_5 0.9937, Q_RATIO_6 0.9895, Q_RATIO_7 0.9902, FLOOR_RATIO_0 1.452, FLOOR_RATIO_1 1.299, FLOOR_RATIO_2 1.18, FLOOR_RATIO_3 1.081, FLOOR_RATIO_5 0.9276, FLOOR_RATIO_6 0.8649, FLOOR_RATIO_7 0.8114, K3 0.5355, NOISE_V 0.0001294.

Low-pass linearity at 500 kHz
-----------------------------

The input sits at vdd/3, so the output clips at vss above 0.8 Vpp. The model's noise is off here.

========== ========= =========
Input Vpp  Gain (dB) THD (dB)
========== ========= =========
0.010      -0.085    -109.5
0.020      -0.085    -97.5
0.050      -0.087    -81.5
0.100      -0.093    -69.5
0.200      -0.120    -57.4
0.400      -0.225    -45.3
0.600      -0.404    -38.1
0.700      -0.522    -35.3
0.800      -0.661    -32.8
0.900      -0.821    -30.6
========== ========= =========

Output spectrum
---------------

One 200 mVpp tone at 500 kHz, 1,048,576 samples at 1 ns, Blackman-Harris window, noise from 10 kHz to 10 MHz.

========== =========
Figure     Value
========== =========
Tone       98.6 mVpk
THD        -57.0 dB
SFDR       57.1 dB
Noise      124 uVrms
SNR        55.0 dB
========== =========

Mode changes under signal
-------------------------

A 100 mVpp tone at 2 MHz runs while the mode steps through every ordered pair. The peak is the largest deviation of out from vcm in the 6 us after the change, and the tone is read over the next 4 us. Every visit to a mode settled to the same tone within 0.033 dB.

========== ========== ========== ===========
From       To         Peak (mV)  Tone (mVpk)
========== ========== ========== ===========
low-pass   band-pass  243.8      27.4
band-pass  high-pass  328.1      7.8
high-pass  notch      41.4       40.9
notch      low-pass   299.4      48.6
low-pass   high-pass  236.9      7.8
high-pass  band-pass  313.1      27.4
band-pass  notch      326.8      40.9
notch      high-pass  33.6       7.8
high-pass  low-pass   267.7      48.6
low-pass   notch      235.2      40.9
notch      band-pass  343.6      27.4
band-pass  low-pass   206.5      48.6
========== ========== ========== ===========
