.. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. Edit the generator, not this file.

The run below was made with ``make crossings`` on commit 8b217b6, with 2 workers, in 48 min (93 min of CPU time). All 158 cases ran.

signoff simulated bank_switch, in_switch, out_buf, passives and vcm_ref from their schematics wherever a testbench holds them, and every other block from its extracted layout.

The worst case of a row is the one nearest its limit, or furthest past it. A row marked tt only is bound by the specification at tt alone, so its miss at a crossing is for information. A missed value is marked missed.

lowvdd_f0 and lowvdd_func are left out, because the crossing's supply replaces the supply that each sets.

Rows
~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 9 18 37

   * - Row
     - Kind
     - Limit
     - Worst
     - Worst case
     - Missed at
   * - lp_f0
     - locked
     - at least 3.5, at most 6.5 MHz
     - 4.001 MHz
     - ac at ss_wcs_hot
     - none of 8
   * - lp_q
     - locked
     - at least 0.6, at most 0.85
     - 0.6721
     - ac at ff_wcs_hot
     - none of 8
   * - lp_gain
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.1243 dB
     - ac at ss_wcs_hot
     - none of 8
   * - thd
     - locked
     - at most -40 dB
     - -49.57 dB
     - thd at tt_low_hot
     - none of 8
   * - noise
     - locked, tt only
     - at most 300 uV
     - 145.3 uV
     - noise at tt_low_hot
     - none of 8
   * - idd
     - locked, tt only
     - at most 750 uA
     - 927.7 uA
     - supply at ff_bcs_low_hot
     - 4 of 8: ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot
   * - switch_ron
     - locked
     - at most 2 %
     - 1.138 %
     - switch at ss_bcs_cold
     - none of 8
   * - func
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.1532 dB
     - func at ss_wcs_hot
     - none of 8
   * - modes
     - locked, tt only
     - at most 1 dB
     - 5.78 dB
     - modes at ss_wcs_hot
     - 6 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - pm_dvcc
     - locked
     - at least 45 deg
     - 55.05 deg
     - stab at sf_typ
     - none of 8
   * - pm_buf
     - locked
     - at least 45 deg
     - 50.89 deg
     - stab at ff_wcs_hot
     - none of 8
   * - pm_vcm
     - locked
     - at least 45 deg
     - 63.77 deg
     - stab at ff_wcs_hot
     - none of 8
   * - startup
     - locked
     - at most 10 us
     - 1.86 us
     - startup at tt_low_hot
     - none of 8
   * - startup_off
     - locked
     - at most 1 %
     - 0.2031 %
     - startup at ff_wcs_hot
     - none of 8
   * - model_f0
     - locked
     - at most 3 %
     - 0.2308 %
     - model at ss_bcs_cold
     - none of 8
   * - psrr
     - stretch
     - at least 30 dB
     - 23.11 dB
     - psrr at ff_bcs_low_hot
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - lp_stop
     - project
     - at most -30 dB
     - -23.65 dB
     - ac at ss_bcs_cold
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - z_transfer
     - project
     - at most 2 %
     - 1.101 %
     - dvcc at ss_wcs_hot
     - none of 8
   * - z_conductance
     - project
     - at most 3 uS
     - 2.541 uS
     - dvcc at ff_bcs_low_hot
     - none of 8
   * - vcm_impedance
     - project
     - at most 5 %
     - 4.375 %
     - vcmz at ss_bcs_cold
     - none of 8
   * - overlap
     - project
     - at most 10 fC
     - 1.631 fC
     - overlap at ff_wcs_hot
     - none of 8
   * - model_gain
     - project
     - at most 0.5 dB
     - 0.0583 dB
     - model at ff_bcs_low_hot
     - none of 8
   * - model_f0_code0
     - project
     - at most 3 %
     - 0.2576 %
     - model at ss_bcs_cold
     - none of 8
   * - model_f0_code7
     - project
     - at most 3 %
     - 0.2438 %
     - model at ss_bcs_cold
     - none of 8
   * - tune_step_max
     - project
     - at most 13 %
     - 11.26 %
     - tune at ff_wcs_hot
     - none of 8
   * - tune_step_min
     - project
     - at least 3 %
     - 6.557 %
     - tune at ss_bcs_cold
     - none of 8
   * - tune_reach
     - project
     - at most 6.5 %
     - 1.715 %
     - tune at fs_typ
     - none of 8
   * - tune_q_low
     - project
     - at least 0.6
     - 0.6674
     - tune at ff_wcs_hot
     - none of 8
   * - tune_q_high
     - project
     - at most 0.85
     - 0.739
     - tune at ss_bcs_cold
     - none of 8
   * - tune_modes
     - project, tt only
     - at most 1 dB
     - 8.335 dB
     - modes at ss_wcs_hot
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - tune_change
     - project
     - at most 5 us
     - 0.334 us
     - tune_change at ff_wcs_hot
     - none of 8
   * - notch_depth
     - project, tt only
     - at least 20 dB
     - 24.02 dB
     - notch at ff_low_hot
     - none of 8
   * - bank_o_load
     - project
     - at most 5 %
     - 3.384 %
     - bank at ff_bcs_low_hot
     - none of 8
   * - bank_z_load
     - project
     - at most 5 %
     - 3.137 %
     - bank at ff_bcs_low_hot
     - none of 8
   * - bank_zero
     - project
     - at least 200 MHz
     - 335.5 MHz
     - bank at ss_bcs_cold
     - none of 8
   * - ramp_startup
     - crossing
     - at most 10 us
     - 0.7857 us
     - startup_ramp at fast, ramp_time=50n
     - none of 4
   * - ramp_startup_off
     - crossing
     - at most 1 %
     - 0.1612 %
     - startup_ramp at fast, ramp_time=50n
     - none of 4

