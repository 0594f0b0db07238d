.. Written by doc/characteristics.py from the CI run of commit bfd3250. Edit the generator, not this file.

================================================================================================ ========= ================ ======== ==== ========================== ============================
Figure                                                                                           Min       Typ              Max      Unit Limit                      Simulated
================================================================================================ ========= ================ ======== ==== ========================== ============================
Low-pass pole frequency at both ends of the temperature range                                    3.997     4.814 to 4.913   6.038    MHz  at least 3.5, at most 6.5  extracted core
Low-pass pole quality factor at both ends of the temperature range                               0.6797    0.7031 to 0.7124 0.721         at least 0.6, at most 0.85 extracted core
Low-pass gain at 100 kHz                                                                         -0.1297   -0.08048         -0.05954 dB   at least -0.5, at most 0.3 extracted core
THD of a 200 mVpp, 500 kHz tone                                                                  -57.72    -57.72           -45.32   dB   at most -40                extracted core
Output noise from 10 kHz to 10 MHz                                                               128.1     128.1            128.1    uV   at most 300                extracted core
Low-pass pole frequency in every mismatch sample at 1.08 V, slow, 0 C                            4.009                      4.144    MHz  at least 3.5, at most 6.5  extracted core
Low-pass gain at 100 kHz in every mismatch sample at 1.08 V, slow, 0 C                           -0.1077                    -0.08399 dB   at least -0.5, at most 0.3 extracted core
Output offset against vcm, sigma over mismatch at 1.08 V, slow, 0 C                              2.156                      2.156    mV   at most 4                  extracted core
Supply current                                                                                   679.6     679.6            679.6    uA   at most 750                extracted core
On-resistance of each gate that meets a resistor, across the signal swing, against that resistor 0.4487    0.5415           0.9326   %    at most 2                  in_switch schematic
Whole circuit from power-up with its logic: low-pass gain of a 500 kHz tone                      -0.1787   -0.08312         -0.06402 dB   at least -0.5, at most 0.3 extracted core
Whole circuit stepped through low-pass, band-pass and high-pass: worst tone-gain error           0.8069    0.8069           0.8069   dB   at most 1                  extracted core
Phase margin of the DVCC X-port loop                                                             55.17     55.17            62.57    deg  at least 45                extracted core
Phase margin of the output buffer driving 2 pF                                                   52.01     58               68.49    deg  at least 45                extracted core
Phase margin of the common-mode follower                                                         62.43     64.84            68.12    deg  at least 45                extracted core
Bias reference settled within 5% after the supply ramp                                           1.367     1.443            2.006    us   at most 10                 extracted core
Start-up branch current after start, against the reference current                               0.0001444 0.002813         0.1612   %    at most 1                  extracted core
Low-pass f0 of the real-number model against the transistors                                     0.1457    0.1787           0.2417   %    at most 3                  model against extracted core
Self-checking bench and reset test of the mode logic                                             0         0                0             at most 0                  RTL and model in Icarus
Worst setup and hold slack of the routed mode logic                                              0.11      0.11             0.11     ns   at least 0                 routed netlist
Routing and DRC violations of the mode logic                                                     0         0                0             at most 0                  routed layout
Highest low-pass gain at out from 50 MHz to 1 GHz, against the vin pin                           -27.25    -26.68 to -25.92 -23.03   dB   at most -30                extracted core
Error of the DVCC current transfer i(z)/i(x) at 10 MHz                                           0.5432    0.5609           0.9015   %    at most 2                  extracted core
Output conductance of the Z port                                                                 0.989     0.9993           2.415    uS   at most 3                  extracted core
Z error current in the filter's DC connection, sigma over mismatch at 1.08 V, slow, 0 C          157                        157      nA   at most 180                extracted core
Impedance that input a sees through its switch to vcm, up to 10 MHz, against R2                  3.159     3.354            3.993    %    at most 5                  extracted core
Charge from vin to vss through both gates of switch b at once, when its enables swap on one edge 0.8218    0.8954           1.699    fC   at most 10                 in_switch schematic
Low-pass gain at f0 of the real-number model against the transistors, each read at its own f0    0.0012    0.0012           0.0583   dB   at most 0.5                model against extracted core
Error of the core's current transfer i(z)/i(x) at 10 MHz, on the extracted core                  0.543     0.5605           0.901    %    at most 2                  extracted core
PSRR at 1 MHz                                                                                    22.79     25.04            25.19    dB   at least 30                extracted core
Low-pass pole frequency at 1.0 V                                                                 4.056     4.863            5.862    MHz  at least 3.5, at most 6.5  extracted core
Whole circuit at 1.0 V: low-pass gain of a 500 kHz tone                                          -0.2494   -0.1101          -0.1085  dB   at least -0.5, at most 0.3 extracted core
Area of the drawn core, reported only                                                            6072                       6072     um2                             core layout
================================================================================================ ========= ================ ======== ==== ========================== ============================
