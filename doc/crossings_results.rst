.. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. Edit the generator, not this file.

The run below was made with ``make crossings`` on commit 5a0b4d7, with 7 workers, in 23 min (130 min of CPU time). All 174 cases ran.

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
     - 3.993 MHz
     - ac at ss_wcs_hot
     - none of 8
   * - lp_q
     - locked
     - at least 0.6, at most 0.85
     - 0.6705
     - ac at ff_wcs_hot
     - none of 8
   * - lp_gain
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.07694 dB
     - ac at ff_wcs_hot
     - none of 8
   * - thd
     - locked
     - at most -40 dB
     - -49.73 dB
     - thd at tt_low_hot
     - none of 8
   * - noise
     - locked, tt only
     - at most 300 uV
     - 144 uV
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
     - 1.154 %
     - switch at ss_bcs_cold
     - none of 8
   * - func
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.1514 dB
     - func at ss_wcs_hot
     - none of 8
   * - modes
     - locked, tt only
     - at most 1 dB
     - 5.891 dB
     - modes at ss_wcs_hot
     - 6 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot
   * - pm_dvcc
     - locked
     - at least 45 deg
     - 55.59 deg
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
     - 63.6 deg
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
     - 0.2317 %
     - model at ff_bcs_low_hot
     - none of 8
   * - psrr
     - stretch
     - at least 30 dB
     - 23.1 dB
     - psrr at ff_bcs_low_hot
     - 8 of 8: ss_bcs_cold, ff_wcs_hot, ff_low_hot, tt_low_hot, ff_bcs_low_hot, ss_wcs_hot, fs_typ, sf_typ
   * - lp_stop
     - project
     - at most -30 dB
     - -23.67 dB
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
     - 2.545 uS
     - dvcc at ff_bcs_low_hot
     - none of 8
   * - vcm_impedance
     - project
     - at most 5 %
     - 4.435 %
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
     - 0.057 dB
     - model at ff_bcs_low_hot
     - none of 8
   * - model_f0_code0
     - project
     - at most 3 %
     - 0.2364 %
     - model at ss_bcs_cold
     - none of 8
   * - model_f0_code7
     - project
     - at most 3 %
     - 0.2403 %
     - model at ss_bcs_cold
     - none of 8
   * - tune_step_max
     - project
     - at most 13 %
     - 11.34 %
     - tune at ff_wcs_hot
     - none of 8
   * - tune_step_min
     - project
     - at least 3 %
     - 6.51 %
     - tune at ss_bcs_cold
     - none of 8
   * - tune_reach
     - project
     - at most 6.5 %
     - 2.277 %
     - tune at ss_wcs_hot
     - none of 8
   * - tune_q_low
     - project
     - at least 0.6
     - 0.6661
     - tune at ff_wcs_hot
     - none of 8
   * - tune_q_high
     - project
     - at most 0.85
     - 0.7368
     - tune at ss_bcs_cold
     - none of 8
   * - tune_modes
     - project, tt only
     - at most 1 dB
     - 8.662 dB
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
     - 5.894
     - 0.7169
     - -0.09738
     - -23.67 missed
   * - ff_wcs_hot
     - 4.032
     - 0.6705
     - -0.07694
     - -28.49 missed
   * - ff_low_hot
     - 4.797
     - 0.6841
     - -0.1011
     - -26.08 missed
   * - tt_low_hot
     - 4.779
     - 0.7044
     - -0.1124
     - -25.19 missed
   * - ff_bcs_low_hot
     - 5.821
     - 0.6905
     - -0.09608
     - -24.24 missed
   * - ss_wcs_hot
     - 3.993
     - 0.7094
     - -0.1224
     - -26.06 missed
   * - fs_typ
     - 4.867
     - 0.7065
     - -0.07785
     - -26.54 missed
   * - sf_typ
     - 4.862
     - 0.7061
     - -0.08011
     - -26.63 missed

offset (figures, no row)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vos_avg
     - vos_mv
   * - ss_bcs_cold
     - 0.00020825
     - 0.20825
   * - ff_wcs_hot
     - -0.0033655
     - -3.3655
   * - ff_low_hot
     - -0.0034062
     - -3.4062
   * - tt_low_hot
     - -0.0024442
     - -2.4442
   * - ff_bcs_low_hot
     - -0.0037457
     - -3.7457
   * - ss_wcs_hot
     - -0.0015597
     - -1.5597
   * - fs_typ
     - -0.00073365
     - -0.73365
   * - sf_typ
     - -0.00060623
     - -0.60623

