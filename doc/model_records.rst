Model records
=============

This file is written by ``make model-records`` (model/records.py), here on commit f70e5ab. Edit the generator, not this file.

The records run the real-number model at 1.2 V with the parameters that the model testbench derived from the typical block runs, a cubic term set from the distortion testbench (-56.6 dB at 200 mVpp) and output noise set from the noise testbench (136 uVrms). All three testbenches ran at tt, with the core from its extracted layout and the other blocks as schematics. The figures below are model figures, not transistor figures.

Parameters: F0_HZ 5.063e+06, Q 0.6947, GAIN 0.9891, F_BUF_HZ 1.186e+08, OFFSET_V -0.0006608, FLOOR 0.04677, K3 0.5913, NOISE_V 0.0001361.

Low-pass linearity at 500 kHz
-----------------------------

The input sits at vdd/3, so the output clips at vss above 0.8 Vpp. The model's noise is off here.

========== ========= =========
Input Vpp  Gain (dB) THD (dB)
========== ========= =========
0.010      -0.100    -108.7
0.020      -0.100    -96.6
0.050      -0.102    -80.7
0.100      -0.109    -68.7
0.200      -0.138    -56.6
0.400      -0.255    -44.4
0.600      -0.453    -37.2
0.700      -0.584    -34.4
0.800      -0.738    -31.9
0.900      -0.916    -29.7
========== ========= =========

Output spectrum
---------------

One 200 mVpp tone at 500 kHz, 1,048,576 samples at 1 ns, Blackman-Harris window, noise from 10 kHz to 10 MHz.

========== =========
Figure     Value
========== =========
Tone       98.4 mVpk
THD        -56.2 dB
SFDR       56.3 dB
Noise      130 uVrms
SNR        54.6 dB
========== =========

Mode changes under signal
-------------------------

A 100 mVpp tone at 2 MHz runs while the mode steps through every ordered pair. The peak is the largest deviation of out from vcm in the 6 us after the change, and the tone is read over the next 4 us. Every visit to a mode settled to the same tone within 0.023 dB.

========== ========== ========== ===========
From       To         Peak (mV)  Tone (mVpk)
========== ========== ========== ===========
low-pass   band-pass  224.9      26.7
band-pass  high-pass  377.3      7.6
high-pass  notch      41.9       40.9
notch      low-pass   299.9      48.4
low-pass   high-pass  361.4      7.6
high-pass  band-pass  381.7      26.7
band-pass  notch      378.1      40.9
notch      high-pass  44.5       7.6
high-pass  low-pass   335.8      48.5
low-pass   notch      362.2      40.9
notch      band-pass  349.7      26.7
band-pass  low-pass   272.4      48.4
========== ========== ========== ===========
