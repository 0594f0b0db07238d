.. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. Edit the generator, not this file.

The run below was made with ``make crossings`` on commit b39718a, with 6 workers, in 19 min (96 min of CPU time). All 150 cases ran.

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
     - 5.996 MHz
     - ac at ss_bcs_cold
     - none of 8
   * - lp_q
     - locked
     - at least 0.6, at most 0.85
     - 0.693
     - ac at ff_wcs_hot
     - none of 8
   * - lp_gain
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.07576 dB
     - ac at ff_wcs_hot
     - none of 8
   * - thd
     - locked
     - at most -40 dB
     - -49.47 dB
     - thd at tt_low_hot
     - none of 8
   * - noise
     - locked, tt only
     - at most 300 uV
     - 149.6 uV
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
     - -0.1445 dB
     - func at ss_wcs_hot
     - none of 8
   * - modes
     - locked, tt only
     - at most 1 dB
     - 5.676 dB
     - modes at ss_wcs_hot
     - 6 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - pm_dvcc
     - locked
     - at least 45 deg
     - 54.87 deg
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
     - 1.861 us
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
     - 0.2302 %
     - model at ss_bcs_cold
     - none of 8
   * - psrr
     - stretch
     - at least 30 dB
     - 23.05 dB
     - psrr at ff_bcs_low_hot
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - lp_stop
     - project
     - at most -30 dB
     - -23.25 dB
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
     - 1.656 fC
     - overlap at ff_wcs_hot
     - none of 8
   * - model_gain
     - project
     - at most 0.5 dB
     - 0.0591 dB
     - model at ff_bcs_low_hot
     - none of 8
   * - model_f0_code0
     - project
     - at most 3 %
     - 0.2371 %
     - model at ff_bcs_low_hot
     - none of 8
   * - model_f0_code7
     - project
     - at most 3 %
     - 0.234 %
     - model at ss_bcs_cold
     - none of 8
   * - tune_step_max
     - project
     - at most 13 %
     - 12.95 %
     - tune at ff_wcs_hot
     - none of 8
   * - tune_step_min
     - project
     - at least 3 %
     - 7.104 %
     - tune at ss_bcs_cold
     - none of 8
   * - tune_reach
     - project
     - at most 6.5 %
     - 2.784 %
     - tune at fs_typ
     - none of 8
   * - tune_q_low
     - project
     - at least 0.6
     - 0.683
     - tune at ff_wcs_hot
     - none of 8
   * - tune_q_high
     - project
     - at most 0.85
     - 0.7824
     - tune at ss_bcs_cold
     - none of 8
   * - tune_modes
     - project, tt only
     - at most 1 dB
     - 7.225 dB
     - modes at ss_wcs_hot
     - 6 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - tune_change
     - project
     - at most 5 us
     - 2.92 us
     - tune_change at ff_wcs_hot
     - none of 8
   * - bank_o_load
     - project
     - at most 5 %
     - 2.51 %
     - bank at ff_bcs_low_hot
     - none of 8
   * - bank_z_load
     - project
     - at most 5 %
     - 2.153 %
     - bank at ff_bcs_low_hot
     - none of 8
   * - bank_zero
     - project
     - at least 200 MHz
     - 590.5 MHz
     - bank at ss_wcs_hot
     - none of 8
   * - ramp_startup
     - crossing
     - at most 10 us
     - 0.7864 us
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
     - 5.996
     - 0.7418
     - -0.09841
     - -23.25 missed
   * - ff_wcs_hot
     - 4.076
     - 0.693
     - -0.07576
     - -28.08 missed
   * - ff_low_hot
     - 4.862
     - 0.7076
     - -0.1012
     - -25.68 missed
   * - tt_low_hot
     - 4.846
     - 0.7296
     - -0.1137
     - -24.8 missed
   * - ff_bcs_low_hot
     - 5.915
     - 0.7146
     - -0.09659
     - -23.82 missed
   * - ss_wcs_hot
     - 4.04
     - 0.7347
     - -0.1239
     - -25.69 missed
   * - fs_typ
     - 4.934
     - 0.7319
     - -0.07858
     - -26.13 missed
   * - sf_typ
     - 4.93
     - 0.7313
     - -0.08091
     - -26.21 missed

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
     - -0.0033624
     - -3.3624
   * - ff_low_hot
     - -0.0034053
     - -3.4053
   * - tt_low_hot
     - -0.0024472
     - -2.4472
   * - ff_bcs_low_hot
     - -0.0037459
     - -3.7459
   * - ss_wcs_hot
     - -0.001563
     - -1.563
   * - fs_typ
     - -0.00073484
     - -0.73484
   * - sf_typ
     - -0.00060772
     - -0.60772

