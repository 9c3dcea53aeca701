Crossings of the supply and temperature ranges
==============================================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

Each block's shortest bench was run once at each crossing of the specification's supply
and temperature ranges, on the schematic netlists and without mismatch. Every run was
``signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0``, started by
``make crossings`` on commit 136cca0.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - slow_cold_low
     - ss
     - 1.08
     - 0
     - wcs
   * - slow_hot_low
     - ss
     - 1.08
     - 70
     - wcs
   * - fast_cold_low
     - ff
     - 1.08
     - 0
     - bcs
   * - fast_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - typical_passives_wcs
     - tt
     - 1.2
     - 27
     - wcs
   * - typical_passives_bcs
     - tt
     - 1.2
     - 27
     - bcs

Misses and failures
-------------------

- integrator ``park_mirror_mv`` is 733.744 at slow_cold_low, against VRST - 30 to VRST + 340 mV (parked inside the VINT range).
- integrator ``park_reference_mv`` is 382.388 at slow_hot_low, against VRST - 30 to VRST + 340 mV (parked inside the VINT range).
- integrator ``discharge_codes_k16`` is 32.1661 at slow_hot_low, against 32 - 1.5 - d/T to 32 + 1.5 - d/T, d from the comparator bench (crossing at k = 16 within 1.5 - d/T late, 1.5 + d/T early).
- integrator ``swing_k16_mv`` is 341.718 at fast_cold_low, against at most 340 (VINT range, VRST to VRST + 340 mV).
- integrator ``swing_k16_mv`` is 342.361 at typical_passives_bcs, against at most 340 (VINT range, VRST to VRST + 340 mV).
- comparator ``delay_ns`` is 659.453 at slow_hot_low, against at most 40 (comparator delay).

The stretch row rout_stretch reads 3.52198 at slow_cold_low, against at least 5; it gates nothing.
The stretch row rout_stretch reads 1.22396 at slow_hot_low, against at least 5; it gates nothing.
The stretch row rout_stretch reads 2.99964 at fast_cold_low, against at least 5; it gates nothing.
The stretch row rout_stretch reads 1.28228 at fast_hot_low, against at least 5; it gates nothing.
The stretch row rout_stretch reads 2.53718 at typical_passives_wcs, against at least 5; it gates nothing.
The stretch row rout_stretch reads 2.53718 at typical_passives_bcs, against at least 5; it gates nothing.

Figures
-------

A figure that misses its bound is marked (miss). A bound is a row of the specification
or of the project, or else a budget of the project's plan, as named beside it.

rout
~~~~