ac (rows)
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - lp_f0 (MHz)
     - lp_q
     - lp_gain (dB)
     - lp_stop (dB)
   * - ss_bcs_cold
     - 5.926
     - 0.719
     - -0.09855
     - -23.65 missed
   * - ff_wcs_hot
     - 4.037
     - 0.6721
     - -0.07948
     - -28.46 missed
   * - ff_low_hot
     - 4.812
     - 0.686
     - -0.1041
     - -26.07 missed
   * - tt_low_hot
     - 4.796
     - 0.7063
     - -0.1146
     - -25.18 missed
   * - ff_bcs_low_hot
     - 5.849
     - 0.6926
     - -0.09903
     - -24.21 missed
   * - ss_wcs_hot
     - 4.001
     - 0.7111
     - -0.1243
     - -26.07 missed
   * - fs_typ
     - 4.882
     - 0.7081
     - -0.07889
     - -26.52 missed
   * - sf_typ
     - 4.878
     - 0.7078
     - -0.08114
     - -26.59 missed

offset (figures, no row)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vos_avg
     - vos_mv
   * - ss_bcs_cold
     - 0.00020681
     - 0.20681
   * - ff_wcs_hot
     - -0.0033728
     - -3.3728
   * - ff_low_hot
     - -0.0034159
     - -3.4159
   * - tt_low_hot
     - -0.0024493
     - -2.4493
   * - ff_bcs_low_hot
     - -0.0037558
     - -3.7558
   * - ss_wcs_hot
     - -0.0015632
     - -1.5632
   * - fs_typ
     - -0.00073497
     - -0.73497
   * - sf_typ
     - -0.00060775
     - -0.60775

thd (rows)
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - thd (dB)
   * - ss_bcs_cold
     - -59.07
   * - ff_wcs_hot
     - -52.85
   * - ff_low_hot
     - -51
   * - tt_low_hot
     - -49.57
   * - ff_bcs_low_hot
     - -52.74
   * - ss_wcs_hot
     - -51.71
   * - fs_typ
     - -58.47
   * - sf_typ
     - -57.2

