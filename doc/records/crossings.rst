Crossings of the supply and temperature ranges
==============================================

.. Written by scripts/write_records.py from the runs' logs; edit that script, not this file.

Each block's shortest bench was run once at each crossing of the specification's supply
and temperature ranges, without mismatch, on the netlists that the sign-off configuration
gives it: the benches that hold the drawn core (vbn_step, dnl, wake) run it extracted, the
others run the schematic leaves. Every run was
``signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0``, started by
``make crossings`` on commit 559ee41 with uncommitted changes to tracked files.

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
- integrator ``swing_k16_mv`` is 341.718 at fast_cold_low, against at most 340 (VINT range, VRST to VRST + 340 mV).
- integrator ``swing_k16_mv`` is 342.361 at typical_passives_bcs, against at most 340 (VINT range, VRST to VRST + 340 mV).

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
     - at most 9.6 (project row wake_bias)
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
     - at least 1 (specification row rout); at least 5 (specification row rout_stretch, stretch); at least 1.18 (project row rout_hot_slow)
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
     - 1.079997e+00
     - 1.200000e+00
     - 1.200000e+00
     -  
   * - ``q15``
     - 1.080000e+00
     - 1.080000e+00
     - 1.080000e+00
     - 1.079997e+00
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
     - 3.402764e-01
     - 3.046167e-01
     - 2.567067e-01
     - 2.204163e-01
     - 2.847695e-01
     - 2.847696e-01
     -  
   * - ``vbn_final``
     - 3.402809e-01
     - 3.046196e-01
     - 2.566936e-01
     - 2.199218e-01
     - 2.847692e-01
     - 2.847692e-01
     -  
   * - ``vbn_low``
     - 2.605842e-01
     - 2.288013e-01
     - 1.922047e-01
     - 1.592542e-01
     - 2.128427e-01
     - 2.125659e-01
     -  
   * - ``vbn_high``
     - 3.413140e-01
     - 3.054648e-01
     - 2.574201e-01
     - 2.209273e-01
     - 2.855662e-01
     - 2.855669e-01
     -  
   * - ``vbn_dip_mv``
     - 79.6967
     - 75.8183
     - 64.4889
     - 60.6676
     - 71.9265
     - 72.2033
     -  
   * - ``vbn_overshoot_mv``
     - 1.0331
     - 0.8452
     - 0.7265
     - 1.0055
     - 0.797
     - 0.7977
     -  
   * - ``vbn_overshoot_pct``
     - 1.29629
     - 1.11477
     - 1.12655
     - 1.65739
     - 1.10808
     - 1.1048
     - at most 10 (project row vbn_overshoot)
   * - ``vbn_shift_mv``
     - 0.0045
     - 0.0029
     - -0.0131
     - -0.4945
     - -0.0003
     - -0.0004
     -  
   * - ``vbn_settle_clocks``
     - 37.8337
     - 44.9469
     - 36.2351
     - 42.8054
     - 39.8487
     - 39.8593
     - at most 48 (project row vbn_settle)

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
   * - ``t_reset_off``
     - 2.00086e-06 to 2.00086e-06 (2 values)
     - 2.00083e-06 to 2.00083e-06 (2 values)
     - 2.00071e-06 to 2.00071e-06 (2 values)
     - 2.00069e-06 to 2.00069e-06 (2 values)
     - 2.00071e-06 to 2.00071e-06 (2 values)
     - 2.00071e-06 to 2.00071e-06 (2 values)
     -  
   * - ``t_integ_on``
     - 2.50117e-06 to 2.50117e-06 (2 values)
     - 2.50114e-06 to 2.50114e-06 (2 values)
     - 2.50092e-06 to 2.50092e-06 (2 values)
     - 2.50091e-06 to 2.50091e-06 (2 values)
     - 2.50091e-06 to 2.50091e-06 (2 values)
     - 2.50091e-06 to 2.50091e-06 (2 values)
     -  
   * - ``t_integ_off``
     - 5.70095e-06 to 5.70095e-06 (2 values)
     - 5.70092e-06 to 5.70092e-06 (2 values)
     - 5.70077e-06 to 5.70077e-06 (2 values)
     - 5.70075e-06 to 5.70075e-06 (2 values)
     - 5.70077e-06 to 5.70077e-06 (2 values)
     - 5.70077e-06 to 5.70077e-06 (2 values)
     -  
   * - ``t_disch_on``
     - 6.00144e-06 to 6.00144e-06 (2 values)
     - 6.00141e-06 to 6.00141e-06 (2 values)
     - 6.00108e-06 to 6.00108e-06 (2 values)
     - 6.00107e-06 to 6.00107e-06 (2 values)
     - 6.00107e-06 to 6.00107e-06 (2 values)
     - 6.00107e-06 to 6.00107e-06 (2 values)
     -  
   * - ``t_disch_off``
     - 6.30128e-06 to 9.50128e-06 (2 values)
     - 6.30126e-06 to 9.50126e-06 (2 values)
     - 6.30098e-06 to 9.50098e-06 (2 values)
     - 6.30097e-06 to 9.50096e-06 (2 values)
     - 6.30098e-06 to 9.50098e-06 (2 values)
     - 6.30098e-06 to 9.50098e-06 (2 values)
     -  
   * - ``b1``
     - 0.368534 to 0.671403 (10 values)
     - 0.411349 to 0.716186 (10 values)
     - 0.341711 to 0.710024 (10 values)
     - 0.38007 to 0.744611 (10 values)
     - 0.380833 to 0.683755 (10 values)
     - 0.376151 to 0.744807 (10 values)
     -  
   * - ``b2``
     - 0.36593 to 0.671403 (10 values)
     - 0.408737 to 0.716186 (10 values)
     - 0.33857 to 0.710023 (10 values)
     - 0.376938 to 0.74461 (10 values)
     - 0.37826 to 0.683755 (10 values)
     - 0.373024 to 0.744807 (10 values)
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
     - 32.1661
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
   * - ``current_in``
     - 2.06934e-07 to 3.20554e-06 (3 values)
     - 2.07458e-07 to 3.20581e-06 (3 values)
     - 2.07898e-07 to 3.20652e-06 (3 values)
     - 2.08432e-07 to 3.20681e-06 (3 values)
     - 2.08792e-07 to 3.20731e-06 (3 values)
     - 2.08792e-07 to 3.20731e-06 (3 values)
     -  
   * - ``current_out``
     - 2.58635e-08 to 4.00653e-07 (3 values)
     - 2.59375e-08 to 4.00729e-07 (3 values)
     - 2.59818e-08 to 4.0093e-07 (3 values)
     - 2.60804e-08 to 4.00967e-07 (3 values)
     - 2.60988e-08 to 4.01045e-07 (3 values)
     - 2.60987e-08 to 4.01045e-07 (3 values)
     -  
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
   * - ``step_reset_off_k16_mv``
     - 0.004
     - 0.002
     - 0.0038333
     - 0.003
     - 0.003
     - 0.0025
     -  
   * - ``step_integ_on_k16_mv``
     - 0.2725
     - 0.308
     - 0.28517
     - 0.24633
     - 0.2435
     - 0.288
     -  
   * - ``step_integ_off_k16_mv``
     - 0.11633
     - 0.12233
     - 0.168
     - 0.17717
     - 0.13767
     - 0.175
     -  
   * - ``step_disch_on_k16_mv``
     - -0.154
     - -0.1815
     - -0.12067
     - -0.12667
     - -0.0505
     - -0.096667
     -  
   * - ``step_disch_off_k16_mv``
     - -0.055
     - -0.052167
     - -0.060333
     - -0.060167
     - -0.054
     - -0.065333
     -  
   * - ``step_reset_off_k0_mv``
     - 0.004
     - 0.002
     - 0.004
     - 0.002
     - 0.003
     - 0.004
     -  
   * - ``step_integ_on_k0_mv``
     - 0.0105
     - -0.174
     - -0.18533
     - -0.358
     - -0.152
     - -0.18733
     -  
   * - ``step_integ_off_k0_mv``
     - 0.11033
     - 0.109
     - 0.13967
     - 0.14033
     - 0.124
     - 0.1495
     -  
   * - ``step_disch_on_k0_mv``
     - 0.028
     - -0.004
     - 0.085
     - 0.0625
     - 0.079667
     - 0.098167
     -  
   * - ``step_disch_off_k0_mv``
     - -0.054333
     - -0.051833
     - -0.0625
     - -0.0595
     - -0.054333
     - -0.067167
     -  
   * - ``step_max_mv``
     - 0.2725
     - 0.308
     - 0.28517
     - 0.358
     - 0.2435
     - 0.288
     - at most 0.5 (project row integrator_step)
   * - ``mirror_ratio_200na``
     - 8.00101
     - 7.99838
     - 8.00168
     - 7.99190
     - 8.00009
     - 8.00009
     -  
   * - ``mirror_ratio_1600na``
     - 8.00018
     - 7.99980
     - 8.00000
     - 7.99972
     - 7.99962
     - 7.99962
     -  
   * - ``mirror_ratio_3200na``
     - 8.00079
     - 7.99995
     - 7.99771
     - 7.99769
     - 7.99738
     - 7.99738
     -  
   * - ``mirror_error_pct``
     - 0.012566
     - 0.020241
     - 0.028683
     - 0.10123
     - 0.032727
     - 0.032727
     - at most 0.3 (project row mirror_ratio)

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
   * - ``vrst_start``
     - 3.907673e-01
     - 4.348334e-01
     - 3.685135e-01
     - 4.076986e-01
     - 4.027567e-01
     - 4.027508e-01
     -  
   * - ``vint_start``
     - 4.408259e-01
     - 4.849455e-01
     - 4.185619e-01
     - 4.577974e-01
     - 4.528372e-01
     - 4.528122e-01
     -  
   * - ``t_cross``
     - 1.556256e-06
     - 1.559070e-06
     - 1.455692e-06
     - 1.458057e-06
     - 1.557108e-06
     - 1.456414e-06
     -  
   * - ``t_out``
     - 1.589360e-06
     - 1.593113e-06
     - 1.488585e-06
     - 1.491453e-06
     - 1.588506e-06
     - 1.486821e-06
     -  
   * - ``vint_trip``
     - 3.875217e-01
     - 4.312821e-01
     - 3.645869e-01
     - 4.034796e-01
     - 3.995852e-01
     - 3.990454e-01
     -  
   * - ``vrst_trip``
     - 3.904925e-01
     - 4.343351e-01
     - 3.681766e-01
     - 4.071210e-01
     - 4.023935e-01
     - 4.023612e-01
     -  
   * - ``delay_ns``
     - 33.104
     - 34.043
     - 32.893
     - 33.396
     - 31.398
     - 30.407
     - at most 40 (project row comparator_delay)
   * - ``start_step_mv``
     - 50.0586
     - 50.1121
     - 50.0484
     - 50.0988
     - 50.0805
     - 50.0614
     -  
   * - ``trip_offset_mv``
     - -2.9708
     - -3.053
     - -3.5897
     - -3.6414
     - -2.8083
     - -3.3158
     -  
   * - ``vrst_mv``
     - 390.767
     - 434.833
     - 368.514
     - 407.699
     - 402.757
     - 402.751
     -  
   * - ``window_current``
     - -2.20124e-06 to -2.39225e-11 (4 values)
     - -2.25035e-06 to -8.56139e-10 (4 values)
     - -2.11938e-06 to -8.38063e-10 (4 values)
     - -2.17702e-06 to -1.55751e-08 (4 values)
     - -2.24381e-06 to -6.25718e-10 (4 values)
     - -2.33432e-06 to -6.25718e-10 (4 values)
     -  
   * - ``window_low``
     - 8.6853e-09 to 1.08 (4 values)
     - 6.72121e-08 to 1.08 (4 values)
     - 2.68751e-07 to 1.08 (4 values)
     - 3.85846e-06 to 1.08 (4 values)
     - 1.04824e-07 to 1.2 (4 values)
     - 1.04823e-07 to 1.2 (4 values)
     -  
   * - ``window_high``
     - 8.70733e-09 to 1.08 (4 values)
     - 6.72453e-08 to 1.08 (4 values)
     - 2.6877e-07 to 1.08 (4 values)
     - 3.85856e-06 to 1.08 (4 values)
     - 1.04841e-07 to 1.2 (4 values)
     - 1.0484e-07 to 1.2 (4 values)
     -  
   * - ``enabled_ua``
     - 2.2012
     - 2.2504
     - 2.1194
     - 2.177
     - 2.2438
     - 2.3343
     - at most 2.5 (project row comparator_enabled)
   * - ``disabled_na``
     - 6.3353
     - 8.7469
     - 8.2027
     - 20.871
     - 8.2797
     - 8.833
     - at most 100 (project row comparator_disabled)
   * - ``disabled_out_mv``
     - 8.7118e-06
     - 6.7251e-05
     - 0.00026878
     - 0.0038586
     - 0.00010484
     - 0.00010484
     - at most 50 (project row comparator_disabled_output)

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
     - 1.68437e-12 to 3.16616e-06 (17 values)
     - 6.8858e-11 to 3.1761e-06 (17 values)
     - 2.22496e-10 to 3.16982e-06 (17 values)
     - 2.79716e-09 to 3.14674e-06 (17 values)
     - 1.16812e-10 to 3.17351e-06 (17 values)
     - 1.16808e-10 to 3.17353e-06 (17 values)
     -  
   * - ``i_mid``
     - 3.157289e-06
     - 3.164946e-06
     - 3.162044e-06
     - 3.137038e-06
     - 3.164194e-06
     - 3.164244e-06
     -  
   * - ``i_end``
     - 3.166155e-06
     - 3.176101e-06
     - 3.169818e-06
     - 3.146744e-06
     - 3.173510e-06
     - 3.173532e-06
     -  
   * - ``settle_ppm``
     - 2800.24
     - 3512.17
     - 2452.51
     - 3084.46
     - 2935.55
     - 2926.71
     -  
   * - ``unit_na``
     - 197.8843
     - 198.5019
     - 198.0998
     - 196.4964
     - 198.3371
     - 198.3383
     -  
   * - ``dnl_worst_unit``
     - 0.00112
     - 0.00122
     - 0.00096
     - 0.00805
     - 0.00100
     - 0.00099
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
     - 0.0478307
     - 0.121102
     - 0.107391
     - 0.230202
     - 0.0969059
     - 0.0967807
     -  
   * - ``t_en``
     - 2.052722e-08
     - 2.052742e-08
     - 2.052444e-08
     - 2.052462e-08
     - 2.052828e-08
     - 2.052431e-08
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
     - 1.082191e+00
     - 1.081859e+00
     - 1.080277e+00
     - 1.078579e+00
     - 1.200132e+00
     - 1.200163e+00
     -  
   * - ``vddl_dip``
     - 1.067179e+00
     - 1.066443e+00
     - 1.063094e+00
     - 1.059823e+00
     - 1.180824e+00
     - 1.181098e+00
     -  
   * - ``vddl_at_release_pct``
     - 100.203
     - 100.172
     - 100.026
     - 99.8684
     - 100.011
     - 100.014
     - at least 99 (project row wake_vddl)
   * - ``vddl_edge_droop_mv``
     - 15.012
     - 15.416
     - 17.183
     - 18.756
     - 19.308
     - 19.065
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
     - 36
     - 32
     - 32
     - 32
     - 32
     - 32
   * - vbn_step
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - integrator
     - 203
     - 174
     - 191
     - 163
     - 166
     - 169
   * - comparator
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
   * - dnl
     - 43
     - 44
     - 37
     - 40
     - 37
     - 37
   * - wake
     - 62
     - 62
     - 63
     - 59
     - 61
     - 61

The 36 runs took 33.0 minutes of one core in all.