The rout bench shows the unit branch and bias generator.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``vbn_v``
     - 0.34029
     - 0.304645
     - 0.256773
     - 0.220906
     - 0.284808
     - 0.284808
     -  
   * - ``vcn_v``
     - 0.432309
     - 0.403457
     - 0.332395
     - 0.302457
     - 0.370595
     - 0.370595
     -  
   * - ``vrst_v``
     - 0.390628
     - 0.434486
     - 0.368364
     - 0.407165
     - 0.402545
     - 0.402545
     - at least 0.36, at most 0.44 (VRST 0.40 V within 40 mV)
   * - ``vds1_v``
     - 0.147361
     - 0.178137
     - 0.141293
     - 0.171519
     - 0.156728
     - 0.156728
     -  
   * - ``i_off_na``
     - 0.000208318
     - 0.00426149
     - 0.0131166
     - 0.214451
     - 0.00595536
     - 0.00595536
     - at most 0.4 (off-cell leakage, 0.2% of a unit)
   * - ``vrst_rout_kohm``
     - 123.029
     - 151.521
     - 119.856
     - 147.729
     - 132.343
     - 132.343
     - at most 200 (VRST output resistance)
   * - ``idd_bias_a``
     - 1.321013e-06
     - 1.326005e-06
     - 1.332874e-06
     - 1.333936e-06
     - 1.333596e-06
     - 1.333596e-06
     -  
   * - ``idd_standby_a``
     - 1.721589e-11
     - 4.284012e-10
     - 2.824779e-10
     - 4.130095e-09
     - 2.522519e-10
     - 2.522477e-10
     -  
   * - ``idd_bias_ua``
     - 1.32101
     - 1.326
     - 1.33287
     - 1.33394
     - 1.3336
     - 1.3336
     -  
   * - ``idd_bias_standby_na``
     - 0.0172159
     - 0.428401
     - 0.282478
     - 4.13009
     - 0.252252
     - 0.252248
     -  
   * - ``vbn_standby``
     - 3.839031e-09
     - 7.444875e-09
     - 4.851510e-08
     - 9.735362e-08
     - 2.489212e-08
     - 2.489214e-08
     -  
   * - ``vcn_standby``
     - 2.604582e-09
     - 3.005746e-08
     - 3.264691e-08
     - 2.506448e-07
     - 1.876113e-08
     - 1.876113e-08
     -  
   * - ``vrst_standby``
     - 2.039037e-08
     - 6.574940e-07
     - 2.942849e-07
     - 5.392285e-06
     - 2.673883e-07
     - 2.673883e-07
     -  
   * - ``standby_bias_max_mv``
     - 2.03904E-05
     - 0.000657494
     - 0.000294285
     - 0.00539229
     - 0.000267388
     - 0.000267388
     -  
   * - ``wake_vrst_us``
     - 7.675
     - 8.555
     - 6.545
     - 7.525
     - 7.755
     - 7.165
     -  
   * - ``wake_vbn_us``
     - 5.635
     - 6.285
     - 5.165
     - 5.925
     - 5.675
     - 5.625
     -  
   * - ``wake_vcn_us``
     - 6.175
     - 6.905
     - 5.705
     - 6.505
     - 6.245
     - 6.185
     -  
   * - ``wake_bias_us``
     - 7.675
     - 8.555
     - 6.545
     - 7.525
     - 7.755
     - 7.165
     - at most 12.8 (bias settled within WAKE, 128 clocks)
   * - ``vbn_up``
     - 3.402906e-01
     - 3.046464e-01
     - 2.567760e-01
     - 2.209995e-01
     - 2.848101e-01
     - 2.848101e-01
     -  
   * - ``vcn_up``
     - 4.323088e-01
     - 4.034581e-01
     - 3.323977e-01
     - 3.025607e-01
     - 3.705966e-01
     - 3.705966e-01
     -  
   * - ``vrst_up``
     - 3.906281e-01
     - 4.344882e-01
     - 3.683702e-01
     - 4.073385e-01
     - 4.025477e-01
     - 4.025477e-01
     -  
   * - ``startup_error_mv``
     - 0.0006
     - 0.0022
     - 0.0062
     - 0.1735
     - 0.0027
     - 0.0027
     -  
   * - ``rout_min_gohm``
     - 3.52198
     - 1.22396
     - 2.99964
     - 1.28228
     - 2.53718
     - 2.53718
     - at least 1 (specification row rout); at least 5 (specification row rout_stretch, stretch)
   * - ``rout_min_at_v``
     - 0.35
     - 0.35
     - 0.35
     - 0.35
     - 0.35
     - 0.35
     -  

vbn_step
~~~~~~~~

The vbn_step bench shows the bias loop with every row switched on.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``q0``
     - 1.080000e+00
     - 1.080000e+00
     - 1.080000e+00
     - 1.079996e+00
     - 1.200000e+00
     - 1.200000e+00
     -  
   * - ``q15``
     - 1.080000e+00
     - 1.080000e+00
     - 1.080000e+00
     - 1.079996e+00
     - 1.200000e+00
     - 1.200000e+00
     -  
   * - ``q_min_v``
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.2
     - 1.2
     - at least VDD / 2 (every weight written to 1)
   * - ``vbn_before``
     - 3.402720e-01
     - 3.046254e-01
     - 2.567043e-01
     - 2.204771e-01
     - 2.847648e-01
     - 2.847747e-01
     -  
   * - ``vbn_final``
     - 3.402730e-01
     - 3.046109e-01
     - 2.566945e-01
     - 2.199241e-01
     - 2.847697e-01
     - 2.847625e-01
     -  
   * - ``vbn_low``
     - 2.630590e-01
     - 2.295471e-01
     - 1.917301e-01
     - 1.569958e-01
     - 2.131107e-01
     - 2.122089e-01
     -  
   * - ``vbn_high``
     - 3.416637e-01
     - 3.057841e-01
     - 2.576721e-01
     - 2.211985e-01
     - 2.858378e-01
     - 2.858543e-01
     -  
   * - ``vbn_dip_mv``
     - 77.214
     - 75.0638
     - 64.9644
     - 62.9283
     - 71.659
     - 72.5536
     -  
   * - ``vbn_overshoot_mv``
     - 1.3907
     - 1.1732
     - 0.9776
     - 1.2744
     - 1.0681
     - 1.0918
     -  
   * - ``vbn_shift_mv``
     - 0.001
     - -0.0145
     - -0.0098
     - -0.553
     - 0.0049
     - -0.0122
     -  
   * - ``vbn_settle_clocks``
     - 35.0441
     - 40.5595
     - 32.8255
     - 39.0127
     - 36.2684
     - 36.1006
     - at most 48 (VBN within 0.2 mV within SETTLE, 48 clocks)