noise (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
   * - ss_bcs_cold
     - 124.2
   * - ff_wcs_hot
     - 139.2
   * - ff_low_hot
     - 142.9
   * - tt_low_hot
     - 145.3
   * - ff_bcs_low_hot
     - 145.1
   * - ss_wcs_hot
     - 144.6
   * - fs_typ
     - 127.8
   * - sf_typ
     - 127.4

supply (rows)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - idd (uA)
   * - ss_bcs_cold
     - 537.3
   * - ff_wcs_hot
     - 925.8 missed
   * - ff_low_hot
     - 846.4 missed
   * - tt_low_hot
     - 771.7 missed
   * - ff_bcs_low_hot
     - 927.7 missed
   * - ss_wcs_hot
     - 640.6
   * - fs_typ
     - 674.2
   * - sf_typ
     - 682

psrr (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - psrr (dB)
   * - ss_bcs_cold
     - 23.31 missed
   * - ff_wcs_hot
     - 25.95 missed
   * - ff_low_hot
     - 24.19 missed
   * - tt_low_hot
     - 24.02 missed
   * - ff_bcs_low_hot
     - 23.11 missed
   * - ss_wcs_hot
     - 24.79 missed
   * - fs_typ
     - 25.01 missed
   * - sf_typ
     - 25.23 missed

switch (rows)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - switch_ron (%)
   * - ss_bcs_cold
     - 1.138
   * - ff_wcs_hot
     - 0.3676
   * - ff_low_hot
     - 0.6017
   * - tt_low_hot
     - 0.7766
   * - ff_bcs_low_hot
     - 0.6681
   * - ss_wcs_hot
     - 0.9119
   * - fs_typ
     - 0.4944
   * - sf_typ
     - 0.5969

stab (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - pm_dvcc (deg)
     - pm_buf (deg)
     - pm_vcm (deg)
   * - ss_bcs_cold
     - 59.64
     - 60.37
     - 66.4
   * - ff_wcs_hot
     - 58.27
     - 50.89
     - 63.77
   * - ff_low_hot
     - 62.12
     - 60.72
     - 65.39
   * - tt_low_hot
     - 60.39
     - 62.94
     - 66.04
   * - ff_bcs_low_hot
     - 63.58
     - 58.25
     - 64.94
   * - ss_wcs_hot
     - 59.45
     - 68.24
     - 67.45
   * - fs_typ
     - 55.31
     - 58.34
     - 64.78
   * - sf_typ
     - 55.05
     - 57.83
     - 64.92

startup (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - startup (us)
     - startup_off (%)
   * - ss_bcs_cold
     - 1.423
     - 0.0001129
   * - ff_wcs_hot
     - 1.702
     - 0.2031
   * - ff_low_hot
     - 1.788
     - 0.1786
   * - tt_low_hot
     - 1.86
     - 0.05752
   * - ff_bcs_low_hot
     - 1.757
     - 0.1586
   * - ss_wcs_hot
     - 1.779
     - 0.01851
   * - fs_typ
     - 1.435
     - 0.005834
   * - sf_typ
     - 1.447
     - 0.001269

func (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - func (dB)
   * - ss_bcs_cold
     - -0.1006
   * - ff_wcs_hot
     - -0.08846
   * - ff_low_hot
     - -0.1288
   * - tt_low_hot
     - -0.1471
   * - ff_bcs_low_hot
     - -0.1167
   * - ss_wcs_hot
     - -0.1532
   * - fs_typ
     - -0.08224
   * - sf_typ
     - -0.0844

modes (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - modes (dB)
     - tune_modes (dB)
   * - ss_bcs_cold
     - 4.083 missed
     - 4.197 missed
   * - ff_wcs_hot
     - 5.212 missed
     - 6.728 missed
   * - ff_low_hot
     - 2.071 missed
     - 3.531 missed
   * - tt_low_hot
     - 1.921 missed
     - 3.538 missed
   * - ff_bcs_low_hot
     - 2.968 missed
     - 3.082 missed
   * - ss_wcs_hot
     - 5.78 missed
     - 8.335 missed
   * - fs_typ
     - 0.9349
     - 1.971 missed
   * - sf_typ
     - 0.9293
     - 1.941 missed

dvcc (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - z_transfer (%)
     - z_conductance (uS)
   * - ss_bcs_cold
     - 0.6881
     - 1.339
   * - ff_wcs_hot
     - 0.6401
     - 1.096
   * - ff_low_hot
     - 0.8175
     - 2.049
   * - tt_low_hot
     - 0.9313
     - 2.031
   * - ff_bcs_low_hot
     - 0.8092
     - 2.541
   * - ss_wcs_hot
     - 1.101
     - 1.735
   * - fs_typ
     - 0.5649
     - 0.9735
   * - sf_typ
     - 0.5599
     - 1.014

vcmz (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vcm_impedance (%)
   * - ss_bcs_cold
     - 4.375
   * - ff_wcs_hot
     - 2.831
   * - ff_low_hot
     - 3.513
   * - tt_low_hot
     - 3.808
   * - ff_bcs_low_hot
     - 3.727
   * - ss_wcs_hot
     - 3.972
   * - fs_typ
     - 3.331
   * - sf_typ
     - 3.387

overlap (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - overlap (fC)
   * - ss_bcs_cold
     - 0.8767
   * - ff_wcs_hot
     - 1.631
   * - ff_low_hot
     - 1.593
   * - tt_low_hot
     - 0.9603
   * - ff_bcs_low_hot
     - 1.624
   * - ss_wcs_hot
     - 0.8042
   * - fs_typ
     - 0.9512
   * - sf_typ
     - 0.8651

tune (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - tune_step_max (%)
     - tune_step_min (%)
     - tune_reach (%)
     - tune_q_low
     - tune_q_high
   * - ss_bcs_cold
     - 10.81
     - 6.557
     - 0.7177
     - 0.711
     - 0.739
   * - ff_wcs_hot
     - 11.26
     - 6.733
     - 0.5181
     - 0.6674
     - 0.684
   * - ff_low_hot
     - 10.99
     - 6.633
     - 0.2437
     - 0.6797
     - 0.7017
   * - tt_low_hot
     - 10.96
     - 6.611
     - 0.08837
     - 0.6993
     - 0.7231
   * - ff_bcs_low_hot
     - 10.85
     - 6.582
     - 0.6522
     - 0.6854
     - 0.7106
   * - ss_wcs_hot
     - 11
     - 6.628
     - 1.71
     - 0.7043
     - 0.7276
   * - fs_typ
     - 11.14
     - 6.68
     - 1.715
     - 0.7023
     - 0.722
   * - sf_typ
     - 11.12
     - 6.676
     - 1.635
     - 0.702
     - 0.7218

tune_change (rows)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - tune_change (us)
   * - ss_bcs_cold
     - 0.218
   * - ff_wcs_hot
     - 0.334
   * - ff_low_hot
     - 0.278
   * - tt_low_hot
     - 0.268
   * - ff_bcs_low_hot
     - 0.238
   * - ss_wcs_hot
     - 0.302
   * - fs_typ
     - 0.264
   * - sf_typ
     - 0.266

notch (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - notch_depth (dB)
   * - ss_bcs_cold
     - 25.94
   * - ff_wcs_hot
     - 24.1
   * - ff_low_hot
     - 24.02
   * - tt_low_hot
     - 29.52
   * - ff_bcs_low_hot
     - 24.87
   * - ss_wcs_hot
     - 31.97
   * - fs_typ
     - 32.57
   * - sf_typ
     - 33.24

bank (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - bank_o_load (%)
     - bank_z_load (%)
     - bank_zero (MHz)
   * - ss_bcs_cold
     - 3.274
     - 3.021
     - 335.5
   * - ff_wcs_hot
     - 2.885
     - 2.683
     - 1989
   * - ff_low_hot
     - 3.075
     - 2.852
     - 1152
   * - tt_low_hot
     - 3.013
     - 2.786
     - 790.6
   * - ff_bcs_low_hot
     - 3.384
     - 3.137
     - 1275
   * - ss_wcs_hot
     - 2.726
     - 2.515
     - 458.4
   * - fs_typ
     - 3.079
     - 2.856
     - 1347
   * - sf_typ
     - 3.041
     - 2.815
     - 959.1

model (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - model_f0 (%)
     - model_gain (dB)
     - model_f0_code0 (%)
     - model_f0_code7 (%)
   * - ss_bcs_cold
     - 0.2308
     - 0.0274
     - 0.2576
     - 0.2438
   * - ff_wcs_hot
     - 0.1553
     - 0.0465
     - 0.1514
     - 0.1465
   * - ff_low_hot
     - 0.1684
     - 0.0279
     - 0.1797
     - 0.1785
   * - tt_low_hot
     - 0.1722
     - 0.0185
     - 0.1766
     - 0.1893
   * - ff_bcs_low_hot
     - 0.2269
     - 0.0583
     - 0.222
     - 0.2205
   * - ss_wcs_hot
     - 0.1564
     - 0.0255
     - 0.1019
     - 0.1651
   * - fs_typ
     - 0.1717
     - 0.0022
     - 0.1775
     - 0.1646
   * - sf_typ
     - 0.1979
     - 0.0041
     - 0.2104
     - 0.1906

mode_ac (figures, no row)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - bp_peak_db
     - bp_peak_mhz
     - hp_gain_4x_db
     - hp_3db_hz
     - hp_3db_mhz
     - notch_pass_db
     - notch_depth_db
     - notch_mhz
   * - slow
     - -0.4245
     - 4.1687
     - -0.19487
     - 4.0679e+06
     - 4.0679
     - -0.09791
     - 48.242
     - 4.1305
   * - fast
     - -0.90608
     - 5.7412
     - -0.092296
     - 5.6095e+06
     - 5.6095
     - -0.062737
     - 26.311
     - 5.6624

startup_ramp (rows)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - ramp_startup (us)
     - ramp_startup_off (%)
   * - slow, ramp_time=50n
     - 0.3788
     - 0.0001444
   * - slow, ramp_time=1m
     - 0
     - 0.0001444
   * - fast, ramp_time=50n
     - 0.7857
     - 0.1612
   * - fast, ramp_time=1m
     - 0
     - 0.1612
