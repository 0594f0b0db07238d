.. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. Edit the generator, not this file.

The run below was made with ``make crossings`` on commit e20b690, with 7 workers, in 4 min (20 min of CPU time). All 126 cases ran.

signoff simulated in_switch, out_buf and vcm_ref from their schematics wherever a testbench holds them, and every other block from its extracted layout.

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
     - 3.997 MHz
     - ac at ss_wcs_hot
     - none of 8
   * - lp_q
     - locked
     - at least 0.6, at most 0.85
     - 0.676
     - ac at ff_wcs_hot
     - none of 8
   * - lp_gain
     - locked
     - at least -0.5, at most 0.3 dB
     - -0.07047 dB
     - ac at ff_wcs_hot
     - none of 8
   * - thd
     - locked
     - at most -40 dB
     - -49.46 dB
     - thd at tt_low_hot
     - none of 8
   * - noise
     - locked, tt only
     - at most 300 uV
     - 145.9 uV
     - noise at tt_low_hot
     - none of 8
   * - idd
     - locked, tt only
     - at most 750 uA
     - 927.5 uA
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
     - -0.1517 dB
     - func at ss_wcs_hot
     - none of 8
   * - modes
     - locked, tt only
     - at most 1 dB
     - 5.785 dB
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
     - 0.2285 %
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
     - -23.56 dB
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
     - 1.63 fC
     - overlap at ff_wcs_hot
     - none of 8
   * - model_gain
     - project
     - at most 0.5 dB
     - 0.0546 dB
     - model at ff_bcs_low_hot
     - none of 8
   * - ramp_startup
     - crossing
     - at most 10 us
     - 0.7836 us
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
     - 5.949
     - 0.7247
     - -0.09852
     - -23.56 missed
   * - ff_wcs_hot
     - 4.037
     - 0.676
     - -0.07047
     - -28.42 missed
   * - ff_low_hot
     - 4.82
     - 0.6904
     - -0.09701
     - -26.01 missed
   * - tt_low_hot
     - 4.804
     - 0.7107
     - -0.1128
     - -25.12 missed
   * - ff_bcs_low_hot
     - 5.876
     - 0.6973
     - -0.09294
     - -24.12 missed
   * - ss_wcs_hot
     - 3.997
     - 0.7158
     - -0.124
     - -26.04 missed
   * - fs_typ
     - 4.894
     - 0.7121
     - -0.0786
     - -26.45 missed
   * - sf_typ
     - 4.889
     - 0.712
     - -0.08107
     - -26.53 missed

offset (figures, no row)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - vos_avg
     - vos_mv
   * - ss_bcs_cold
     - 0.00020682
     - 0.20682
   * - ff_wcs_hot
     - -0.003335
     - -3.335
   * - ff_low_hot
     - -0.0033793
     - -3.3793
   * - tt_low_hot
     - -0.0024421
     - -2.4421
   * - ff_bcs_low_hot
     - -0.0037219
     - -3.7219
   * - ss_wcs_hot
     - -0.0015624
     - -1.5624
   * - fs_typ
     - -0.00073449
     - -0.73449
   * - sf_typ
     - -0.00060767
     - -0.60767

thd (rows)
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - thd (dB)
   * - ss_bcs_cold
     - -58.85
   * - ff_wcs_hot
     - -52.75
   * - ff_low_hot
     - -50.72
   * - tt_low_hot
     - -49.46
   * - ff_bcs_low_hot
     - -52.42
   * - ss_wcs_hot
     - -51.56
   * - fs_typ
     - -58.24
   * - sf_typ
     - -56.99

noise (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
   * - ss_bcs_cold
     - 124.9
   * - ff_wcs_hot
     - 139.7
   * - ff_low_hot
     - 143.5
   * - tt_low_hot
     - 145.9
   * - ff_bcs_low_hot
     - 145.8
   * - ss_wcs_hot
     - 145.2
   * - fs_typ
     - 128.3
   * - sf_typ
     - 128

supply (rows)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - idd (uA)
   * - ss_bcs_cold
     - 537.3
   * - ff_wcs_hot
     - 925.5 missed
   * - ff_low_hot
     - 846.2 missed
   * - tt_low_hot
     - 771.6 missed
   * - ff_bcs_low_hot
     - 927.5 missed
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
     - 23.26 missed
   * - ff_wcs_hot
     - 25.79 missed
   * - ff_low_hot
     - 24.09 missed
   * - tt_low_hot
     - 23.94 missed
   * - ff_bcs_low_hot
     - 23.05 missed
   * - ss_wcs_hot
     - 24.68 missed
   * - fs_typ
     - 24.92 missed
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
     - 59.63
     - 60.37
     - 66.41
   * - ff_wcs_hot
     - 58.23
     - 50.89
     - 63.77
   * - ff_low_hot
     - 62.08
     - 60.72
     - 65.39
   * - tt_low_hot
     - 60.37
     - 62.94
     - 66.04
   * - ff_bcs_low_hot
     - 63.53
     - 58.25
     - 64.94
   * - ss_wcs_hot
     - 59.46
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
     - 1.422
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
     - 1.434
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
     - -0.09994
   * - ff_wcs_hot
     - -0.07822
   * - ff_low_hot
     - -0.1215
   * - tt_low_hot
     - -0.1447
   * - ff_bcs_low_hot
     - -0.1108
   * - ss_wcs_hot
     - -0.1517
   * - fs_typ
     - -0.08114
   * - sf_typ
     - -0.08349

modes (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - modes (dB)
   * - ss_bcs_cold
     - 3.909 missed
   * - ff_wcs_hot
     - 5.187 missed
   * - ff_low_hot
     - 2.001 missed
   * - tt_low_hot
     - 1.86 missed
   * - ff_bcs_low_hot
     - 2.814 missed
   * - ss_wcs_hot
     - 5.785 missed
   * - fs_typ
     - 0.8156
   * - sf_typ
     - 0.8078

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
     - 0.8556
   * - ff_wcs_hot
     - 1.63
   * - ff_low_hot
     - 1.592
   * - tt_low_hot
     - 0.9516
   * - ff_bcs_low_hot
     - 1.624
   * - ss_wcs_hot
     - 0.7906
   * - fs_typ
     - 0.9413
   * - sf_typ
     - 0.8427

model (rows)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - model_f0 (%)
     - model_gain (dB)
   * - ss_bcs_cold
     - 0.2285
     - 0.0211
   * - ff_wcs_hot
     - 0.1516
     - 0.0438
   * - ff_low_hot
     - 0.1612
     - 0.0246
   * - tt_low_hot
     - 0.1679
     - 0.0111
   * - ff_bcs_low_hot
     - 0.2174
     - 0.0546
   * - ss_wcs_hot
     - 0.1514
     - 0.0224
   * - fs_typ
     - 0.1673
     - 0.0017
   * - sf_typ
     - 0.1933
     - 0.0039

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
     - -0.14183
     - 4.1687
     - 0.017428
     - 4.0485e+06
     - 4.0485
     - -0.097964
     - 43.336
     - 4.0926
   * - fast
     - -0.58907
     - 5.781
     - 0.15645
     - 5.6223e+06
     - 5.6223
     - -0.062161
     - 27.93
     - 5.6234

startup_ramp (rows)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - ramp_startup (us)
     - ramp_startup_off (%)
   * - slow, ramp_time=50n
     - 0.3827
     - 0.0001444
   * - slow, ramp_time=1m
     - 0
     - 0.0001444
   * - fast, ramp_time=50n
     - 0.7836
     - 0.1612
   * - fast, ramp_time=1m
     - 0
     - 0.1612
