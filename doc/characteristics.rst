.. Written by doc/characteristics.py from the CI run of commit abc226a. Edit the generator, not this file.

========================================================================================================== ========= ================== ======== ==== ========================== ==============================
Figure                                                                                                     Min       Typ                Max      Unit Limit                      Simulated
========================================================================================================== ========= ================== ======== ==== ========================== ==============================
Low-pass pole frequency at both ends of the temperature range                                              3.964     4.766 to 4.867     5.958    MHz  at least 3.5, at most 6.5  extracted leaves
Low-pass pole quality factor at both ends of the temperature range                                         0.6792    0.703 to 0.7123    0.7217        at least 0.6, at most 0.85 extracted leaves
Low-pass gain at 100 kHz                                                                                   -0.1396   -0.08193           -0.07559 dB   at least -0.5, at most 0.3 extracted leaves
THD of a 200 mVpp, 500 kHz tone                                                                            -57.47    -57.47             -44.86   dB   at most -40                extracted leaves
Output noise from 10 kHz to 10 MHz                                                                         129.4     129.4              129.4    uV   at most 300                extracted leaves
Low-pass pole frequency in every mismatch sample at 1.08 V, slow, 0 C                                      3.995                        4.072    MHz  at least 3.5, at most 6.5  extracted leaves
Low-pass gain at 100 kHz in every mismatch sample at 1.08 V, slow, 0 C                                     -0.1072                      -0.08658 dB   at least -0.5, at most 0.3 extracted leaves
Output offset against vcm, sigma over mismatch at 1.08 V, slow, 0 C                                        2.093                        2.093    mV   at most 4                  extracted leaves
Supply current                                                                                             571.8     571.8              571.8    uA   at most 750                extracted leaves
On-resistance of each gate that meets a resistor, across the signal swing, against that resistor           0.4548    0.5489             0.9453   %    at most 2                  extracted in_switch
Whole circuit from power-up with its logic: low-pass gain of a 500 kHz tone                                -0.197    -0.0867            -0.08618 dB   at least -0.5, at most 0.3 extracted leaves
Whole circuit stepped through low-pass, band-pass and high-pass: worst tone-gain error                     0.9643    0.9643             0.9643   dB   at most 1                  extracted leaves
Phase margin of the DVCC X-port loop                                                                       55.54     55.54              63.07    deg  at least 45                extracted leaves
Phase margin of the output buffer driving 2 pF                                                             56.91     62.77              70.19    deg  at least 45                extracted leaves
Phase margin of the common-mode follower                                                                   62.96     65.58              68.99    deg  at least 45                extracted leaves
Bias reference settled within 5% after the supply ramp                                                     1.416     1.478              2.014    us   at most 10                 extracted leaves
Start-up branch current after start, against the reference current                                         0.0001445 0.002813           0.1616   %    at most 1                  extracted leaves
Low-pass f0 of the real-number model against the transistors                                               0.1222    0.1531             0.2081   %    at most 3                  model against extracted leaves
Self-checking bench and reset test of the mode logic                                                       0         0                  0             at most 0                  RTL and model in Icarus
Worst setup and hold slack of the routed mode logic                                                        0.0965    0.0965             0.0965   ns   at least 0                 routed netlist
Routing and DRC violations of the mode logic                                                               0         0                  0             at most 0                  routed layout
Highest low-pass gain at out from 50 MHz to 1 GHz, against the vin pin                                     -27.36    -26.64 to -25.95   -23.06   dB   at most -30                extracted leaves
Error of the DVCC current transfer i(z)/i(x) at 10 MHz                                                     0.5576    0.5759             0.922    %    at most 2                  extracted leaves
Output conductance of the Z port                                                                           0.99      0.9998             2.411    uS   at most 3                  extracted leaves
Z error current in the filter's DC connection, sigma over mismatch at 1.08 V, slow, 0 C                    167                          167      nA   at most 180                extracted leaves
Impedance that input a sees through its switch to vcm, up to 10 MHz, against R2                            3.269     3.379              4.089    %    at most 5                  extracted leaves
Charge from vin to vss through both gates of switch b at once, when its enables swap on one edge           2.91      3.089 to 3.093     3.979    fC   at most 10                 extracted in_switch
Low-pass gain at f0 of the real-number model against the transistors, each read at its own f0              0.0052    0.0052             0.0621   dB   at most 0.5                model against extracted leaves
Low-pass f0 of the real-number model against the transistors at code 0                                     0.0553    0.1467             0.2118   %    at most 3                  model against extracted leaves
Low-pass f0 of the real-number model against the transistors at code 7                                     0.1433    0.1544             0.1901   %    at most 3                  model against extracted leaves
Self-checking testbench and reset test on the routed mode logic netlist with the kit's cell models         0         0                  0             at most 0                  routed netlist in Icarus
Largest fall of f0 between adjacent tuning codes                                                           10.83     11.07 to 11.15     11.18    %    at most 13                 extracted leaves
Smallest fall of f0 between adjacent tuning codes, negative where f0 rises                                 6.466     6.572 to 6.601     6.601    %    at least 3                 extracted leaves
f0 of the best tuning code against 4.8 MHz                                                                 0.184     0.7134 to 1.387    3.078    %    at most 6.5                extracted leaves
Lowest low-pass Q over the tuning codes                                                                    0.6727    0.6965 to 0.7064   0.7142        at least 0.6               extracted leaves
Highest low-pass Q over the tuning codes                                                                   0.696     0.7196 to 0.7275   0.7407        at most 0.85               extracted leaves
Modes testbench at codes 0 and 7: worst tone-gain error against the ideal at the code's nominal f0         0.9754    0.9754 to 2.195    2.195    dB   at most 1                  extracted leaves
Codes 4, 0, 7 and 4 under a 500 kHz tone: out within 1% of its settled swing after each change             0.228     0.266              0.296    us   at most 5                  extracted leaves
Notch depth at out below the 100 kHz gain, at codes 0, 4 and 7                                             33.01     33.01 to 52.72     52.72    dB   at least 20                extracted leaves
Capacitance that the passives put on o beyond the drawn C1, worst code, against C1                         4.358     4.795              5.342    %    at most 5                  extracted passives
Capacitance that the passives put on z beyond the drawn C2, worst code, against C2                         3.963     4.365              4.858    %    at most 5                  extracted passives
Worst error of C2/(2 C1) at codes 0, 4 and 7 and of R1/R2, from AC currents between plates held by sources 0.07325   0.08038 to 0.08038 0.08586  %    at most 1                  extracted passives
Zero of the largest bank bit in series with its gate, lowest over vcm - 0.1 V to vcm + 0.1 V               231       965.6              2068     MHz  at least 200               extracted passives
Supply current in power-down, pd high from the supply ramp                                                 0.003532  0.05682            0.05682  uA   at most 1                  extracted leaves
Supply current in power-down at 110 C, pd high from the supply ramp                                        1.574                        3.426    uA   at most 10                 extracted leaves
Current drawn by the vin pin in power-down, vin near vss (source on vcm); fails with vin held at vdd/3     1.149     1.149              1.149    nA   at most 10                 extracted leaves
Time from pd falling to ready rising, after 16 us of power-down from the supply ramp                       10.3      10.3               10.3     us   at most 20                 extracted leaves
Level of out over the tone period from ready's rising edge, against its settled level                      0.1035    0.146              0.3619   mV   at most 2                  extracted leaves
Low-pass tone amplitude at out over the period from ready's rising edge, against its settled amplitude     0.002416  0.004963           0.01683  %    at most 1                  extracted leaves
Error of the core's current transfer i(z)/i(x) at 10 MHz, on the extracted core                            0.5581    0.5751             0.9216   %    at most 2                  extracted core
PSRR at 1 MHz                                                                                              40.85     49.07              49.99    dB   at least 30                extracted leaves
Low-pass pole frequency at 1.0 V                                                                           4.017     4.806              5.774    MHz  at least 3.5, at most 6.5  extracted leaves
Whole circuit at 1.0 V: low-pass gain of a 500 kHz tone                                                    -0.2722   -0.1169            -0.1141  dB   at least -0.5, at most 0.3 extracted leaves
Area of the drawn core, reported only                                                                      6779                         6779     um2                             core layout
========================================================================================================== ========= ================== ======== ==== ========================== ==============================