integrator
~~~~~~~~~~

The integrator bench shows the mirror, integrator and reference steering.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``b1``
     - 0.368645 to 0.671403 (10 values)
     - 0.411459 to 0.716186 (10 values)
     - 0.341814 to 0.710024 (10 values)
     - 0.380171 to 0.744611 (10 values)
     - 0.380917 to 0.683755 (10 values)
     - 0.376253 to 0.744807 (10 values)
     -  
   * - ``b2``
     - 0.366041 to 0.671403 (10 values)
     - 0.408846 to 0.716186 (10 values)
     - 0.338673 to 0.710023 (10 values)
     - 0.37704 to 0.74461 (10 values)
     - 0.378344 to 0.683755 (10 values)
     - 0.373126 to 0.744807 (10 values)
     -  
   * - ``a1``
     - 0.365008 to 0.671403 (10 values)
     - 0.407815 to 0.716187 (10 values)
     - 0.337462 to 0.710025 (10 values)
     - 0.375835 to 0.74462 (10 values)
     - 0.377349 to 0.683755 (10 values)
     - 0.371916 to 0.744808 (10 values)
     -  
   * - ``a2``
     - 0.36501 to 0.671403 (10 values)
     - 0.407816 to 0.716187 (10 values)
     - 0.337465 to 0.710025 (10 values)
     - 0.375836 to 0.744619 (10 values)
     - 0.377351 to 0.683755 (10 values)
     - 0.371919 to 0.744808 (10 values)
     -  
   * - ``step_reset_off_k16_mv``
     - 0.0038
     - 0.002
     - 0.00363333
     - 0.00235
     - 0.0026
     - 0.00315
     -  
   * - ``step_integ_on_k16_mv``
     - 0.1701
     - 0.2067
     - 0.187217
     - 0.149133
     - 0.163333
     - 0.1895
     -  
   * - ``step_integ_off_k16_mv``
     - 0.2002
     - 0.203417
     - 0.250533
     - 0.256383
     - 0.204667
     - 0.256817
     -  
   * - ``step_disch_on_k16_mv``
     - 0.0113
     - -0.0124167
     - 0.0156833
     - 0.0127167
     - 0.0543
     - 0.0348833
     -  
   * - ``step_disch_off_k16_mv``
     - -0.165017
     - -0.1615
     - -0.164583
     - -0.15985
     - -0.138317
     - -0.1683
     -  
   * - ``step_reset_off_k0_mv``
     - 0.00396667
     - 0.0021
     - 0.0036
     - 0.0025
     - 0.00255
     - 0.0033
     -  
   * - ``step_integ_on_k0_mv``
     - 0.0055
     - -0.1629
     - -0.182783
     - -0.357983
     - -0.149667
     - -0.1826
     -  
   * - ``step_integ_off_k0_mv``
     - 0.1095
     - 0.109033
     - 0.139567
     - 0.140517
     - 0.122967
     - 0.149867
     -  
   * - ``step_disch_on_k0_mv``
     - 0.155567
     - 0.1271
     - 0.187867
     - 0.167533
     - 0.161483
     - 0.1963
     -  
   * - ``step_disch_off_k0_mv``
     - -0.1652
     - -0.161583
     - -0.1648
     - -0.16135
     - -0.138517
     - -0.168567
     -  
   * - ``step_max_mv``
     - 0.2002
     - 0.2067
     - 0.250533
     - 0.357983
     - 0.204667
     - 0.256817
     - at most 0.5 (VINT step at each steering and reset edge)
   * - ``vrst_k16``
     - 3.906045e-01
     - 4.344423e-01
     - 3.682059e-01
     - 4.053545e-01
     - 4.024709e-01
     - 4.024709e-01
     -  
   * - ``vbn_k16``
     - 3.402735e-01
     - 3.046204e-01
     - 2.566911e-01
     - 2.199279e-01
     - 2.847708e-01
     - 2.847708e-01
     -  
   * - ``vcn_k16``
     - 4.322750e-01
     - 4.034205e-01
     - 3.322735e-01
     - 3.010693e-01
     - 3.705403e-01
     - 3.705403e-01
     -  
   * - ``vrst_mv``
     - 390.605
     - 434.442
     - 368.206
     - 405.355
     - 402.471
     - 402.471
     - at least 360, at most 440 (VRST 0.40 V within 40 mV)
   * - ``vbn_mv``
     - 340.274
     - 304.62
     - 256.691
     - 219.928
     - 284.771
     - 284.771
     -  
   * - ``vcn_mv``
     - 432.275
     - 403.421
     - 332.274
     - 301.069
     - 370.54
     - 370.54
     -  
   * - ``bl_full``
     - 5.548757e-01
     - 5.814645e-01
     - 6.523877e-01
     - 6.821252e-01
     - 7.319246e-01
     - 7.319099e-01
     -  
   * - ``bl_k16_mv``
     - 554.876
     - 581.464
     - 652.388
     - 682.125
     - 731.925
     - 731.91
     - at least 350 (bitline at full scale)
   * - ``park_ref``
     - 3.830324e-01
     - 3.823884e-01
     - 4.896584e-01
     - 4.949530e-01
     - 5.535052e-01
     - 5.535026e-01
     -  
   * - ``park_int``
     - 7.337441e-01
     - 7.086168e-01
     - 6.163624e-01
     - 5.823265e-01
     - 6.735319e-01
     - 6.735279e-01
     -  
   * - ``sum_ref``
     - 2.114508e-01
     - 2.508116e-01
     - 1.990254e-01
     - 2.368669e-01
     - 2.206370e-01
     - 2.213552e-01
     -  
   * - ``park_reference_mv``
     - 383.032
     - 382.388 (miss)
     - 489.658
     - 494.953
     - 553.505
     - 553.503
     - VRST - 30 to VRST + 340 mV (parked inside the VINT range)
   * - ``park_mirror_mv``
     - 733.744 (miss)
     - 708.617
     - 616.362
     - 582.327
     - 673.532
     - 673.528
     - VRST - 30 to VRST + 340 mV (parked inside the VINT range)
   * - ``sum_reference_mv``
     - 211.451
     - 250.812
     - 199.025
     - 236.867
     - 220.637
     - 221.355
     -  
   * - ``vend16``
     - 6.714030e-01
     - 7.161865e-01
     - 7.100239e-01
     - 7.446135e-01
     - 6.837548e-01
     - 7.448076e-01
     -  
   * - ``vend0``
     - 3.911677e-01
     - 4.342924e-01
     - 3.683060e-01
     - 4.068194e-01
     - 4.024549e-01
     - 4.024468e-01
     -  
   * - ``vint_end_k16_mv``
     - 671.403
     - 716.187
     - 710.024
     - 744.614
     - 683.755
     - 744.808
     -  
   * - ``vint_end_k0_mv``
     - 391.168
     - 434.292
     - 368.306
     - 406.819
     - 402.455
     - 402.447
     -  
   * - ``swing_k16_mv``
     - 280.235
     - 281.894
     - 341.718 (miss)
     - 337.794
     - 281.3
     - 342.361 (miss)
     - at most 340 (VINT range, VRST to VRST + 340 mV)
   * - ``tcross16``
     - 9.206953e-06
     - 9.216606e-06
     - 9.216975e-06
     - 9.231091e-06
     - 9.228082e-06
     - 9.226300e-06
     -  
   * - ``discharge_codes_k16``
     - 32.0695
     - 32.1661 (miss)
     - 32.1697
     - 32.3109
     - 32.2808
     - 32.263
     - 32 - 1.5 - d/T to 32 + 1.5 - d/T, d from the comparator bench (crossing at k = 16 within 1.5 - d/T late, 1.5 + d/T early)
   * - ``vint_r3``
     - 3.760885e-01
     - 4.186947e-01
     - 3.538936e-01
     - 3.895657e-01
     - 3.886429e-01
     - 3.875692e-01
     -  
   * - ``vrst_r3``
     - 3.767874e-01
     - 4.194464e-01
     - 3.541939e-01
     - 3.898633e-01
     - 3.888720e-01
     - 3.878173e-01
     -  
   * - ``vint_r10``
     - 3.868206e-01
     - 4.289995e-01
     - 3.657458e-01
     - 4.013312e-01
     - 3.986398e-01
     - 3.993915e-01
     -  
   * - ``vrst_r10``
     - 3.870329e-01
     - 4.293009e-01
     - 3.658060e-01
     - 4.014174e-01
     - 3.987102e-01
     - 3.994497e-01
     -  
   * - ``reset_error_3clk_mv``
     - -0.6989
     - -0.7517
     - -0.3003
     - -0.2976
     - -0.2291
     - -0.2481
     -  
   * - ``reset_error_10clk_mv``
     - -0.2123
     - -0.3014
     - -0.0602
     - -0.0862
     - -0.0704
     - -0.0582
     -  
   * - ``in32``
     - 3.205540e-06
     - 3.205807e-06
     - 3.206516e-06
     - 3.206806e-06
     - 3.207311e-06
     - 3.207311e-06
     -  
   * - ``out32``
     - 4.006530e-07
     - 4.007287e-07
     - 4.009299e-07
     - 4.009666e-07
     - 4.010454e-07
     - 4.010454e-07
     -  
   * - ``in16``
     - 1.606019e-06
     - 1.606365e-06
     - 1.606996e-06
     - 1.607358e-06
     - 1.607818e-06
     - 1.607818e-06
     -  
   * - ``out16``
     - 2.007482e-07
     - 2.007998e-07
     - 2.008747e-07
     - 2.009272e-07
     - 2.009867e-07
     - 2.009867e-07
     -  
   * - ``in02``
     - 2.069342e-07
     - 2.074581e-07
     - 2.078977e-07
     - 2.084318e-07
     - 2.087924e-07
     - 2.087924e-07
     -  
   * - ``out02``
     - 2.586353e-08
     - 2.593745e-08
     - 2.598175e-08
     - 2.608043e-08
     - 2.609875e-08
     - 2.609874e-08
     -  
   * - ``mirror_ratio``
     - 8.00079
     - 7.99994
     - 7.9977
     - 7.99769
     - 7.99738
     - 7.99738
     - at least 7.976, at most 8.024 (mirror ratio within 0.3% over 0.2 to 3.2 uA)
   * - ``mirror_ratio_1u6``
     - 8.00017
     - 7.99983
     - 7.99999
     - 7.9997
     - 7.99962
     - 7.99962
     - at least 7.976, at most 8.024 (mirror ratio within 0.3% over 0.2 to 3.2 uA)
   * - ``mirror_ratio_0u2``
     - 8.001
     - 7.9984
     - 8.00168
     - 7.99189
     - 8.00009
     - 8.0001
     - at least 7.976, at most 8.024 (mirror ratio within 0.3% over 0.2 to 3.2 uA)
   * - ``tpo``
     - 2.501000e-06
     - 2.500976e-06
     - 2.500814e-06
     - 2.500801e-06
     - 2.500803e-06
     - 2.500803e-06
     -  
   * - ``tio``
     - 2.501169e-06
     - 2.501144e-06
     - 2.500920e-06
     - 2.500908e-06
     - 2.500909e-06
     - 2.500909e-06
     -  
   * - ``tif``
     - 5.700949e-06
     - 5.700923e-06
     - 5.700768e-06
     - 5.700754e-06
     - 5.700768e-06
     - 5.700767e-06
     -  
   * - ``tpf``
     - 5.701118e-06
     - 5.701090e-06
     - 5.700874e-06
     - 5.700861e-06
     - 5.700873e-06
     - 5.700872e-06
     -  
   * - ``gap_integ_on_ns``
     - 0.169
     - 0.168
     - 0.106
     - 0.107
     - 0.106
     - 0.106
     - 0 to 1 (break before make, gap under 1 ns)
   * - ``gap_integ_off_ns``
     - 0.169
     - 0.167
     - 0.106
     - 0.107
     - 0.105
     - 0.105
     - 0 to 1 (break before make, gap under 1 ns)
   * - ``tdpo``
     - 6.001240e-06
     - 6.001215e-06
     - 6.000963e-06
     - 6.000953e-06
     - 6.000953e-06
     - 6.000954e-06
     -  
   * - ``tdio``
     - 6.001438e-06
     - 6.001407e-06
     - 6.001079e-06
     - 6.001066e-06
     - 6.001071e-06
     - 6.001072e-06
     -  
   * - ``tdif``
     - 9.501281e-06
     - 9.501257e-06
     - 9.500976e-06
     - 9.500964e-06
     - 9.500977e-06
     - 9.500976e-06
     -  
   * - ``tdpf``
     - 9.501503e-06
     - 9.501473e-06
     - 9.501105e-06
     - 9.501091e-06
     - 9.501107e-06
     - 9.501107e-06
     -  
   * - ``gap_disch_on_ns``
     - 0.198
     - 0.192
     - 0.116
     - 0.113
     - 0.118
     - 0.118
     - 0 to 1 (break before make, gap under 1 ns)
   * - ``gap_disch_off_ns``
     - 0.222
     - 0.216
     - 0.129
     - 0.127
     - 0.13
     - 0.131
     - 0 to 1 (break before make, gap under 1 ns)

