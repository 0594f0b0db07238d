.. Written by doc/characteristics.py from the CI run of commit b4a4a51. Edit the generator, not this file.

========================================================================================================== ========= ================== ======== ==== ========================== ==============================
Figure                                                                                                     Min       Typ                Max      Unit Limit                      Simulated
========================================================================================================== ========= ================== ======== ==== ========================== ==============================
Low-pass pole frequency at both ends of the temperature range                                              3.993     4.788 to 4.886     5.975    MHz  at least 3.5, at most 6.5  extracted leaves
Low-pass pole quality factor at both ends of the temperature range                                         0.6736    0.6973 to 0.7067   0.7144        at least 0.6, at most 0.85 extracted leaves
Low-pass gain at 100 kHz                                                                                   -0.1303   -0.07959           -0.06442 dB   at least -0.5, at most 0.3 extracted leaves
THD of a 200 mVpp, 500 kHz tone                                                                            -57.86    -57.86             -45.54   dB   at most -40                extracted leaves
Output noise from 10 kHz to 10 MHz                                                                         126.5     126.5              126.5    uV   at most 300                extracted leaves
Low-pass pole frequency in every mismatch sample at 1.08 V, slow, 0 C                                      4.035                        4.125    MHz  at least 3.5, at most 6.5  extracted leaves
Low-pass gain at 100 kHz in every mismatch sample at 1.08 V, slow, 0 C                                     -0.1122                      -0.08308 dB   at least -0.5, at most 0.3 extracted leaves
Output offset against vcm, sigma over mismatch at 1.08 V, slow, 0 C                                        2.065                        2.065    mV   at most 4                  extracted leaves
Supply current                                                                                             679.6     679.6              679.6    uA   at most 750                extracted leaves
On-resistance of each gate that meets a resistor, across the signal swing, against that resistor           0.4548    0.5489             0.9453   %    at most 2                  extracted in_switch
Whole circuit from power-up with its logic: low-pass gain of a 500 kHz tone                                -0.179    -0.08333           -0.06934 dB   at least -0.5, at most 0.3 extracted leaves
Whole circuit stepped through low-pass, band-pass and high-pass: worst tone-gain error                     0.9804    0.9804             0.9804   dB   at most 1                  extracted leaves
Phase margin of the DVCC X-port loop                                                                       55.69     55.69              63.08    deg  at least 45                extracted leaves
Phase margin of the output buffer driving 2 pF                                                             52.01     58.01              68.49    deg  at least 45                extracted leaves
Phase margin of the common-mode follower                                                                   62.26     64.69              67.99    deg  at least 45                extracted leaves
Bias reference settled within 5% after the supply ramp                                                     1.367     1.443              2.005    us   at most 10                 extracted leaves
Start-up branch current after start, against the reference current                                         0.0001444 0.002813           0.1612   %    at most 1                  extracted leaves
Low-pass f0 of the real-number model against the transistors                                               0.1498    0.1812             0.2529   %    at most 3                  model against extracted leaves
Self-checking bench and reset test of the mode logic                                                       0         0                  0             at most 0                  RTL and model in Icarus
Worst setup and hold slack of the routed mode logic                                                        0.1045    0.1045             0.1045   ns   at least 0                 routed netlist
Routing and DRC violations of the mode logic                                                               0         0                  0             at most 0                  routed layout
Highest low-pass gain at out from 50 MHz to 1 GHz, against the vin pin                                     -27.28    -26.77 to -26      -23.13   dB   at most -30                extracted leaves
Error of the DVCC current transfer i(z)/i(x) at 10 MHz                                                     0.5429    0.5605             0.9012   %    at most 2                  extracted leaves
Output conductance of the Z port                                                                           0.9899    1                  2.419    uS   at most 3                  extracted leaves
Z error current in the filter's DC connection, sigma over mismatch at 1.08 V, slow, 0 C                    157                          157      nA   at most 180                extracted leaves
Impedance that input a sees through its switch to vcm, up to 10 MHz, against R2                            3.202     3.4                4.047    %    at most 5                  extracted leaves
Charge from vin to vss through both gates of switch b at once, when its enables swap on one edge           2.91      3.089 to 3.093     3.979    fC   at most 10                 extracted in_switch
Low-pass gain at f0 of the real-number model against the transistors, each read at its own f0              0.0007    0.0007             0.064    dB   at most 0.5                model against extracted leaves
Low-pass f0 of the real-number model against the transistors at code 0                                     0.1085    0.1972             0.2815   %    at most 3                  model against extracted leaves
Low-pass f0 of the real-number model against the transistors at code 7                                     0.1572    0.1777             0.2248   %    at most 3                  model against extracted leaves
Self-checking testbench and reset test on the routed mode logic netlist with the kit's cell models         0         0                  0             at most 0                  routed netlist in Icarus
Largest fall of f0 between adjacent tuning codes                                                           10.93     11.17 to 11.25     11.26    %    at most 13                 extracted leaves
Smallest fall of f0 between adjacent tuning codes, negative where f0 rises                                 6.508     6.603 to 6.638     6.638    %    at least 3                 extracted leaves
f0 of the best tuning code against 4.8 MHz                                                                 0.2416    0.2416 to 1.797    2.277    %    at most 6.5                extracted leaves
Lowest low-pass Q over the tuning codes                                                                    0.6679    0.6915 to 0.7015   0.7078        at least 0.6               extracted leaves
Highest low-pass Q over the tuning codes                                                                   0.6888    0.7122 to 0.7203   0.7315        at most 0.85               extracted leaves
Modes testbench at codes 0 and 7: worst tone-gain error against the ideal at the code's nominal f0         0.998     0.998 to 2.199     2.199    dB   at most 1                  extracted leaves
Codes 4, 0, 7 and 4 under a 500 kHz tone: out within 1% of its settled swing after each change             0.23      0.266              0.298    us   at most 5                  extracted leaves
Notch depth at out below the 100 kHz gain, at codes 0, 4 and 7                                             32.98     32.98 to 53.75     53.75    dB   at least 20                extracted leaves
Capacitance that the passives put on o beyond the drawn C1, worst code, against C1                         4.358     4.795              5.342    %    at most 5                  extracted passives
Capacitance that the passives put on z beyond the drawn C2, worst code, against C2                         3.963     4.365              4.858    %    at most 5                  extracted passives
Worst error of C2/(2 C1) at codes 0, 4 and 7 and of R1/R2, from AC currents between plates held by sources 0.07325   0.08038 to 0.08038 0.08586  %    at most 1                  extracted passives
Zero of the largest bank bit in series with its gate, lowest over vcm - 0.1 V to vcm + 0.1 V               231       965.6              2068     MHz  at least 200               extracted passives
Error of the core's current transfer i(z)/i(x) at 10 MHz, on the extracted core                            0.5428    0.5601             0.9007   %    at most 2                  extracted core
PSRR at 1 MHz                                                                                              22.84     25.12              25.3     dB   at least 30                extracted leaves
Low-pass pole frequency at 1.0 V                                                                           4.056     4.841              5.808    MHz  at least 3.5, at most 6.5  extracted leaves
Whole circuit at 1.0 V: low-pass gain of a 500 kHz tone                                                    -0.2486   -0.11              -0.1094  dB   at least -0.5, at most 0.3 extracted leaves
Area of the drawn core, reported only                                                                      6072                         6072     um2                             core layout
========================================================================================================== ========= ================== ======== ==== ========================== ==============================
