.. Written by doc/characteristics.py from the CI run of commit 4cd80b0. Edit the generator, not this file.

================================================================================================ ========= ================ ======== ==== ========================== ============================
Figure                                                                                           Min       Typ              Max      Unit Limit                      Simulated
================================================================================================ ========= ================ ======== ==== ========================== ============================
Low-pass pole frequency at both ends of the temperature range                                    4.001     4.818 to 4.914   6.04     MHz  at least 3.5, at most 6.5  extracted core
Low-pass pole quality factor at both ends of the temperature range                               0.694     0.7102 to 0.7184 0.7234        at least 0.6, at most 0.85 extracted core
Low-pass gain at 100 kHz                                                                         -0.1217   -0.08803         -0.08803 dB   at least -0.5, at most 0.3 extracted core
THD of a 200 mVpp, 500 kHz tone                                                                  -56.6     -56.6            -47.29   dB   at most -40                extracted core
Output noise from 10 kHz to 10 MHz                                                               136.1     136.1            136.1    uV   at most 300                extracted core
Low-pass pole frequency in every mismatch sample at 1.08 V, slow, 0 C                            4.016                      4.123    MHz  at least 3.5, at most 6.5  extracted core
Low-pass gain at 100 kHz in every mismatch sample at 1.08 V, slow, 0 C                           -0.1002                    -0.08601 dB   at least -0.5, at most 0.3 extracted core
Output offset against vcm, sigma over mismatch at 1.08 V, slow, 0 C                              2.517                      2.517    mV   at most 4                  extracted core
Supply current                                                                                   653.3     653.3            653.3    uA   at most 750                extracted core
On-resistance of each gate that meets a resistor, across the signal swing, against that resistor 0.4487    0.5415           0.9326   %    at most 2                  extracted core
Whole circuit from power-up with its logic: low-pass gain of a 500 kHz tone                      -0.1535   -0.09688         -0.09688 dB   at least -0.5, at most 0.3 extracted core
Whole circuit stepped through low-pass, band-pass and high-pass: worst tone-gain error           0.8595    0.8595           0.8595   dB   at most 1                  extracted core
Phase margin of the DVCC X-port loop                                                             60.49     60.49            65.5     deg  at least 45                extracted core
Phase margin of the output buffer driving 2 pF                                                   52.01     58.01            68.49    deg  at least 45                extracted core
Phase margin of the common-mode follower                                                         62.58     65               68.26    deg  at least 45                extracted core
Bias reference settled within 5% after the supply ramp                                           1.412     1.495            1.729    us   at most 10                 extracted core
Start-up branch current after start, against the reference current                               0.0001444 0.002813         0.1612   %    at most 1                  extracted core
Low-pass f0 of the real-number model against the transistors                                     0.1921    0.8196           1.576    %    at most 3                  model against extracted core
Self-checking bench and reset test of the mode logic                                             0         0                0             at most 0                  RTL and model in Icarus
Worst setup and hold slack of the routed mode logic                                              0.11      0.11             0.11     ns   at least 0                 routed netlist
Routing and DRC violations of the mode logic                                                     0         0                0             at most 0                  routed layout
Highest low-pass gain at out from 50 MHz to 1 GHz, against the vin pin                           -27.11    -26.62 to -25.72 -24.99   dB   at most -30                extracted core
Error of the DVCC current transfer i(z)/i(x) at 10 MHz                                           0.5674    0.5926           0.7906   %    at most 2                  extracted core
Output conductance of the Z port                                                                 0.9441    1.073            2.317    uS   at most 3                  extracted core
Z error current in the filter's DC connection, sigma over mismatch at 1.08 V, slow, 0 C          178.4                      178.4    nA   at most 180                extracted core
Impedance that input a sees through its switch to vcm, up to 10 MHz, against R2                  3.16      3.354            3.983    %    at most 5                  extracted core
Error of the core's current transfer i(z)/i(x) at 10 MHz, on the extracted core                  0.5677    0.5922           0.79     %    at most 2                  extracted core
PSRR at 1 MHz                                                                                    24.04     25.12            25.34    dB   at least 30                extracted core
Low-pass pole frequency at 1.0 V                                                                 4.055     4.862            5.879    MHz  at least 3.5, at most 6.5  extracted core
Whole circuit at 1.0 V: low-pass gain of a 500 kHz tone                                          -0.3856   -0.1378          -0.1081  dB   at least -0.5, at most 0.3 extracted core
Area of the drawn core, reported only                                                            5710                       5710     um2                             core layout
================================================================================================ ========= ================ ======== ==== ========================== ============================