comparator
~~~~~~~~~~

The comparator bench shows the comparator.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``i_idle``
     - -3.967692e-11
     - -1.416408e-09
     - -1.171340e-09
     - -2.185017e-08
     - -9.623557e-10
     - -9.623553e-10
     -  
   * - ``i_on``
     - -1.351875e-06
     - -1.654614e-06
     - -1.193135e-06
     - -1.279446e-06
     - -1.322532e-06
     - -1.322475e-06
     -  
   * - ``t_cross``
     - 1.663909e-06
     - 5.470386e-07
     - 1.744973e-06
     - 1.391427e-06
     - 1.531697e-06
     - 1.436651e-06
     -  
   * - ``t_out``
     - 1.695659e-06
     - 1.206492e-06
     - 1.777714e-06
     - 1.424821e-06
     - 1.562122e-06
     - 1.466303e-06
     -  
   * - ``vint_trip``
     - 3.876559e-01
     - 4.320474e-01
     - 3.646103e-01
     - 4.036836e-01
     - 3.997184e-01
     - 3.992102e-01
     -  
   * - ``vrst_trip``
     - 3.904985e-01
     - 4.349187e-01
     - 3.681791e-01
     - 4.072821e-01
     - 4.024271e-01
     - 4.024234e-01
     -  
   * - ``delay_ns``
     - 31.75
     - 659.453 (miss)
     - 32.741
     - 33.394
     - 30.425
     - 29.652
     - at most 40 (comparator delay)
   * - ``idle_na``
     - 0.0396769
     - 1.41641
     - 1.17134
     - 21.8502
     - 0.962356
     - 0.962355
     -  
   * - ``enabled_ua``
     - 1.35187
     - 1.65461
     - 1.19314
     - 1.27945
     - 1.32253
     - 1.32248
     - at most 2.5 (comparator current while enabled)
   * - ``trip_offset_mv``
     - -2.8426
     - -2.8713
     - -3.5688
     - -3.5985
     - -2.7087
     - -3.2132
     -  

