.. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. Edit the generator, not this file.

The run below was made with ``make crossings`` on commit de8b695, with 8 workers, in 28 min (187 min of CPU time). All 190 cases ran.

signoff simulated out_buf and vcm_ref from their schematics wherever a testbench holds them, and every other block from its extracted layout. Its other netlist notes were: Configured netlists.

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
     - 3.964 MHz
     - ac at ss_wcs_hot
     - none of 8
   * - lp_q
     - locked
     - at least 0.6, at most 0.85
     - 0.6752
     - ac at ff_wcs_hot
     - none of 8
   * - lp_gain
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.1319 dB
     - ac at ss_wcs_hot
     - none of 8
   * - thd
     - locked
     - at most -40 dB
     - -47.71 dB
     - thd at tt_low_hot
     - none of 8
   * - noise
     - locked, tt only
     - at most 300 uV
     - 147.2 uV
     - noise at ff_bcs_low_hot
     - none of 8
   * - idd
     - locked, tt only
     - at most 750 uA
     - 775.8 uA
     - supply at ff_bcs_low_hot
     - 2 of 8: ff_wcs_hot, ff_bcs_low_hot
   * - switch_ron
     - locked
     - at most 2 %
     - 1.154 %
     - switch at ss_bcs_cold
     - none of 8
   * - func
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.1701 dB
     - func at ss_wcs_hot
     - none of 8
   * - modes
     - locked, tt only
     - at most 1 dB
     - 5.962 dB
     - modes at ss_wcs_hot
     - 6 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - pm_dvcc
     - locked
     - at least 45 deg
     - 55.42 deg
     - stab at sf_typ
     - none of 8
   * - pm_buf
     - locked
     - at least 45 deg
     - 58.53 deg
     - stab at ff_wcs_hot
     - none of 8
   * - pm_vcm
     - locked
     - at least 45 deg
     - 65.4 deg
     - stab at ff_wcs_hot
     - none of 8
   * - startup
     - locked
     - at most 10 us
     - 1.887 us
     - startup at tt_low_hot
     - none of 8
   * - startup_off
     - locked
     - at most 1 %
     - 0.2037 %
     - startup at ff_wcs_hot
     - none of 8
   * - model_f0
     - locked
     - at most 3 %
     - 0.1844 %
     - model at ss_bcs_cold
     - none of 8
   * - psrr
     - stretch
     - at least 30 dB
     - 41.89 dB
     - psrr at ff_bcs_low_hot
     - none of 8
   * - lp_stop
     - project
     - at most -30 dB
     - -23.58 dB
     - ac at ss_bcs_cold
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - z_transfer
     - project
     - at most 2 %
     - 1.126 %
     - dvcc at ss_wcs_hot
     - none of 8
   * - z_conductance
     - project
     - at most 3 uS
     - 2.495 uS
     - dvcc at ff_bcs_low_hot
     - none of 8
   * - vcm_impedance
     - project
     - at most 5 %
     - 4.394 %
     - vcmz at ss_bcs_cold
     - none of 8
   * - overlap
     - project
     - at most 10 fC
     - 3.969 fC
     - overlap at ff_wcs_hot
     - none of 8
   * - model_gain
     - project
     - at most 0.5 dB
     - 0.0569 dB
     - model at ff_bcs_low_hot
     - none of 8
   * - model_f0_code0
     - project
     - at most 3 %
     - 0.1708 %
     - model at ss_bcs_cold
     - none of 8
   * - model_f0_code7
     - project
     - at most 3 %
     - 0.2106 %
     - model at ss_bcs_cold
     - none of 8
   * - tune_step_max
     - project
     - at most 13 %
     - 11.25 %
     - tune at ff_wcs_hot
     - none of 8
   * - tune_step_min
     - project
     - at least 3 %
     - 6.476 %
     - tune at ss_bcs_cold
     - none of 8
   * - tune_reach
     - project
     - at most 6.5 %
     - 3.078 %
     - tune at ss_wcs_hot
     - none of 8
   * - tune_q_low
     - project
     - at least 0.6
     - 0.6702
     - tune at ff_wcs_hot
     - none of 8
   * - tune_q_high
     - project
     - at most 0.85
     - 0.7476
     - tune at ss_bcs_cold
     - none of 8
   * - tune_modes
     - project, tt only
     - at most 1 dB
     - 8.749 dB
     - modes at ss_wcs_hot
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - tune_change
     - project
     - at most 5 us
     - 0.332 us
     - tune_change at ff_wcs_hot
     - none of 8
   * - notch_depth
     - project, tt only
     - at least 20 dB
     - 24.01 dB
     - notch at ff_low_hot
     - none of 8
   * - bank_o_load
     - project
     - at most 5 %
     - 5.321 %
     - bank at ff_bcs_low_hot
     - 2 of 8: ss_bcs_cold, ff_bcs_low_hot
   * - bank_z_load
     - project
     - at most 5 %
     - 4.845 %
     - bank at ff_bcs_low_hot
     - none of 8
   * - passives_ratio
     - project
     - at most 1 %
     - 0.08914 %
     - passives at ss_bcs_cold
     - none of 8
   * - bank_zero
     - project
     - at least 200 MHz
     - 279.1 MHz
     - bank at ss_bcs_cold
     - none of 8
   * - idd_off
     - project, tt and slow only
     - at most 1 uA
     - 3.381 uA
     - power_down at ff_wcs_hot
     - 4 of 8: ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot
   * - idd_off_hot
     - project, fast and hot only
     - at most 10 uA
     - 3.381 uA
     - power_down at ff_wcs_hot
     - none of 8
   * - vin_off
     - project, tt only
     - at most 10 nA
     - 260.5 nA
     - power_down at ff_bcs_low_hot
     - 5 of 8: ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - wake_up
     - project
     - at most 20 us
     - 10.3 us
     - wake_up at ss_bcs_cold
     - none of 8
   * - wake_level
     - project
     - at most 2 mV
     - 0.3853 mV
     - wake_up at ff_low_hot
     - none of 8
   * - wake_tone
     - project
     - at most 1 %
     - 0.0226 %
     - wake_up at ff_bcs_low_hot
     - none of 8
   * - ramp_startup
     - crossing
     - at most 10 us
     - 0.8211 us
     - startup_ramp at fast, ramp_time=50n
     - none of 4
   * - ramp_startup_off
     - crossing
     - at most 1 %
     - 0.1616 %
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
     - 5.848
     - 0.7256
     - -0.09973
     - -23.58 missed
   * - ff_wcs_hot
     - 4.017
     - 0.6752
     - -0.08435
     - -28.3 missed
   * - ff_low_hot
     - 4.772
     - 0.6901
     - -0.116
     - -26.05 missed
   * - tt_low_hot
     - 4.752
     - 0.7107
     - -0.1247
     - -25.19 missed
   * - ff_bcs_low_hot
     - 5.791
     - 0.697
     - -0.1153
     - -24.15 missed
   * - ss_wcs_hot
     - 3.964
     - 0.7162
     - -0.1319
     - -26.16 missed
   * - fs_typ
     - 4.845
     - 0.7122
     - -0.07968
     - -26.43 missed
   * - sf_typ
     - 4.843
     - 0.7117
     - -0.08332
     - -26.51 missed

