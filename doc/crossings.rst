Crossing runs
=============

The locked corners of dvcc_filter move everything together: tt, slow (ss transistors and wcs passives at 1.08 V and 0 C) and fast (ff transistors and bcs passives at 1.32 V and 110 C). The specification's ranges also allow the extremes to part, so each block's shortest testbench is run once more at six crossing corners, where transistors, passives, supply and temperature are taken from different ends. The whole filter is also run in band-pass, high-pass and notch at slow and fast, and the bias start-up is run from a 50 ns and a 1 ms supply ramp. These runs are not part of CI.

The configuration crossings/crossings.toml includes signoff/dvcc_filter.toml, so every cell, testbench, SPICE option and row of the filter applies unchanged. signoff adds included files up, so the crossing corners stand beside tt, slow and fast in one list. The crossing configuration adds the corners below, the testbenches mode_ac and startup_ramp, and two rows for startup_ramp.

Corners
-------

=========== ======= ====================== ====== ===========
Corner      Process Resistors, capacitors, Supply Temperature
                    bipolars
=========== ======= ====================== ====== ===========
ss_bcs_cold ss      bcs                    1.08 V 0 C
ff_wcs_hot  ff      wcs                    1.32 V 110 C
ff_low_hot  ff      typ                    1.08 V 110 C
ss_wcs_hot  ss      wcs                    1.08 V 110 C
fs_typ      fs      typ                    1.2 V  27 C
sf_typ      sf      typ                    1.2 V  27 C
=========== ======= ====================== ====== ===========

Running
-------

You start every case with ``make crossings``. It rebuilds the core's GDS (``make layout``), because signoff extracts the core from it, and then runs ``python3 crossings/run_crossings.py``. The 42 cases take about two and a half minutes on two cores. Each case is one ``signoff sim`` call with ``--samples 0``, and its temperature and supply are pinned to the corner's with ``--at``, because lp_f0 and lp_q would otherwise add runs at 0 and 110 C and lowvdd_f0 a run at 1.0 V. For example, you repeat one case by hand with::

    signoff sim crossings/crossings.toml dvcc --corner ff_low_hot --samples 0 --at temp=110 --at vdd=1.08

A case that signoff cannot run (an ngspice error, a failed measure, an unknown bench or corner) prints ``FAILED to run``, and the target goes on with the next case. The target ends non-zero if any case could not run. A missed row does not stop the target, and it is listed in the summary at the end. Each case writes its log to build/crossings/CASE.log and its runs to build/crossings/CASE/, and the summary is kept in build/crossings/summary.txt.

Cases
-----

============ ================= ========================================================================
Testbench    Block             Figures
============ ================= ========================================================================
ac           filter, low-pass  f0, Q, gain at 100 kHz and highest stop-band gain from 50 MHz to 1 GHz
dvcc         core              i(z)/i(x) error at 10 MHz, Z output conductance, Z error current
switch       in_switch         on-resistance of the signal and reference gates against R2
vcmz         vcm_ref           impedance that input a sees through its switch to vcm, against R2
stab         core, out_buf,    phase margins of the DVCC X loop, the output buffer with 2 pF and the
             vcm_ref           vcm follower
startup      core (bias)       settling of the reference current after a 1 us ramp, start-up current
                               left over
mode_ac      filter, 3 modes   band-pass peak, high-pass gain and 3 dB edge, notch depth
startup_ramp core (bias)       settling after the end of a 50 ns or 1 ms ramp, start-up current left
                               over
============ ================= ========================================================================

The first six testbenches run at the six crossing corners. mode_ac and startup_ramp run at slow and fast.

mode_ac sets the mode pins of the low-pass fixture to band-pass (a at vcm, b at vss, c at vin), then high-pass (b and c at vin) and then notch (a, b and c at vin), with an AC sweep from 100 kHz to 100 MHz at 1000 points a decade in each. Every figure is read from v(out)/v(vin) at the vin pin. The band-pass peak is the highest point of the sweep. The high-pass gain is read at 4 times the band-pass peak frequency, and its 3 dB edge is the first frequency where the high-pass rises through 3 dB below that gain. The notch depth is the 100 kHz gain less the lowest point of the sweep. For an ideal Butterworth biquad the band-pass peaks at 0 dB at f0, the high-pass is -0.02 dB at 4 f0 and 3 dB down at f0, and the notch lies at f0. The specification sets no limit on these figures, so no row judges them.