dnl
~~~

The dnl bench shows the bitcell writes and the array's current steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``q_row``
     - 1.08 to 1.08 (16 values)
     - 1.08 to 1.08 (16 values)
     - 1.08 to 1.08 (16 values)
     - 1.08 to 1.08 (16 values)
     - 1.2 to 1.2 (16 values)
     - 1.2 to 1.2 (16 values)
     -  
   * - ``q_min_v``
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.2
     - 1.2
     - at least VDD / 2 (every weight written to 1)
   * - ``i_k``
     - 4.85841e-12 to 3.16736e-06 (17 values)
     - 7.47231e-11 to 3.17783e-06 (17 values)
     - 2.66138e-10 to 3.1705e-06 (17 values)
     - 2.78569e-09 to 3.14794e-06 (17 values)
     - 1.37408e-10 to 3.17443e-06 (17 values)
     - 1.37577e-10 to 3.17445e-06 (17 values)
     -  
   * - ``i_mid``
     - 3.161154e-06
     - 3.169487e-06
     - 3.164832e-06
     - 3.140315e-06
     - 3.167577e-06
     - 3.167644e-06
     -  
   * - ``i_end``
     - 3.167359e-06
     - 3.177835e-06
     - 3.170497e-06
     - 3.147938e-06
     - 3.174427e-06
     - 3.174453e-06
     -  
   * - ``settle_ppm``
     - 1959.05
     - 2626.95
     - 1786.79
     - 2421.59
     - 2157.87
     - 2144.94
     -  
   * - ``unit_na``
     - 197.9597
     - 198.6097
     - 198.1396
     - 196.5721
     - 198.3933
     - 198.3945
     -  
   * - ``dnl_worst_unit``
     - 0.00093
     - 0.00096
     - 0.00076
     - 0.00856
     - 0.00075
     - 0.00074
     - at most 0.5 (specification row dnl)