offset (figures, no row)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vos_avg
     - vos_mv
   * - ss_bcs_cold
     - 0.00040863
     - 0.40863
   * - ff_wcs_hot
     - -0.0028577
     - -2.8577
   * - ff_low_hot
     - -0.002854
     - -2.854
   * - tt_low_hot
     - -0.0020022
     - -2.0022
   * - ff_bcs_low_hot
     - -0.0031391
     - -3.1391
   * - ss_wcs_hot
     - -0.0011898
     - -1.1898
   * - fs_typ
     - -0.00050632
     - -0.50632
   * - sf_typ
     - -0.00034312
     - -0.34312

thd (rows)
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - thd (dB)
   * - ss_bcs_cold
     - -57.74
   * - ff_wcs_hot
     - -52.83
   * - ff_low_hot
     - -48.09
   * - tt_low_hot
     - -47.71
   * - ff_bcs_low_hot
     - -47.99
   * - ss_wcs_hot
     - -50.24
   * - fs_typ
     - -57.78
   * - sf_typ
     - -56.91

noise (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
   * - ss_bcs_cold
     - 126.6
   * - ff_wcs_hot
     - 140.6
   * - ff_low_hot
     - 144.7
   * - tt_low_hot
     - 147.2
   * - ff_bcs_low_hot
     - 147.2
   * - ss_wcs_hot
     - 146.5
   * - fs_typ
     - 129.6
   * - sf_typ
     - 129.2

supply (rows)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - idd (uA)
   * - ss_bcs_cold
     - 457
   * - ff_wcs_hot
     - 769 missed
   * - ff_low_hot
     - 708.7
   * - tt_low_hot
     - 655
   * - ff_bcs_low_hot
     - 775.8 missed
   * - ss_wcs_hot
     - 550.3
   * - fs_typ
     - 567.7
   * - sf_typ
     - 574

psrr (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - psrr (dB)
   * - ss_bcs_cold
     - 43.72
   * - ff_wcs_hot
     - 48.13
   * - ff_low_hot
     - 44.32
   * - tt_low_hot
     - 42.75
   * - ff_bcs_low_hot
     - 41.89
   * - ss_wcs_hot
     - 43.43
   * - fs_typ
     - 49.5
   * - sf_typ
     - 48.46

switch (rows)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - switch_ron (%)
   * - ss_bcs_cold
     - 1.154
   * - ff_wcs_hot
     - 0.3726
   * - ff_low_hot
     - 0.6099
   * - tt_low_hot
     - 0.7872
   * - ff_bcs_low_hot
     - 0.6771
   * - ss_wcs_hot
     - 0.9243
   * - fs_typ
     - 0.5011
   * - sf_typ
     - 0.605

stab (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - pm_dvcc (deg)
     - pm_buf (deg)
     - pm_vcm (deg)
   * - ss_bcs_cold
     - 59.74
     - 61.55
     - 66
   * - ff_wcs_hot
     - 58.99
     - 58.53
     - 65.4
   * - ff_low_hot
     - 62.69
     - 63.9
     - 66.75
   * - tt_low_hot
     - 60.86
     - 65.22
     - 67.03
   * - ff_bcs_low_hot
     - 64.11
     - 60.64
     - 65.81
   * - ss_wcs_hot
     - 59.82
     - 69.92
     - 68.64
   * - fs_typ
     - 55.72
     - 63.02
     - 65.5
   * - sf_typ
     - 55.42
     - 62.61
     - 65.7

startup (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - startup (us)
     - startup_off (%)
   * - ss_bcs_cold
     - 1.453
     - 0.0001129
   * - ff_wcs_hot
     - 1.73
     - 0.2037
   * - ff_low_hot
     - 1.817
     - 0.1792
   * - tt_low_hot
     - 1.887
     - 0.05759
   * - ff_bcs_low_hot
     - 1.782
     - 0.1591
   * - ss_wcs_hot
     - 1.809
     - 0.01853
   * - fs_typ
     - 1.475
     - 0.005836
   * - sf_typ
     - 1.477
     - 0.001269

func (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - func (dB)
   * - ss_bcs_cold
     - -0.1037
   * - ff_wcs_hot
     - -0.09779
   * - ff_low_hot
     - -0.1572
   * - tt_low_hot
     - -0.1693
   * - ff_bcs_low_hot
     - -0.1554
   * - ss_wcs_hot
     - -0.1701
   * - fs_typ
     - -0.08443
   * - sf_typ
     - -0.08801

modes (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - modes (dB)
     - tune_modes (dB)
   * - ss_bcs_cold
     - 4.016 missed
     - 4.176 missed
   * - ff_wcs_hot
     - 5.325 missed
     - 6.996 missed
   * - ff_low_hot
     - 2.191 missed
     - 3.82 missed
   * - tt_low_hot
     - 2.06 missed
     - 3.861 missed
   * - ff_bcs_low_hot
     - 2.939 missed
     - 3.103 missed
   * - ss_wcs_hot
     - 5.962 missed
     - 8.749 missed
   * - fs_typ
     - 0.9767
     - 2.223 missed
   * - sf_typ
     - 0.9627
     - 2.184 missed

dvcc (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - z_transfer (%)
     - z_conductance (uS)
   * - ss_bcs_cold
     - 0.7052
     - 1.341
   * - ff_wcs_hot
     - 0.6583
     - 1.091
   * - ff_low_hot
     - 0.8349
     - 2.015
   * - tt_low_hot
     - 0.9515
     - 2.022
   * - ff_bcs_low_hot
     - 0.823
     - 2.495
   * - ss_wcs_hot
     - 1.126
     - 1.735
   * - fs_typ
     - 0.5802
     - 0.9742
   * - sf_typ
     - 0.5746
     - 1.014

vcmz (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vcm_impedance (%)
   * - ss_bcs_cold
     - 4.394
   * - ff_wcs_hot
     - 2.917
   * - ff_low_hot
     - 3.667
   * - tt_low_hot
     - 3.918
   * - ff_bcs_low_hot
     - 3.91
   * - ss_wcs_hot
     - 4.052
   * - fs_typ
     - 3.353
   * - sf_typ
     - 3.419

overlap (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - overlap (fC)
   * - ss_bcs_cold
     - 2.907
   * - ff_wcs_hot
     - 3.969
   * - ff_low_hot
     - 3.391
   * - tt_low_hot
     - 2.957
   * - ff_bcs_low_hot
     - 3.398
   * - ss_wcs_hot
     - 2.88
   * - fs_typ
     - 3.176
   * - sf_typ
     - 2.972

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
     - 10.83
     - 6.476
     - 0.283
     - 0.7171
     - 0.7476
   * - ff_wcs_hot
     - 11.25
     - 6.648
     - 1.506
     - 0.6702
     - 0.6883
   * - ff_low_hot
     - 11
     - 6.554
     - 0.573
     - 0.6835
     - 0.7073
   * - tt_low_hot
     - 10.96
     - 6.533
     - 1.008
     - 0.7035
     - 0.7292
   * - ff_bcs_low_hot
     - 10.88
     - 6.49
     - 1.321
     - 0.6894
     - 0.7166
   * - ss_wcs_hot
     - 11
     - 6.554
     - 3.078
     - 0.7091
     - 0.7343
   * - fs_typ
     - 11.14
     - 6.594
     - 0.9443
     - 0.7062
     - 0.7275
   * - sf_typ
     - 11.13
     - 6.593
     - 0.9034
     - 0.7057
     - 0.7272

tune_change (rows)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - tune_change (us)
   * - ss_bcs_cold
     - 0.22
   * - ff_wcs_hot
     - 0.332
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
     - 26.12
   * - ff_wcs_hot
     - 24.03
   * - ff_low_hot
     - 24.01
   * - tt_low_hot
     - 29.43
   * - ff_bcs_low_hot
     - 24.87
   * - ss_wcs_hot
     - 31.76
   * - fs_typ
     - 32.69
   * - sf_typ
     - 33.36

bank (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - bank_o_load (%)
     - bank_z_load (%)
     - bank_zero (MHz)
   * - ss_bcs_cold
     - 5.316 missed
     - 4.835
     - 279.1
   * - ff_wcs_hot
     - 4.38
     - 3.983
     - 1714
   * - ff_low_hot
     - 4.794
     - 4.365
     - 985.8
   * - tt_low_hot
     - 4.794
     - 4.361
     - 673.3
   * - ff_bcs_low_hot
     - 5.321 missed
     - 4.845
     - 1088
   * - ss_wcs_hot
     - 4.366
     - 3.969
     - 388.1
   * - fs_typ
     - 4.796
     - 4.367
     - 1150
   * - sf_typ
     - 4.796
     - 4.365
     - 814.3

dc (figures, no row)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - out_vin_v
     - vcm_err_v
     - offset_v
     - at_zero
     - at_up100
     - at_down100
     - at_up150
     - at_down150
     - offset_sys_mv
     - out_vin_mv
     - vcm_err_mv
     - track_100_mv
     - track_150_mv
   * - ss_bcs_cold
     - 0.00040071
     - -0.00077025
     - 0.00040863
     - 0.00040949
     - -0.00064009
     - 0.0017251
     - -0.0010879
     - 0.0028418
     - 0.40863
     - 0.40071
     - -0.77025
     - 1.3156
     - 2.4324
   * - ff_wcs_hot
     - -0.0026942
     - 0.0013277
     - -0.0028578
     - -0.0027074
     - -0.0036799
     - -0.00147
     - -0.0041854
     - -0.00013823
     - -2.8578
     - -2.6942
     - 1.3277
     - 1.2374
     - 2.5691
   * - ff_low_hot
     - -0.002667
     - 0.0035521
     - -0.002854
     - -0.0027151
     - -0.0038652
     - -7.2273e-05
     - -0.0044298
     - 0.002835
     - -2.854
     - -2.667
     - 3.5521
     - 2.6428
     - 5.55
   * - tt_low_hot
     - -0.0019262
     - 0.0024444
     - -0.0020022
     - -0.0019616
     - -0.0031935
     - 0.00092901
     - -0.0037664
     - 0.0051625
     - -2.0022
     - -1.9262
     - 2.4444
     - 2.8906
     - 7.1241
   * - ff_bcs_low_hot
     - -0.0029408
     - 0.0042784
     - -0.003139
     - -0.0029989
     - -0.0041334
     - -0.00034928
     - -0.0046939
     - 0.0020636
     - -3.139
     - -2.9408
     - 4.2784
     - 2.6496
     - 5.0625
   * - ss_wcs_hot
     - -0.0011637
     - 0.0010968
     - -0.0011898
     - -0.0011805
     - -0.0025067
     - 0.001557
     - -0.0030973
     - 0.0059821
     - -1.1898
     - -1.1637
     - 1.0968
     - 2.7375
     - 7.1627
   * - fs_typ
     - -0.00050939
     - -0.00074901
     - -0.00050632
     - -0.00050271
     - -0.0013877
     - 0.00049832
     - -0.0018122
     - 0.0013257
     - -0.50632
     - -0.50939
     - -0.74901
     - 1.001
     - 1.8284
   * - sf_typ
     - -0.00034204
     - -4.6911e-05
     - -0.00034312
     - -0.00034178
     - -0.0012691
     - 0.00070282
     - -0.0017195
     - 0.0015497
     - -0.34312
     - -0.34204
     - -0.046911
     - 1.0446
     - 1.8914

passives (rows)
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - passives_ratio (%)
   * - ss_bcs_cold
     - 0.08914
   * - ff_wcs_hot
     - 0.06878
   * - ff_low_hot
     - 0.0749
   * - tt_low_hot
     - 0.07889
   * - ff_bcs_low_hot
     - 0.08297
   * - ss_wcs_hot
     - 0.07303
   * - fs_typ
     - 0.08032
   * - sf_typ
     - 0.0804

power_down (rows)
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - idd_off (uA)
     - idd_off_hot (uA)
     - vin_off (nA)
   * - ss_bcs_cold
     - 0.003523
     - 0.003523
     - 0.1395
   * - ff_wcs_hot
     - 3.381 missed
     - 3.381
     - 234.4 missed
   * - ff_low_hot
     - 3.005 missed
     - 3.005
     - 257.9 missed
   * - tt_low_hot
     - 1.053 missed
     - 1.053
     - 72.31 missed
   * - ff_bcs_low_hot
     - 3.025 missed
     - 3.025
     - 260.5 missed
   * - ss_wcs_hot
     - 0.3403
     - 0.3403
     - 17.49 missed
   * - fs_typ
     - 0.1041
     - 0.1041
     - 2.701
   * - sf_typ
     - 0.03643
     - 0.03643
     - 0.3974

wake_up (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - wake_up (us)
     - wake_level (mV)
     - wake_tone (%)
   * - ss_bcs_cold
     - 10.3
     - 0.0829
     - 0.002968
   * - ff_wcs_hot
     - 10.3
     - 0.3797
     - 0.01197
   * - ff_low_hot
     - 10.3
     - 0.3853
     - 0.01966
   * - tt_low_hot
     - 10.3
     - 0.1922
     - 0.009728
   * - ff_bcs_low_hot
     - 10.3
     - 0.3806
     - 0.0226
   * - ss_wcs_hot
     - 10.3
     - 0.1265
     - 0.003967
   * - fs_typ
     - 10.3
     - 0.1323
     - 0.004408
   * - sf_typ
     - 10.3
     - 0.1768
     - 0.006155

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
     - 0.1844
     - 0.0336
     - 0.1708
     - 0.2106
   * - ff_wcs_hot
     - 0.1307
     - 0.0459
     - 0.1089
     - 0.1329
   * - ff_low_hot
     - 0.1352
     - 0.0313
     - 0.1152
     - 0.1597
   * - tt_low_hot
     - 0.1375
     - 0.0154
     - 0.1203
     - 0.166
   * - ff_bcs_low_hot
     - 0.1835
     - 0.0569
     - 0.1476
     - 0.1897
   * - ss_wcs_hot
     - 0.13
     - 0.0171
     - 0.04
     - 0.1506
   * - fs_typ
     - 0.1408
     - 0.0058
     - 0.1295
     - 0.142
   * - sf_typ
     - 0.1644
     - 0.0037
     - 0.1614
     - 0.1666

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
     - -0.47794
     - 4.1495
     - -0.31072
     - 4.0269e+06
     - 4.0269
     - -0.098782
     - 47.376
     - 4.14
   * - fast
     - -0.95997
     - 5.7016
     - -0.20058
     - 5.5573e+06
     - 5.5573
     - -0.072538
     - 26.151
     - 5.6624

startup_ramp (rows)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - ramp_startup (us)
     - ramp_startup_off (%)
   * - slow, ramp_time=50n
     - 0.3091
     - 0.0001445
   * - slow, ramp_time=1m
     - 0
     - 0.0001444
   * - fast, ramp_time=50n
     - 0.8211
     - 0.1616
   * - fast, ramp_time=1m
     - 0
     - 0.1616
