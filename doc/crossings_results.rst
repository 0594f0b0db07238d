These results will be rewritten by ``make crossings-table`` after the next full run. Until then they hold the last recorded run, which came before the hot corner, tt_low_hot, ff_bcs_low_hot and the full list of testbenches. That run had 42 cases, and offset, thd, noise, supply, psrr, func, modes and model were not run at any crossing, so it says nothing about their rows.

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