wake
~~~~

The wake bench shows the header and reset release, controller on the kit's cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
     - Bound
   * - ``vddl_start_mv``
     - 0.0408345
     - 0.0938256
     - 0.0942605
     - 0.207245
     - 0.0855642
     - 0.085514
     -  
   * - ``t_en``
     - 2.052724e-08
     - 2.052750e-08
     - 2.052465e-08
     - 2.052489e-08
     - 2.052850e-08
     - 2.052453e-08
     -  
   * - ``t_release``
     - 1.512323e-07
     - 1.511998e-07
     - 1.510092e-07
     - 1.509961e-07
     - 1.510061e-07
     - 1.509994e-07
     -  
   * - ``t_edge``
     - 1.505570e-07
     - 1.505596e-07
     - 1.505649e-07
     - 1.505676e-07
     - 1.505682e-07
     - 1.505645e-07
     -  
   * - ``vddl_edge``
     - 1.082201e+00
     - 1.081867e+00
     - 1.080278e+00
     - 1.078576e+00
     - 1.200134e+00
     - 1.200165e+00
     -  
   * - ``vddl_dip``
     - 1.067115e+00
     - 1.066376e+00
     - 1.063017e+00
     - 1.059735e+00
     - 1.180735e+00
     - 1.181008e+00
     -  
   * - ``vddl_at_release_pct``
     - 100.204
     - 100.173
     - 100.026
     - 99.8681
     - 100.011
     - 100.014
     - at least 99 (project row wake_vddl)
   * - ``vddl_edge_droop_mv``
     - 15.086
     - 15.491
     - 17.261
     - 18.841
     - 19.399
     - 19.157
     - at most 30 (VDDL droop)
   * - ``release_ns``
     - 130.03
     - 130.032
     - 130.04
     - 130.043
     - 130.04
     - 130.04
     - at least 100 (reset released at least 100 ns after EN)

Run times
---------

Seconds of one core for each run, two runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold_low
     - slow_hot_low
     - fast_cold_low
     - fast_hot_low
     - typical_passives_wcs
     - typical_passives_bcs
   * - rout
     - 21
     - 18
     - 19
     - 18
     - 17
     - 18
   * - vbn_step
     - 17
     - 14
     - 9
     - 8
     - 8
     - 12
   * - integrator
     - 233
     - 204
     - 237
     - 192
     - 220
     - 222
   * - comparator
     - 2
     - 2
     - 2
     - 2
     - 3
     - 2
   * - dnl
     - 39
     - 36
     - 41
     - 36
     - 40
     - 39
   * - wake
     - 57
     - 57
     - 62
     - 60
     - 57
     - 57

The 36 runs took 34.7 minutes of one core in all.
