Model records
=============

This file is written by ``make model-records`` (model/records.py), here on commit bc061ba. Edit the generator, not this file.

The records run the real-number model at 1.2 V with the parameters that the model testbench derived from the typical block runs, a cubic term set from the distortion testbench (-58.0 dB at 200 mVpp) and output noise set from the noise testbench (128 uVrms). All three testbenches ran at tt, with the core from its extracted layout and the other blocks as schematics. The figures below are model figures, not transistor figures.

Parameters: F0_HZ 5.017e+06, Q 0.7011, GAIN 0.9908, F_BUF_HZ 1.186e+08, OFFSET_V -0.0006661, FLOOR 0.04748, F0_RATIO_0 1.456, F0_RATIO_1 1.306, F0_RATIO_2 1.185, F0_RATIO_3 1.084, F0_RATIO_5 0.927, F0_RATIO_6 0.8642, F0_RATIO_7 0.8092, Q_RATIO_0 1.018, Q_RATIO_1 1.009, Q_RATIO_2 1.003, Q_RATIO_3 0.9991, Q_RATIO_5 0.9925, Q_RATIO_6 0.9905, Q_RATIO_7 0.9897, FLOOR_RATIO_0 1.465, FLOOR_RATIO_1 1.311, FLOOR_RATIO_2 1.186, FLOOR_RATIO_3 1.084, FLOOR_RATIO_5 0.9267, FLOOR_RATIO_6 0.864, FLOOR_RATIO_7 0.8087, K3 0.5064, NOISE_V 0.0001276.

Low-pass linearity at 500 kHz
-----------------------------

The input sits at vdd/3, so the output clips at vss above 0.8 Vpp. The model's noise is off here.

========== ========= =========
Input Vpp  Gain (dB) THD (dB)
========== ========= =========
0.010      -0.083    -110.0
0.020      -0.084    -98.0
0.050      -0.085    -82.0
0.100      -0.092    -70.0
0.200      -0.116    -57.9
0.400      -0.216    -45.8
0.600      -0.385    -38.6
0.700      -0.497    -35.8
0.800      -0.627    -33.3
0.900      -0.778    -31.1
========== ========= =========

Output spectrum
---------------

One 200 mVpp tone at 500 kHz, 1,048,576 samples at 1 ns, Blackman-Harris window, noise from 10 kHz to 10 MHz.

========== =========
Figure     Value
========== =========
Tone       98.7 mVpk
THD        -57.5 dB
SFDR       57.6 dB
Noise      122 uVrms
SNR        55.2 dB
========== =========

Mode changes under signal
-------------------------

A 100 mVpp tone at 2 MHz runs while the mode steps through every ordered pair. The peak is the largest deviation of out from vcm in the 6 us after the change, and the tone is read over the next 4 us. Every visit to a mode settled to the same tone within 0.022 dB.

========== ========== ========== ===========
From       To         Peak (mV)  Tone (mVpk)
========== ========== ========== ===========
low-pass   band-pass  229.8      27.3
band-pass  high-pass  384.8      7.7
high-pass  notch      41.9       40.9
notch      low-pass   303.8      48.6
low-pass   high-pass  368.1      7.8
high-pass  band-pass  389.4      27.3
band-pass  notch      385.7      40.9
notch      high-pass  44.6       7.7
high-pass  low-pass   341.0      48.7
low-pass   notch      368.9      40.9
notch      band-pass  355.3      27.3
band-pass  low-pass   278.6      48.6
========== ========== ========== ===========