thd (rows)
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - thd (dB)
   * - ss_bcs_cold
     - -58.84
   * - ff_wcs_hot
     - -52.84
   * - ff_low_hot
     - -51.17
   * - tt_low_hot
     - -49.73
   * - ff_bcs_low_hot
     - -52.93
   * - ss_wcs_hot
     - -51.81
   * - fs_typ
     - -58.37
   * - sf_typ
     - -57.12

noise (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
   * - ss_bcs_cold
     - 123.1
   * - ff_wcs_hot
     - 138
   * - ff_low_hot
     - 141.6
   * - tt_low_hot
     - 144
   * - ff_bcs_low_hot
     - 143.8
   * - ss_wcs_hot
     - 143.5
   * - fs_typ
     - 126.7
   * - sf_typ
     - 126.3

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
     - 771.6 missed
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
     - 23.3 missed
   * - ff_wcs_hot
     - 25.93 missed
   * - ff_low_hot
     - 24.18 missed
   * - tt_low_hot
     - 24.01 missed
   * - ff_bcs_low_hot
     - 23.1 missed
   * - ss_wcs_hot
     - 24.79 missed
   * - fs_typ
     - 25.01 missed
   * - sf_typ
     - 25.22 missed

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
     - 60.09
     - 60.37
     - 66.28
   * - ff_wcs_hot
     - 58.87
     - 50.89
     - 63.6
   * - ff_low_hot
     - 62.66
     - 60.72
     - 65.24
   * - tt_low_hot
     - 60.89
     - 62.94
     - 65.91
   * - ff_bcs_low_hot
     - 64.1
     - 58.26
     - 64.79
   * - ss_wcs_hot
     - 59.94
     - 68.24
     - 67.34
   * - fs_typ
     - 55.84
     - 58.35
     - 64.63
   * - sf_typ
     - 55.59
     - 57.83
     - 64.78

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
     - -0.09969
   * - ff_wcs_hot
     - -0.0861
   * - ff_low_hot
     - -0.1255
   * - tt_low_hot
     - -0.1446
   * - ff_bcs_low_hot
     - -0.1132
   * - ss_wcs_hot
     - -0.1514
   * - fs_typ
     - -0.08148
   * - sf_typ
     - -0.08364

modes (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - modes (dB)
     - tune_modes (dB)
   * - ss_bcs_cold
     - 4.073 missed
     - 4.23 missed
   * - ff_wcs_hot
     - 5.28 missed
     - 6.947 missed
   * - ff_low_hot
     - 2.175 missed
     - 3.794 missed
   * - tt_low_hot
     - 2.039 missed
     - 3.832 missed
   * - ff_bcs_low_hot
     - 2.953 missed
     - 3.111 missed
   * - ss_wcs_hot
     - 5.891 missed
     - 8.662 missed
   * - fs_typ
     - 0.984
     - 2.223 missed
   * - sf_typ
     - 0.9765
     - 2.191 missed

dvcc (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - z_transfer (%)
     - z_conductance (uS)
   * - ss_bcs_cold
     - 0.6878
     - 1.341
   * - ff_wcs_hot
     - 0.6396
     - 1.097
   * - ff_low_hot
     - 0.8173
     - 2.051
   * - tt_low_hot
     - 0.931
     - 2.034
   * - ff_bcs_low_hot
     - 0.8091
     - 2.545
   * - ss_wcs_hot
     - 1.101
     - 1.737
   * - fs_typ
     - 0.5646
     - 0.9742
   * - sf_typ
     - 0.5596
     - 1.015

vcmz (rows)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vcm_impedance (%)
   * - ss_bcs_cold
     - 4.435
   * - ff_wcs_hot
     - 2.869
   * - ff_low_hot
     - 3.56
   * - tt_low_hot
     - 3.86
   * - ff_bcs_low_hot
     - 3.777
   * - ss_wcs_hot
     - 4.027
   * - fs_typ
     - 3.376
   * - sf_typ
     - 3.433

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
     - 10.93
     - 6.51
     - 0.3759
     - 0.7094
     - 0.7368
   * - ff_wcs_hot
     - 11.34
     - 6.681
     - 1.047
     - 0.6661
     - 0.6823
   * - ff_low_hot
     - 11.1
     - 6.582
     - 0.07025
     - 0.6783
     - 0.6997
   * - tt_low_hot
     - 11.06
     - 6.568
     - 0.4303
     - 0.698
     - 0.7211
   * - ff_bcs_low_hot
     - 10.96
     - 6.529
     - 0.9265
     - 0.6838
     - 0.7083
   * - ss_wcs_hot
     - 11.1
     - 6.585
     - 2.277
     - 0.7031
     - 0.7259
   * - fs_typ
     - 11.24
     - 6.632
     - 1.397
     - 0.7012
     - 0.7202
   * - sf_typ
     - 11.22
     - 6.63
     - 1.302
     - 0.7008
     - 0.72

tune_change (rows)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - tune_change (us)
   * - ss_bcs_cold
     - 0.22
   * - ff_wcs_hot
     - 0.334
   * - ff_low_hot
     - 0.28
   * - tt_low_hot
     - 0.268
   * - ff_bcs_low_hot
     - 0.238
   * - ss_wcs_hot
     - 0.304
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
     - 26.03
   * - ff_wcs_hot
     - 24.07
   * - ff_low_hot
     - 24.02
   * - tt_low_hot
     - 29.57
   * - ff_bcs_low_hot
     - 24.87
   * - ss_wcs_hot
     - 32.06
   * - fs_typ
     - 32.66
   * - sf_typ
     - 33.34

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
     - 0.00024185
     - 0.002891
     - 0.00020825
     - 0.00020953
     - -0.00081045
     - 0.0014778
     - -0.0012362
     - 0.0025059
     - 0.20825
     - 0.24185
     - 2.891
     - 1.2682
     - 2.2964
   * - ff_wcs_hot
     - -0.0032041
     - 0.0012404
     - -0.0033655
     - -0.003215
     - -0.0041229
     - -0.0021686
     - -0.0046088
     - -0.0012303
     - -3.3655
     - -3.2041
     - 1.2404
     - 1.0464
     - 1.9847
   * - ff_low_hot
     - -0.0032314
     - 0.0030506
     - -0.0034062
     - -0.0032672
     - -0.0043092
     - -0.0012743
     - -0.0048439
     - -0.00038222
     - -3.4062
     - -3.2314
     - 3.0506
     - 1.9929
     - 2.885
   * - tt_low_hot
     - -0.0023574
     - 0.0035114
     - -0.0024442
     - -0.0024032
     - -0.0035429
     - 3.5231e-05
     - -0.0040859
     - 0.0030959
     - -2.4442
     - -2.3574
     - 3.5114
     - 2.4384
     - 5.4991
   * - ff_bcs_low_hot
     - -0.0035658
     - 0.0035535
     - -0.0037457
     - -0.0036055
     - -0.0046061
     - -0.0018771
     - -0.0051302
     - -0.0023229
     - -3.7457
     - -3.5658
     - 3.5535
     - 1.7284
     - 1.5247
   * - ss_wcs_hot
     - -0.0014976
     - 0.0036923
     - -0.0015597
     - -0.00155
     - -0.0028041
     - 0.00087356
     - -0.0033655
     - 0.0046008
     - -1.5597
     - -1.4976
     - 3.6923
     - 2.4236
     - 6.1508
   * - fs_typ
     - -0.00071953
     - 0.0011643
     - -0.00073365
     - -0.00072987
     - -0.0015905
     - 0.00023059
     - -0.0020042
     - 0.0010027
     - -0.73365
     - -0.71953
     - 1.1643
     - 0.96046
     - 1.7326
   * - sf_typ
     - -0.00058369
     - 0.002292
     - -0.00060623
     - -0.00060462
     - -0.0014974
     - 0.00036472
     - -0.0019356
     - 0.0010892
     - -0.60623
     - -0.58369
     - 2.292
     - 0.96935
     - 1.6939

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
     - 0.2249
     - 0.0348
     - 0.2364
     - 0.2403
   * - ff_wcs_hot
     - 0.1558
     - 0.0464
     - 0.1518
     - 0.1501
   * - ff_low_hot
     - 0.1692
     - 0.0338
     - 0.1725
     - 0.1771
   * - tt_low_hot
     - 0.1703
     - 0.0229
     - 0.1802
     - 0.1869
   * - ff_bcs_low_hot
     - 0.2317
     - 0.057
     - 0.2204
     - 0.2213
   * - ss_wcs_hot
     - 0.1575
     - 0.0244
     - 0.1032
     - 0.1655
   * - fs_typ
     - 0.1684
     - 0.0009
     - 0.1842
     - 0.1653
   * - sf_typ
     - 0.1929
     - 0.0003
     - 0.2122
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
     - -0.5095
     - 4.1591
     - -0.27079
     - 4.062e+06
     - 4.062
     - -0.096815
     - 48.449
     - 4.14
   * - fast
     - -1.0068
     - 5.7016
     - -0.1782
     - 5.5835e+06
     - 5.5835
     - -0.061343
     - 26.19
     - 5.6494

startup_ramp (rows)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - ramp_startup (us)
     - ramp_startup_off (%)
   * - slow, ramp_time=50n
     - 0.3767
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
