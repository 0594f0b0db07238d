.. Written by doc/characteristics.py from the CI run of commit 0a07e6f. Edit the generator, not this file.

================================================================================================== ========= ================ ======== ==== ========================== ============================
Figure                                                                                             Min       Typ              Max      Unit Limit                      Simulated
================================================================================================== ========= ================ ======== ==== ========================== ============================
Low-pass pole frequency at both ends of the temperature range                                      4.001     4.804 to 4.902   6.003    MHz  at least 3.5, at most 6.5  extracted core
Low-pass pole quality factor at both ends of the temperature range                                 0.6757    0.6991 to 0.7084 0.7163        at least 0.6, at most 0.85 extracted core
Low-pass gain at 100 kHz                                                                           -0.1327   -0.08063         -0.06677 dB   at least -0.5, at most 0.3 extracted core
THD of a 200 mVpp, 500 kHz tone                                                                    -57.95    -57.95           -45.4    dB   at most -40                extracted core
Output noise from 10 kHz to 10 MHz                                                                 127.6     127.6            127.6    uV   at most 300                extracted core
Low-pass pole frequency in every mismatch sample at 1.08 V, slow, 0 C                              4.032                      4.113    MHz  at least 3.5, at most 6.5  extracted core
Low-pass gain at 100 kHz in every mismatch sample at 1.08 V, slow, 0 C                             -0.1057                    -0.08446 dB   at least -0.5, at most 0.3 extracted core
Output offset against vcm, sigma over mismatch at 1.08 V, slow, 0 C                                2.422                      2.422    mV   at most 4                  extracted core
Supply current                                                                                     679.6     679.6            679.6    uA   at most 750                extracted core
On-resistance of each gate that meets a resistor, across the signal swing, against that resistor   0.4487    0.5415           0.9326   %    at most 2                  in_switch schematic
Whole circuit from power-up with its logic: low-pass gain of a 500 kHz tone                        -0.1819   -0.08409         -0.07168 dB   at least -0.5, at most 0.3 extracted core
Whole circuit stepped through low-pass, band-pass and high-pass: worst tone-gain error             0.9333    0.9333           0.9333   dB   at most 1                  extracted core
Phase margin of the DVCC X-port loop                                                               55.17     55.17            62.62    deg  at least 45                extracted core
Phase margin of the output buffer driving 2 pF                                                     52.01     58               68.49    deg  at least 45                extracted core
Phase margin of the common-mode follower                                                           62.43     64.84            68.12    deg  at least 45                extracted core
Bias reference settled within 5% after the supply ramp                                             1.368     1.443            2.005    us   at most 10                 extracted core
Start-up branch current after start, against the reference current                                 0.0001444 0.002813         0.1612   %    at most 1                  extracted core
Low-pass f0 of the real-number model against the transistors                                       0.1477    0.1846           0.2504   %    at most 3                  model against extracted core
Self-checking bench and reset test of the mode logic                                               0         0                0             at most 0                  RTL and model in Icarus
Worst setup and hold slack of the routed mode logic                                                0.1045    0.1045           0.1045   ns   at least 0                 routed netlist
Routing and DRC violations of the mode logic                                                       0         0                0             at most 0                  routed layout
Highest low-pass gain at out from 50 MHz to 1 GHz, against the vin pin                             -27.28    -26.74 to -25.98 -23.12   dB   at most -30                extracted core
Error of the DVCC current transfer i(z)/i(x) at 10 MHz                                             0.5432    0.5609           0.9015   %    at most 2                  extracted core
Output conductance of the Z port                                                                   0.989     0.9993           2.415    uS   at most 3                  extracted core
Z error current in the filter's DC connection, sigma over mismatch at 1.08 V, slow, 0 C            157                        157      nA   at most 180                extracted core
Impedance that input a sees through its switch to vcm, up to 10 MHz, against R2                    3.159     3.354            3.993    %    at most 5                  extracted core
Charge from vin to vss through both gates of switch b at once, when its enables swap on one edge   0.8447    0.9113           1.698    fC   at most 10                 in_switch schematic
Low-pass gain at f0 of the real-number model against the transistors, each read at its own f0      0.0027    0.0027           0.0625   dB   at most 0.5                model against extracted core
Low-pass f0 of the real-number model against the transistors at code 0                             0.114     0.195            0.284    %    at most 3                  model against extracted core
Low-pass f0 of the real-number model against the transistors at code 7                             0.1565    0.1765           0.222    %    at most 3                  model against extracted core
Self-checking testbench and reset test on the routed mode logic netlist with the kit's cell models 0         0                0             at most 0                  routed netlist in Icarus
Largest fall of f0 between adjacent tuning codes                                                   10.81     11.05 to 11.14   11.15    %    at most 13                 extracted core
Smallest fall of f0 between adjacent tuning codes, negative where f0 rises                         6.558     6.647 to 6.685   6.686    %    at least 3                 extracted core
f0 of the best tuning code against 4.8 MHz                                                         0.0899    0.0899 to 2.122  2.122    %    at most 6.5                extracted core
Lowest low-pass Q over the tuning codes                                                            0.6695    0.6928 to 0.7027 0.7091        at least 0.6               extracted core
Highest low-pass Q over the tuning codes                                                           0.691     0.7142 to 0.7221 0.7336        at most 0.85               extracted core
Modes testbench at codes 0 and 7: worst tone-gain error against the ideal at the code's nominal f0 0.9238    0.9238 to 1.948  1.948    dB   at most 1                  extracted core
Codes 4, 0, 7 and 4 under a 500 kHz tone: out within 1% of its settled swing after each change     0.228     0.266            0.296    us   at most 5                  extracted core
Notch depth at out below the 100 kHz gain, at codes 0, 4 and 7                                     32.88     32.88 to 55.27   55.27    dB   at least 20                extracted core
Capacitance that the passives put on o beyond the drawn C1, worst code, against C1                 2.732     3.057            3.461    %    at most 5                  passives schematic
Capacitance that the passives put on z beyond the drawn C2, worst code, against C2                 2.524     2.832            3.215    %    at most 5                  passives schematic
Zero of the largest bank bit in series with its gate, lowest over vcm - 0.1 V to vcm + 0.1 V       276.2     1134             2410     MHz  at least 200               passives schematic
Error of the core's current transfer i(z)/i(x) at 10 MHz, on the extracted core                    0.543     0.5605           0.901    %    at most 2                  extracted core
PSRR at 1 MHz                                                                                      22.85     25.13            25.31    dB   at least 30                extracted core
Low-pass pole frequency at 1.0 V                                                                   4.064     4.857            5.837    MHz  at least 3.5, at most 6.5  extracted core
Whole circuit at 1.0 V: low-pass gain of a 500 kHz tone                                            -0.2523   -0.1111          -0.1101  dB   at least -0.5, at most 0.3 extracted core
Area of the drawn core, reported only                                                              6072                       6072     um2                             core layout
================================================================================================== ========= ================ ======== ==== ========================== ============================