startup_ramp uses the low-pass fixture with ramp_time set through ``--at``. The fixture's default of 1 us is the ramp of every other testbench. The run lasts 20 us past the ramp end. As in the start-up testbench, the reference current is read at the bias diode of vcm_ref and the start-up current through a replica of the start-up device, because the extracted core has no device names. The settling into 5% is timed from the ramp end and reads 0 when the reference is already within 5% when the ramp ends. The rows ramp_startup and ramp_startup_off hold these figures to the specification's start-up limits (10 us and 1%).

Results
-------

The run below was made with ``make -f Makefile -f crossings/crossings.mk crossings``, which is the recipe of ``make crossings``, at commit a6f0fb2 with uncommitted changes (the cells were as committed). signoff's note named in_switch, vcm_ref and out_buf as schematics, so the core was simulated from its extracted layout (C only) in every testbench that contains it, and the other blocks from their schematics. Every case ran.

"Locked rows" are the specification's binding rows that the testbench prints. The stretch row lowvdd_f0 is left out, because pinning the supply judges it at the crossing supply, where it repeats lp_f0. "Project and crossing rows" are the project's own rows from the architecture's budgets and the two start-up rows of the crossing configuration. The Z error current is a single nominal run, since its row is a sigma over mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 10 20

   * - Testbench
     - Corner
     - Figures
     - Locked rows
     - Project and crossing rows
   * - ac
     - ss_bcs_cold
     - f0 5.95 MHz, Q 0.732, 100 kHz gain -0.093 dB, stop band -23.6 dB
     - met
     - lp_stop missed (-23.6 dB)
   * - dvcc
     - ss_bcs_cold
     - transfer error 0.67 %, Z conductance 1.21 uS, Z error 9.1 nA
     - no row
     - met
   * - switch
     - ss_bcs_cold
     - on-resistance 1.14 % of R2
     - met
     - no row
   * - vcmz
     - ss_bcs_cold
     - reference impedance 4.38 % of R2
     - no row
     - met
   * - stab
     - ss_bcs_cold
     - phase margins 63.7 (X loop), 60.4 (buffer), 66.5 (vcm) deg
     - met
     - no row
   * - startup
     - ss_bcs_cold
     - settled 1.47 us, start-up current 0.00011 %
     - met
     - no row
   * - ac
     - ff_wcs_hot
     - f0 4.04 MHz, Q 0.689, 100 kHz gain -0.121 dB, stop band -28.1 dB
     - met
     - lp_stop missed (-28.1 dB)
   * - dvcc
     - ff_wcs_hot
     - transfer error 0.68 %, Z conductance 1.66 uS, Z error 31.5 nA
     - no row
     - met
   * - switch
     - ff_wcs_hot
     - on-resistance 0.37 % of R2
     - met
     - no row
   * - vcmz
     - ff_wcs_hot
     - reference impedance 2.83 % of R2
     - no row
     - met
   * - stab
     - ff_wcs_hot
     - phase margins 62.4 (X loop), 50.9 (buffer), 63.9 (vcm) deg
     - met
     - no row
   * - startup
     - ff_wcs_hot
     - settled 1.79 us, start-up current 0.2 %
     - met
     - no row
   * - ac
     - ff_low_hot
     - f0 4.83 MHz, Q 0.698, 100 kHz gain -0.231 dB, stop band -25.7 dB
     - met
     - lp_stop missed (-25.7 dB)
   * - dvcc
     - ff_low_hot
     - transfer error 0.93 %, Z conductance 3.88 uS, Z error 71.8 nA
     - no row
     - z_conductance missed (3.88 uS)
   * - switch
     - ff_low_hot
     - on-resistance 0.60 % of R2
     - met
     - no row
   * - vcmz
     - ff_low_hot
     - reference impedance 3.51 % of R2
     - no row
     - met
   * - stab
     - ff_low_hot
     - phase margins 66.2 (X loop), 60.7 (buffer), 65.6 (vcm) deg
     - met
     - no row
   * - startup
     - ff_low_hot
     - settled 1.88 us, start-up current 0.18 %
     - met
     - no row
   * - ac
     - ss_wcs_hot
     - f0 4.00 MHz, Q 0.721, 100 kHz gain -0.176 dB, stop band -25.9 dB
     - met
     - lp_stop missed (-25.9 dB)
   * - dvcc
     - ss_wcs_hot
     - transfer error 1.18 %, Z conductance 2.39 uS, Z error 28.4 nA
     - no row
     - met
   * - switch
     - ss_wcs_hot
     - on-resistance 0.91 % of R2
     - met
     - no row
   * - vcmz
     - ss_wcs_hot
     - reference impedance 3.97 % of R2
     - no row
     - met
   * - stab
     - ss_wcs_hot
     - phase margins 64.0 (X loop), 68.2 (buffer), 67.6 (vcm) deg
     - met
     - no row
   * - startup
     - ss_wcs_hot
     - settled 1.84 us, start-up current 0.019 %
     - met
     - no row
   * - ac
     - fs_typ
     - f0 4.89 MHz, Q 0.718, 100 kHz gain -0.087 dB, stop band -26.4 dB
     - met
     - lp_stop missed (-26.4 dB)
   * - dvcc
     - fs_typ
     - transfer error 0.60 %, Z conductance 1.06 uS, Z error 9.9 nA
     - no row
     - met
   * - switch
     - fs_typ
     - on-resistance 0.49 % of R2
     - met
     - no row
   * - vcmz
     - fs_typ
     - reference impedance 3.33 % of R2
     - no row
     - met
   * - stab
     - fs_typ
     - phase margins 60.6 (X loop), 58.3 (buffer), 65.0 (vcm) deg
     - met
     - no row
   * - startup
     - fs_typ
     - settled 1.48 us, start-up current 0.0058 %
     - met
     - no row
   * - ac
     - sf_typ
     - f0 4.89 MHz, Q 0.718, 100 kHz gain -0.088 dB, stop band -26.5 dB
     - met
     - lp_stop missed (-26.5 dB)
   * - dvcc
     - sf_typ
     - transfer error 0.59 %, Z conductance 1.07 uS, Z error 10.9 nA
     - no row
     - met
   * - switch
     - sf_typ
     - on-resistance 0.60 % of R2
     - met
     - no row
   * - vcmz
     - sf_typ
     - reference impedance 3.39 % of R2
     - no row
     - met
   * - stab
     - sf_typ
     - phase margins 60.4 (X loop), 57.8 (buffer), 65.1 (vcm) deg
     - met
     - no row
   * - startup
     - sf_typ
     - settled 1.50 us, start-up current 0.0013 %
     - met
     - no row
   * - mode_ac
     - slow
     - band-pass -0.02 dB at 4.22 MHz, high-pass 0.07 dB at 4x, 3 dB at 4.08 MHz, notch 34.8 dB deep at 4.11 MHz
     - no row
     - no row
   * - mode_ac
     - fast
     - band-pass -0.39 dB at 5.94 MHz, high-pass 0.23 dB at 4x, 3 dB at 5.76 MHz, notch 33.0 dB deep at 5.70 MHz
     - no row
     - no row
   * - startup_ramp, 50 ns ramp
     - slow
     - settled 0.38 us after the ramp, start-up current 0.00014 %
     - no row
     - met
   * - startup_ramp, 1 ms ramp
     - slow
     - settled 0 us after the ramp, start-up current 0.00014 %
     - no row
     - met
   * - startup_ramp, 50 ns ramp
     - fast
     - settled 0.83 us after the ramp, start-up current 0.16 %
     - no row
     - met
   * - startup_ramp, 1 ms ramp
     - fast
     - settled 0 us after the ramp, start-up current 0.16 %
     - no row
     - met

No locked row is missed at any crossing. Two of the project's own rows are missed:

- The low-pass stop band (lp_stop, at most -30 dB) is missed at all six crossing corners. The worst is -23.6 dB at ss_bcs_cold, where slow transistors meet fast passives.
- The Z output conductance (z_conductance, at most 3 uS) is 3.88 uS at ff_low_hot, where fast transistors meet 1.08 V and 110 C. It holds at every other crossing, with 2.39 uS at ss_wcs_hot the next highest.

The bias starts from both ramps at slow and fast. After a 1 ms ramp the reference is within 5% before the ramp ends, so its settling reads 0.