thd (rows)
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - thd (dB)
   * - ss_bcs_cold
     - -58.8
   * - ff_wcs_hot
     - -52.57
   * - ff_low_hot
     - -50.83
   * - tt_low_hot
     - -49.47
   * - ff_bcs_low_hot
     - -52.57
   * - ss_wcs_hot
     - -51.53
   * - fs_typ
     - -58.18
   * - sf_typ
     - -56.89

noise (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
   * - ss_bcs_cold
     - 127.9
   * - ff_wcs_hot
     - 143
   * - ff_low_hot
     - 147
   * - tt_low_hot
     - 149.6
   * - ff_bcs_low_hot
     - 149.3
   * - ss_wcs_hot
     - 149
   * - fs_typ
     - 131.6
   * - sf_typ
     - 131.2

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
     - 23.25 missed
   * - ff_wcs_hot
     - 25.82 missed
   * - ff_low_hot
     - 24.1 missed
   * - tt_low_hot
     - 23.94 missed
   * - ff_bcs_low_hot
     - 23.05 missed
   * - ss_wcs_hot
     - 24.68 missed
   * - fs_typ
     - 24.93 missed
   * - sf_typ
     - 25.14 missed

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
     - 59.34
     - 60.37
     - 66.4
   * - ff_wcs_hot
     - 58.12
     - 50.89
     - 63.77
   * - ff_low_hot
     - 61.89
     - 60.72
     - 65.39
   * - tt_low_hot
     - 60.14
     - 62.94
     - 66.04
   * - ff_bcs_low_hot
     - 63.29
     - 58.25
     - 64.94
   * - ss_wcs_hot
     - 59.23
     - 68.24
     - 67.45
   * - fs_typ
     - 55.14
     - 58.34
     - 64.78
   * - sf_typ
     - 54.87
     - 57.83
     - 64.91

startup (rows)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - startup (us)
     - startup_off (%)
   * - ss_bcs_cold
     - 1.424
     - 0.0001129
   * - ff_wcs_hot
     - 1.702
     - 0.2031
   * - ff_low_hot
     - 1.788
     - 0.1786
   * - tt_low_hot
     - 1.861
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
     - 1.448
     - 0.001269

func (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - func (dB)
   * - ss_bcs_cold
     - -0.09686
   * - ff_wcs_hot
     - -0.07617
   * - ff_low_hot
     - -0.1203
   * - tt_low_hot
     - -0.1405
   * - ff_bcs_low_hot
     - -0.1107
   * - ss_wcs_hot
     - -0.1445
   * - fs_typ
     - -0.07627
   * - sf_typ
     - -0.07854

modes (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - modes (dB)
     - tune_modes (dB)
   * - ss_bcs_cold
     - 3.674 missed
     - 3.66 missed
   * - ff_wcs_hot
     - 5.031 missed
     - 5.622 missed
   * - ff_low_hot
     - 1.855 missed
     - 2.373 missed
   * - tt_low_hot
     - 1.724 missed
     - 2.365 missed
   * - ff_bcs_low_hot
     - 2.716 missed
     - 2.841 missed
   * - ss_wcs_hot
     - 5.676 missed
     - 7.225 missed
   * - fs_typ
     - 0.6513
     - 0.8347
   * - sf_typ
     - 0.6428
     - 0.829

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
     - 0.9027
   * - ff_wcs_hot
     - 1.656
   * - ff_low_hot
     - 1.615
   * - tt_low_hot
     - 0.9845
   * - ff_bcs_low_hot
     - 1.648
   * - ss_wcs_hot
     - 0.8272
   * - fs_typ
     - 0.9777
   * - sf_typ
     - 0.8959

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
     - 12.38
     - 7.104
     - 0.0989
     - 0.7275
     - 0.7824
   * - ff_wcs_hot
     - 12.95
     - 7.291
     - 2.31
     - 0.683
     - 0.7198
   * - ff_low_hot
     - 12.63
     - 7.183
     - 1.288
     - 0.6957
     - 0.7402
   * - tt_low_hot
     - 12.59
     - 7.164
     - 0.9513
     - 0.7166
     - 0.765
   * - ff_bcs_low_hot
     - 12.43
     - 7.115
     - 1.284
     - 0.7015
     - 0.7503
   * - ss_wcs_hot
     - 12.66
     - 7.191
     - 1.073
     - 0.7218
     - 0.7705
   * - fs_typ
     - 12.81
     - 7.235
     - 2.784
     - 0.7203
     - 0.7631
   * - sf_typ
     - 12.79
     - 7.233
     - 2.708
     - 0.7197
     - 0.7628

tune_change (rows)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - tune_change (us)
   * - ss_bcs_cold
     - 0.22
   * - ff_wcs_hot
     - 2.92
   * - ff_low_hot
     - 0.282
   * - tt_low_hot
     - 0.27
   * - ff_bcs_low_hot
     - 0.24
   * - ss_wcs_hot
     - 0.306
   * - fs_typ
     - 0.338
   * - sf_typ
     - 0.342

bank (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - bank_o_load (%)
     - bank_z_load (%)
     - bank_zero (MHz)
   * - ss_bcs_cold
     - 2.427
     - 2.071
     - 602.9
   * - ff_wcs_hot
     - 2.152
     - 1.855
     - 1568
   * - ff_low_hot
     - 2.287
     - 1.964
     - 1104
   * - tt_low_hot
     - 2.24
     - 1.917
     - 862.5
   * - ff_bcs_low_hot
     - 2.51
     - 2.153
     - 1224
   * - ss_wcs_hot
     - 2.034
     - 1.737
     - 590.5
   * - fs_typ
     - 2.283
     - 1.961
     - 1323
   * - sf_typ
     - 2.258
     - 1.935
     - 1050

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
     - 0.2302
     - 0.0219
     - 0.2142
     - 0.234
   * - ff_wcs_hot
     - 0.1572
     - 0.0575
     - 0.1551
     - 0.1531
   * - ff_low_hot
     - 0.1674
     - 0.0182
     - 0.1606
     - 0.1645
   * - tt_low_hot
     - 0.1795
     - 0.003
     - 0.143
     - 0.1794
   * - ff_bcs_low_hot
     - 0.2236
     - 0.0591
     - 0.2371
     - 0.222
   * - ss_wcs_hot
     - 0.1516
     - 0.0358
     - 0.1315
     - 0.1691
   * - fs_typ
     - 0.1714
     - 0.0089
     - 0.1523
     - 0.1629
   * - sf_typ
     - 0.1963
     - 0.0081
     - 0.1835
     - 0.1865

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
     - 0.27553
     - 4.1976
     - -0.12055
     - 3.9394e+06
     - 3.9394
     - -0.09753
     - 22.932
     - 4.1495
   * - fast
     - -0.21446
     - 5.7943
     - 0.0049343
     - 5.4666e+06
     - 5.4666
     - -0.062367
     - 33.907
     - 5.6885

startup_ramp (rows)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - ramp_startup (us)
     - ramp_startup_off (%)
   * - slow, ramp_time=50n
     - 0.3807
     - 0.0001444
   * - slow, ramp_time=1m
     - 0
     - 0.0001444
   * - fast, ramp_time=50n
     - 0.7864
     - 0.1612
   * - fast, ramp_time=1m
     - 0
     - 0.1612
