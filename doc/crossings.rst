Crossings
=========

The monitor is run at every pairing of the five processes (tt, ss, ff, sf, fs, passives nominal),
0, 27, 70 C and 0.01, 0.1, 1 V/ms, 45 in all, on the detector core extracted from its layout (``signoff extract``) with the output buffer's schematic.
At each pairing the lag bench runs code 100 on the pairing's ramp and on one 1000 times slower.
The trim sweep of the eight codes runs at 27 C once for each process and slope, and its result is
shown at the three temperatures of that process and slope.
The block benches run on the blocks' schematics once for each process and temperature, on the 0.1 V/ms
ramp, and their figures are listed under that pairing.

We judge the rows as follows:

- ``function`` and early are judged at all 45 pairings. Early is the trigger less the trigger on the
  0.01 V/ms ramp at the same process and temperature, and a release more than 10 mV early is a
  miss. A late release only delays the start.
- The hysteresis (20 to 60 mV), the rising and falling lag (within +-10 mV) and the trim reach (a code within
  0.80 V +- 50 mV at 27 C) are judged on 0.01 and 0.1 V/ms at 0, 27 and 70 C and on 1 V/ms at 27 and 70 C.
  On 1 V/ms at 0 C (5 pairings) they are recorded only.
- The rising lag is the trigger less the slow ramp's trigger, and the falling lag the slow ramp's reassert
  level less the ramp's.
- A run that fails is an error and never a pass.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Pairing
     - Trigger (V)
     - Reassert (V)
     - Hysteresis (mV)
     - Lag up / down (mV)
     - Function
     - Early (mV)
     - Trimmed at 27 C (V, code)
     - Judged
     - Result
   * - tt, 0 C, 0.01 V/ms
     - 0.741
     - 0.710
     - 30.9
     - 3.5 / 2.0
     - 1
     - 0.0
     - 0.801 (100)
     - all
     - passes
   * - tt, 0 C, 0.1 V/ms
     - 0.755
     - 0.706
     - 49.0
     - 18.1 / 5.5
     - 1
     - 14.6
     - 0.807 (100)
     - all
     - misses
   * - tt, 0 C, 1 V/ms
     - 0.818
     - 0.737
     - 80.6
     - 80.2 / -25.4
     - 1
     - 76.7
     - 0.784 (011)
     - function, early
     - passes
   * - tt, 27 C, 0.01 V/ms
     - 0.801
     - 0.772
     - 28.9
     - 0.5 / 0.5
     - 1
     - 0.0
     - 0.801 (100)
     - all
     - passes
   * - tt, 27 C, 0.1 V/ms
     - 0.806
     - 0.769
     - 37.0
     - 5.4 / 4.0
     - 1
     - 4.8
     - 0.807 (100)
     - all
     - passes
   * - tt, 27 C, 1 V/ms
     - 0.829
     - 0.763
     - 65.9
     - 28.2 / 9.9
     - 1
     - 27.7
     - 0.784 (011)
     - all
     - misses
   * - tt, 70 C, 0.01 V/ms
     - 0.913
     - 0.881
     - 32.0
     - -0.2 / -0.1
     - 1
     - 0.0
     - 0.801 (100)
     - all
     - passes
   * - tt, 70 C, 0.1 V/ms
     - 0.914
     - 0.881
     - 33.5
     - 0.7 / 0.5
     - 1
     - 0.9
     - 0.807 (100)
     - all
     - passes
   * - tt, 70 C, 1 V/ms
     - 0.920
     - 0.876
     - 43.9
     - 6.3 / 5.4
     - 1
     - 6.5
     - 0.784 (011)
     - all
     - passes
   * - ss, 0 C, 0.01 V/ms
     - 0.727
     - 0.692
     - 34.9
     - 7.0 / 2.5
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 0 C, 0.1 V/ms
     - 0.754
     - 0.704
     - 49.6
     - 34.0 / -9.6
     - 1
     - 26.9
     - 0.790 (100)
     - all
     - misses
   * - ss, 0 C, 1 V/ms
     - 1.044
     - 0.444
     - 600.7
     - 323.8 / 249.9
     - 1
     - 317.5
     - 0.793 (011)
     - function, early
     - passes
   * - ss, 27 C, 0.01 V/ms
     - 0.782
     - 0.752
     - 30.6
     - 1.5 / 1.3
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 27 C, 0.1 V/ms
     - 0.790
     - 0.748
     - 41.8
     - 9.4 / 4.7
     - 1
     - 7.9
     - 0.790 (100)
     - all
     - passes
   * - ss, 27 C, 1 V/ms
     - 0.821
     - 0.754
     - 66.3
     - 39.9 / -1.4
     - 1
     - 38.4
     - 0.793 (011)
     - all
     - misses
   * - ss, 70 C, 0.01 V/ms
     - 0.886
     - 0.854
     - 31.9
     - 0.0 / 0.1
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 70 C, 0.1 V/ms
     - 0.888
     - 0.852
     - 35.2
     - 1.4 / 1.8
     - 1
     - 1.7
     - 0.790 (100)
     - all
     - passes
   * - ss, 70 C, 1 V/ms
     - 0.896
     - 0.846
     - 50.1
     - 10.3 / 7.8
     - 1
     - 10.3
     - 0.793 (011)
     - all
     - misses
   * - ff, 0 C, 0.01 V/ms
     - 0.761
     - 0.733
     - 28.0
     - 1.5 / 1.3
     - 1
     - 0.0
     - 0.779 (011)
     - all
     - passes
   * - ff, 0 C, 0.1 V/ms
     - 0.770
     - 0.729
     - 40.8
     - 10.4 / 5.1
     - 1
     - 8.9
     - 0.782 (011)
     - all
     - misses
   * - ff, 0 C, 1 V/ms
     - 0.789
     - 0.725
     - 64.2
     - 29.7 / 9.1
     - 1
     - 28.2
     - 0.795 (011)
     - function, early
     - passes
   * - ff, 27 C, 0.01 V/ms
     - 0.830
     - 0.802
     - 28.2
     - 0.4 / 0.2
     - 1
     - 0.0
     - 0.779 (011)
     - all
     - passes
   * - ff, 27 C, 0.1 V/ms
     - 0.832
     - 0.799
     - 33.0
     - 2.8 / 2.2
     - 1
     - 2.5
     - 0.782 (011)
     - all
     - passes
   * - ff, 27 C, 1 V/ms
     - 0.846
     - 0.793
     - 52.8
     - 16.3 / 8.6
     - 1
     - 16.0
     - 0.795 (011)
     - all
     - misses
   * - ff, 70 C, 0.01 V/ms
     - 0.958
     - 0.926
     - 32.3
     - -0.0 / -0.0
     - 1
     - 0.0
     - 0.779 (011)
     - all
     - passes
   * - ff, 70 C, 0.1 V/ms
     - 0.958
     - 0.926
     - 32.6
     - -0.1 / 0.6
     - 1
     - -0.1
     - 0.782 (011)
     - all
     - passes
   * - ff, 70 C, 1 V/ms
     - 0.962
     - 0.922
     - 39.2
     - 3.3 / 3.5
     - 1
     - 3.4
     - 0.795 (011)
     - all
     - passes
   * - sf, 0 C, 0.01 V/ms
     - 0.746
     - 0.722
     - 23.9
     - -0.4 / -1.5
     - 1
     - 0.0
     - 0.809 (100)
     - all
     - passes
   * - sf, 0 C, 0.1 V/ms
     - 0.871
     - 0.735
     - 136.1
     - 124.5 / -14.2
     - 1
     - 125.0
     - 0.808 (100)
     - all
     - misses
   * - sf, 0 C, 1 V/ms
     - 1.225
     - 0.638
     - 587.0
     - 477.3 / 82.3
     - 1
     - 478.3
     - 0.821 (010)
     - function, early
     - passes
   * - sf, 27 C, 0.01 V/ms
     - 0.809
     - 0.779
     - 30.5
     - 1.1 / 1.4
     - 1
     - 0.0
     - 0.809 (100)
     - all
     - passes
   * - sf, 27 C, 0.1 V/ms
     - 0.808
     - 0.782
     - 26.1
     - -0.1 / -2.1
     - 1
     - -1.1
     - 0.808 (100)
     - all
     - passes
   * - sf, 27 C, 1 V/ms
     - 0.939
     - 0.786
     - 152.2
     - 130.2 / -6.5
     - 1
     - 129.2
     - 0.821 (010)
     - all
     - misses
   * - sf, 70 C, 0.01 V/ms
     - 0.913
     - 0.880
     - 33.4
     - -0.0 / 0.5
     - 1
     - 0.0
     - 0.809 (100)
     - all
     - passes
   * - sf, 70 C, 0.1 V/ms
     - 0.914
     - 0.879
     - 34.8
     - 0.8 / 1.0
     - 1
     - 0.9
     - 0.808 (100)
     - all
     - passes
   * - sf, 70 C, 1 V/ms
     - 0.917
     - 0.879
     - 38.1
     - 3.3 / 1.9
     - 1
     - 3.4
     - 0.821 (010)
     - all
     - passes
   * - fs, 0 C, 0.01 V/ms
     - 0.756
     - 0.720
     - 36.2
     - 6.5 / 5.0
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 0 C, 0.1 V/ms
     - 0.783
     - 0.715
     - 68.1
     - 33.8 / 9.6
     - 1
     - 27.3
     - 0.782 (011)
     - all
     - misses
   * - fs, 0 C, 1 V/ms
     - 0.875
     - 0.538
     - 336.8
     - 124.9 / 186.0
     - 1
     - 118.9
     - 0.796 (011)
     - function, early
     - passes
   * - fs, 27 C, 0.01 V/ms
     - 0.826
     - 0.796
     - 29.7
     - 1.0 / 1.7
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 27 C, 0.1 V/ms
     - 0.834
     - 0.790
     - 44.3
     - 9.7 / 7.7
     - 1
     - 8.2
     - 0.782 (011)
     - all
     - passes
   * - fs, 27 C, 1 V/ms
     - 0.853
     - 0.775
     - 78.6
     - 29.0 / 22.7
     - 1
     - 27.5
     - 0.796 (011)
     - all
     - misses
   * - fs, 70 C, 0.01 V/ms
     - 0.971
     - 0.941
     - 29.8
     - -0.1 / -0.0
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 70 C, 0.1 V/ms
     - 0.972
     - 0.939
     - 33.1
     - 1.3 / 1.9
     - 1
     - 1.4
     - 0.782 (011)
     - all
     - passes
   * - fs, 70 C, 1 V/ms
     - 0.981
     - 0.931
     - 50.3
     - 10.3 / 10.1
     - 1
     - 10.4
     - 0.796 (011)
     - all
     - misses

tt, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.741 V.
- The slow ramp triggers at 0.737 V and reasserts at 0.712 V.
- The mirror's V_SG is 0.252 V at the trigger.
- ``va`` is 0.289 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.656, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 0 C, 0.1 V/ms
-----------------

- Miss: rise lag 18.1 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.741 V.
- The slow ramp triggers at 0.737 V and reasserts at 0.712 V.
- The mirror's V_SG is 0.255 V at the trigger.
- ``va`` is 0.288 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.807, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7937, release_dc = 0.7708, vb_dc = 0.4937, hysteresis_dc = 0.02296, t_lift = 0.008048, vc_max_reset = 0.03813, b_edge_up = 0.8053, c_edge_up = 0.8052, b_edge_down = 0.7599, c_edge_down = 0.7576, i_b_top = 7.007e-10, i_c_top = 7.426e-11, vb_top = 0.172, lag_up = 0.01146, lag_down = 0.01324, hysteresis_ramp = 0.04766, c_after_b_up = -5.15e-05, c_after_b_down = 0.002361.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5236, vds_mn1 = 0.1368, vsg_mpr = 0.2543, vds_mnc = 0.1324, i_leaker = 8.82e-11, i_bias = 8.797e-11, v_bias = 0.2938, trip_rail = 0.5441, vb_capacitance = 2.248e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 2.15e-05, low_at_250mv_v = 3.341e-06, current_low_a = 8.308e-14, release_s = 4.576e-07, half_s = 3.647e-07, release_us = 0.4576, half_us = 0.3647, current_high_a = 4.75e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4638, threshold_ratio = 0.5726, i_leaker = 4.065e-11, i_finisher = 2.073e-12, finisher_ratio = 0.05098, i_c_top = 7.511e-11, t_b_down = 0.001057, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003047, delay_up = 2.129e-06, delay_down = 2.07e-06, travel_up = 0.0002129, travel_down = 0.000207.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8518, trip_fall_v = 0.8595, follow_v = 0.3059, va_fall_800 = 0.547, va_fall_700 = 0.4583, va_fall_600 = 0.3705, va_fall_500 = 0.2833, current_trip_a = 7.634e-10, current_top_a = 1.225e-09, g1_trip = 0.8518, g2_trip = 0.8518, g4_trip = 0.6642, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8518, dva_rise_mv = 251.8, dva_fall_mv = 259.5, unit_mv = 46.9, fixed_mv = 64.13, mp2_mv = 0.04562, top_mv = 0.01069, current_ratio = 1.604.

tt, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 80.6 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 80.2 mV is beyond +-10 mV.
- Recorded, not judged: fall lag -25.4 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.741 V.
- The slow ramp triggers at 0.737 V and reasserts at 0.712 V.
- The mirror's V_SG is 0.270 V at the trigger.
- ``va`` is 0.270 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.676, 0.731, 0.784, 0.829, 0.877, 0.926, 0.976.

tt, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.271 V at the trigger.
- ``va`` is 0.276 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.656, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.269 V at the trigger.
- ``va`` is 0.276 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.807, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8366, release_dc = 0.8113, vb_dc = 0.5366, hysteresis_dc = 0.02523, t_lift = 0.008398, vc_max_reset = 0.02829, b_edge_up = 0.8402, c_edge_up = 0.8402, b_edge_down = 0.8089, c_edge_down = 0.8077, i_b_top = 4.6e-09, i_c_top = 5.313e-10, vb_top = 0.1896, lag_up = 0.003625, lag_down = 0.003687, hysteresis_ramp = 0.03255, c_after_b_up = -2.51e-05, c_after_b_down = 0.001259.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5648, vds_mn1 = 0.1455, vsg_mpr = 0.272, vds_mnc = 0.1472, i_leaker = 5.876e-10, i_bias = 5.866e-10, v_bias = 0.3164, trip_rail = 0.5869, vb_capacitance = 2.474e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.773e-05, low_at_250mv_v = 1.146e-05, current_low_a = 7.524e-13, release_s = 3.977e-07, half_s = 3.123e-07, release_us = 0.3977, half_us = 0.3123, current_high_a = 3.483e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4735, threshold_ratio = 0.5845, i_leaker = 2.96e-10, i_finisher = 8.799e-12, finisher_ratio = 0.02972, i_c_top = 5.296e-10, t_b_down = 0.001056, t_c_up = 0.001057, t_b_up = 0.003047, t_c_down = 0.003048, delay_up = 1.198e-06, delay_down = 1.208e-06, travel_up = 0.0001198, travel_down = 0.0001208.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.87, trip_fall_v = 0.8711, follow_v = 0.3264, va_fall_800 = 0.5374, va_fall_700 = 0.4493, va_fall_600 = 0.362, va_fall_500 = 0.2742, current_trip_a = 4.9e-09, current_top_a = 8.421e-09, g1_trip = 0.8699, g2_trip = 0.8699, g4_trip = 0.6696, nf_trip = 0.6003, va_trip = 0.6, rail_trip = 0.87, dva_rise_mv = 270, dva_fall_mv = 271.1, unit_mv = 50.08, fixed_mv = 69.32, mp2_mv = 0.2775, top_mv = 0.06926, current_ratio = 1.718.

tt, 27 C, 1 V/ms
----------------

- Miss: hysteresis 65.9 mV is outside 20 to 60 mV.
- Miss: rise lag 28.2 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.275 V at the trigger.
- ``va`` is 0.273 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.676, 0.731, 0.784, 0.829, 0.877, 0.926, 0.976.

tt, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.308 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.656, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.305 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.807, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9082, release_dc = 0.8792, vb_dc = 0.6082, hysteresis_dc = 0.02899, t_lift = 0.009091, vc_max_reset = 0.02656, b_edge_up = 0.9092, c_edge_up = 0.9092, b_edge_down = 0.8791, c_edge_down = 0.8785, i_b_top = 4.976e-08, i_c_top = 6.095e-09, vb_top = 0.2188, lag_up = 0.0009885, lag_down = 0.0007718, hysteresis_ramp = 0.03075, c_after_b_up = 2.59e-05, c_after_b_down = 0.000669.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6345, vds_mn1 = 0.1604, vsg_mpr = 0.3071, vds_mnc = 0.167, i_leaker = 6.533e-09, i_bias = 6.56e-09, v_bias = 0.3543, trip_rail = 0.6587, vb_capacitance = 3.147e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 5.669e-05, low_at_250mv_v = 5.494e-05, current_low_a = 1.29e-11, release_s = 3.321e-07, half_s = 2.751e-07, release_us = 0.3321, half_us = 0.2751, current_high_a = 4.607e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4882, threshold_ratio = 0.6027, i_leaker = 3.479e-09, i_finisher = 5.479e-11, finisher_ratio = 0.01575, i_c_top = 6.009e-09, t_b_down = 0.001054, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 5.42e-07, delay_down = 5.66e-07, travel_up = 5.42e-05, travel_down = 5.66e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9007, trip_fall_v = 0.9008, follow_v = 0.3692, va_fall_800 = 0.5114, va_fall_700 = 0.4235, va_fall_600 = 0.3346, va_fall_500 = 0.2409, current_trip_a = 5.568e-08, current_top_a = 9.277e-08, g1_trip = 0.9003, g2_trip = 0.8999, g4_trip = 0.6804, nf_trip = 0.6026, va_trip = 0.6, rail_trip = 0.9007, dva_rise_mv = 300.7, dva_fall_mv = 300.8, unit_mv = 54.88, fixed_mv = 77.78, mp2_mv = 2.636, top_mv = 0.7021, current_ratio = 1.666.

tt, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.305 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.676, 0.731, 0.784, 0.829, 0.877, 0.926, 0.976.

ss, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.727 V.
- The slow ramp triggers at 0.720 V and reasserts at 0.694 V.
- The mirror's V_SG is 0.310 V at the trigger.
- ``va`` is 0.290 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.831, 0.878, 0.926.

ss, 0 C, 0.1 V/ms
-----------------

- Miss: rise lag 34.0 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.727 V.
- The slow ramp triggers at 0.720 V and reasserts at 0.694 V.
- The mirror's V_SG is 0.312 V at the trigger.
- ``va`` is 0.271 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.604, 0.652, 0.698, 0.746, 0.790, 0.839, 0.886, 0.935.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7804, release_dc = 0.7577, vb_dc = 0.4804, hysteresis_dc = 0.02267, t_lift = 0.008006, vc_max_reset = 0.03411, b_edge_up = 0.8016, c_edge_up = 0.8014, b_edge_down = 0.7367, c_edge_down = 0.7342, i_b_top = 3.123e-10, i_c_top = 5.837e-12, vb_top = 0.1687, lag_up = 0.021, lag_down = 0.0235, hysteresis_ramp = 0.06717, c_after_b_up = -0.0002038, c_after_b_down = 0.002485.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5116, vds_mn1 = 0.1283, vsg_mpr = 0.3115, vds_mnc = 0.07174, i_leaker = 3.971e-11, i_bias = 3.932e-11, v_bias = 0.2857, trip_rail = 0.5312, vb_capacitance = 2.268e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 9.261e-05, low_at_250mv_v = 5.814e-07, current_low_a = 1.489e-14, release_s = 7.037e-07, half_s = 4.951e-07, release_us = 0.7037, half_us = 0.4951, current_high_a = 1.372e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.434, threshold_ratio = 0.5358, i_leaker = 2.689e-12, i_finisher = 1.129e-12, finisher_ratio = 0.42, i_c_top = 6.444e-12, t_b_down = 0.001062, t_c_up = 0.001066, t_b_up = 0.00304, t_c_down = 0.003044, delay_up = 4.544e-06, delay_down = 4.434e-06, travel_up = 0.0004544, travel_down = 0.0004434.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8302, trip_fall_v = 0.9032, follow_v = 0.3318, va_fall_800 = 0.5048, va_fall_700 = 0.4124, va_fall_600 = 0.3215, va_fall_500 = 0.2281, current_trip_a = 1.396e-10, current_top_a = 1.041e-10, g1_trip = 0.8302, g2_trip = 0.8302, g4_trip = 0.6593, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8302, dva_rise_mv = 230.2, dva_fall_mv = 303.2, unit_mv = 42.74, fixed_mv = 59.25, mp2_mv = 0.006374, top_mv = 0.001159, current_ratio = 0.7454.

ss, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 600.7 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 323.8 mV is beyond +-10 mV.
- Recorded, not judged: fall lag 249.9 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.727 V.
- The slow ramp triggers at 0.721 V and reasserts at 0.694 V.
- The mirror's V_SG is 0.343 V at the trigger.
- ``va`` is 0.351 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.665, 0.705, 0.745, 0.793, 0.821, 0.875, 0.923, 0.979.

ss, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.324 V at the trigger.
- ``va`` is 0.281 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.831, 0.878, 0.926.

ss, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.324 V at the trigger.
- ``va`` is 0.278 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.604, 0.652, 0.698, 0.746, 0.790, 0.839, 0.886, 0.935.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8228, release_dc = 0.7978, vb_dc = 0.5228, hysteresis_dc = 0.02506, t_lift = 0.008288, vc_max_reset = 0.04272, b_edge_up = 0.8292, c_edge_up = 0.8292, b_edge_down = 0.7927, c_edge_down = 0.792, i_b_top = 2.218e-09, i_c_top = 5.195e-11, vb_top = 0.1863, lag_up = 0.006352, lag_down = 0.005764, hysteresis_ramp = 0.03717, c_after_b_up = -6e-06, c_after_b_down = 0.0006447.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5528, vds_mn1 = 0.1374, vsg_mpr = 0.3259, vds_mnc = 0.08946, i_leaker = 2.837e-10, i_bias = 2.817e-10, v_bias = 0.3083, trip_rail = 0.5736, vb_capacitance = 2.442e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.588e-05, low_at_250mv_v = 1.231e-06, current_low_a = 1.047e-13, release_s = 5.71e-07, half_s = 4.48e-07, release_us = 0.571, half_us = 0.448, current_high_a = 9.338e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4444, threshold_ratio = 0.5486, i_leaker = 2.557e-11, i_finisher = 4.957e-12, finisher_ratio = 0.1938, i_c_top = 5.174e-11, t_b_down = 0.00106, t_c_up = 0.001063, t_b_up = 0.003042, t_c_down = 0.003044, delay_up = 2.548e-06, delay_down = 2.515e-06, travel_up = 0.0002548, travel_down = 0.0002515.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8596, trip_fall_v = 0.8712, follow_v = 0.3314, va_fall_800 = 0.5367, va_fall_700 = 0.4478, va_fall_600 = 0.36, va_fall_500 = 0.2716, current_trip_a = 5.606e-10, current_top_a = 8.351e-10, g1_trip = 0.8596, g2_trip = 0.8596, g4_trip = 0.6668, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8596, dva_rise_mv = 259.6, dva_fall_mv = 271.2, unit_mv = 48.2, fixed_mv = 66.78, mp2_mv = 0.04654, top_mv = 0.008815, current_ratio = 1.49.

ss, 27 C, 1 V/ms
----------------

- Miss: hysteresis 66.3 mV is outside 20 to 60 mV.
- Miss: rise lag 39.9 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.323 V at the trigger.
- ``va`` is 0.252 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.665, 0.705, 0.745, 0.793, 0.821, 0.875, 0.923, 0.979.

ss, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.358 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.831, 0.878, 0.926.

ss, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.356 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.604, 0.652, 0.698, 0.746, 0.790, 0.839, 0.886, 0.935.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8937, release_dc = 0.8647, vb_dc = 0.5937, hysteresis_dc = 0.02894, t_lift = 0.008947, vc_max_reset = 0.03426, b_edge_up = 0.8947, c_edge_up = 0.8947, b_edge_down = 0.8641, c_edge_down = 0.8636, i_b_top = 2.648e-08, i_c_top = 8.284e-10, vb_top = 0.2151, lag_up = 0.001039, lag_down = 0.001106, hysteresis_ramp = 0.03108, c_after_b_up = 3.93e-05, c_after_b_down = 0.0005049.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6221, vds_mn1 = 0.1522, vsg_mpr = 0.3571, vds_mnc = 0.1128, i_leaker = 3.446e-09, i_bias = 3.463e-09, v_bias = 0.3459, trip_rail = 0.6443, vb_capacitance = 2.931e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.107e-05, low_at_250mv_v = 7.811e-06, current_low_a = 1.898e-12, release_s = 4.282e-07, half_s = 3.389e-07, release_us = 0.4282, half_us = 0.3389, current_high_a = 1.153e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4615, threshold_ratio = 0.5698, i_leaker = 4.345e-10, i_finisher = 3.235e-11, finisher_ratio = 0.07445, i_c_top = 7.841e-10, t_b_down = 0.001058, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003046, delay_up = 1.118e-06, delay_down = 1.131e-06, travel_up = 0.0001118, travel_down = 0.0001131.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8871, trip_fall_v = 0.8876, follow_v = 0.3607, va_fall_800 = 0.5227, va_fall_700 = 0.435, va_fall_600 = 0.347, va_fall_500 = 0.2552, current_trip_a = 7.761e-09, current_top_a = 1.284e-08, g1_trip = 0.887, g2_trip = 0.887, g4_trip = 0.6752, nf_trip = 0.6005, va_trip = 0.6, rail_trip = 0.8871, dva_rise_mv = 287.1, dva_fall_mv = 287.6, unit_mv = 52.95, fixed_mv = 74.63, mp2_mv = 0.5465, top_mv = 0.1207, current_ratio = 1.654.

ss, 70 C, 1 V/ms
----------------

- Miss: rise lag 10.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.357 V at the trigger.
- ``va`` is 0.256 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.665, 0.705, 0.745, 0.793, 0.821, 0.875, 0.923, 0.979.

ff, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.195 V at the trigger.
- ``va`` is 0.283 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.628, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 0 C, 0.1 V/ms
-----------------

- Miss: rise lag 10.4 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.197 V at the trigger.
- ``va`` is 0.283 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8071, release_dc = 0.7843, vb_dc = 0.5071, hysteresis_dc = 0.02283, t_lift = 0.008133, vc_max_reset = 0.04293, b_edge_up = 0.8138, c_edge_up = 0.8137, b_edge_down = 0.7786, c_edge_down = 0.7766, i_b_top = 1.563e-09, i_c_top = 1.04e-09, vb_top = 0.1753, lag_up = 0.006599, lag_down = 0.007697, hysteresis_ramp = 0.03713, c_after_b_up = -9.83e-05, c_after_b_down = 0.002083.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5362, vds_mn1 = 0.1445, vsg_mpr = 0.1991, vds_mnc = 0.1926, i_leaker = 1.948e-10, i_bias = 1.96e-10, v_bias = 0.3019, trip_rail = 0.5572, vb_capacitance = 2.229e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 4.308e-05, low_at_250mv_v = 3.492e-05, current_low_a = 1.436e-12, release_s = 3.528e-07, half_s = 2.875e-07, release_us = 0.3528, half_us = 0.2875, current_high_a = 5.369e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4904, threshold_ratio = 0.6054, i_leaker = 5.806e-10, i_finisher = 3.934e-12, finisher_ratio = 0.006775, i_c_top = 1.041e-09, t_b_down = 0.001053, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 9.9e-07, delay_down = 9.69e-07, travel_up = 9.9e-05, travel_down = 9.69e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8632, trip_fall_v = 0.8638, follow_v = 0.3096, va_fall_800 = 0.5436, va_fall_700 = 0.4558, va_fall_600 = 0.3687, va_fall_500 = 0.2816, current_trip_a = 8.573e-09, current_top_a = 1.528e-08, g1_trip = 0.8632, g2_trip = 0.8631, g4_trip = 0.6674, nf_trip = 0.6004, va_trip = 0.6, rail_trip = 0.8632, dva_rise_mv = 263.2, dva_fall_mv = 263.8, unit_mv = 48.92, fixed_mv = 67.05, mp2_mv = 0.3698, top_mv = 0.1062, current_ratio = 1.782.

ff, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 64.2 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 29.7 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.197 V at the trigger.
- ``va`` is 0.281 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.950, 1.002.

ff, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.802 V.
- The mirror's V_SG is 0.218 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.628, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.801 V.
- The mirror's V_SG is 0.217 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8503, release_dc = 0.8252, vb_dc = 0.5503, hysteresis_dc = 0.02502, t_lift = 0.008522, vc_max_reset = 0.0344, b_edge_up = 0.8522, c_edge_up = 0.8522, b_edge_down = 0.8243, c_edge_down = 0.8231, i_b_top = 9.521e-09, i_c_top = 5.532e-09, vb_top = 0.193, lag_up = 0.001964, lag_down = 0.002101, hysteresis_ramp = 0.02908, c_after_b_up = -9.2e-06, c_after_b_down = 0.001129.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5778, vds_mn1 = 0.1533, vsg_mpr = 0.2204, vds_mnc = 0.2041, i_leaker = 1.211e-09, i_bias = 1.217e-09, v_bias = 0.3248, trip_rail = 0.6007, vb_capacitance = 2.536e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 9.83e-05, low_at_250mv_v = 9.521e-05, current_low_a = 1.051e-11, release_s = 3.527e-07, half_s = 2.903e-07, release_us = 0.3527, half_us = 0.2903, current_high_a = 3.602e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4986, threshold_ratio = 0.6156, i_leaker = 3.136e-09, i_finisher = 1.602e-11, finisher_ratio = 0.005107, i_c_top = 5.526e-09, t_b_down = 0.001052, t_c_up = 0.001053, t_b_up = 0.003051, t_c_down = 0.003051, delay_up = 5.88e-07, delay_down = 5.85e-07, travel_up = 5.88e-05, travel_down = 5.85e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.885, trip_fall_v = 0.8851, follow_v = 0.3398, va_fall_800 = 0.5252, va_fall_700 = 0.4378, va_fall_600 = 0.3503, va_fall_500 = 0.2611, current_trip_a = 4.608e-08, current_top_a = 8.007e-08, g1_trip = 0.8847, g2_trip = 0.8844, g4_trip = 0.6749, nf_trip = 0.6018, va_trip = 0.6, rail_trip = 0.885, dva_rise_mv = 285, dva_fall_mv = 285.1, unit_mv = 52.39, fixed_mv = 73.05, mp2_mv = 1.82, top_mv = 0.5322, current_ratio = 1.738.

ff, 27 C, 1 V/ms
----------------

- Miss: rise lag 16.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.801 V.
- The mirror's V_SG is 0.219 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.950, 1.002.

ff, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.260 V at the trigger.
- ``va`` is 0.201 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.628, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.259 V at the trigger.
- ``va`` is 0.202 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9234, release_dc = 0.8942, vb_dc = 0.6234, hysteresis_dc = 0.02919, t_lift = 0.009241, vc_max_reset = 0.06653, b_edge_up = 0.9242, c_edge_up = 0.9242, b_edge_down = 0.8946, c_edge_down = 0.8936, i_b_top = 9.36e-08, i_c_top = 4.137e-08, vb_top = 0.2227, lag_up = 0.0007733, lag_down = 0.0006066, hysteresis_ramp = 0.03057, c_after_b_up = 2.53e-05, c_after_b_down = 0.0009607.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6483, vds_mn1 = 0.1684, vsg_mpr = 0.2599, vds_mnc = 0.22, i_leaker = 1.233e-08, i_bias = 1.241e-08, v_bias = 0.3632, trip_rail = 0.6741, vb_capacitance = 3.388e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.0003237, low_at_250mv_v = 0.0003229, current_low_a = 1.208e-10, release_s = 2.953e-07, half_s = 2.431e-07, release_us = 0.2953, half_us = 0.2431, current_high_a = 3.724e-10.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5072, threshold_ratio = 0.6262, i_leaker = 2.412e-08, i_finisher = 9.421e-11, finisher_ratio = 0.003906, i_c_top = 4.121e-08, t_b_down = 0.001051, t_c_up = 0.001051, t_b_up = 0.003052, t_c_down = 0.003053, delay_up = 2.51e-07, delay_down = 2.95e-07, travel_up = 2.51e-05, travel_down = 2.95e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9304, trip_fall_v = 0.9304, follow_v = 0.4, va_fall_800 = 0.4836, va_fall_700 = 0.3932, va_fall_600 = 0.3001, va_fall_500 = 0.2002, current_trip_a = 3.614e-07, current_top_a = 5.938e-07, g1_trip = 0.9286, g2_trip = 0.9267, g4_trip = 0.6953, nf_trip = 0.6126, va_trip = 0.6, rail_trip = 0.9304, dva_rise_mv = 330.4, dva_fall_mv = 330.4, unit_mv = 57.86, fixed_mv = 82.71, mp2_mv = 12.58, top_mv = 3.686, current_ratio = 1.643.

ff, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.258 V at the trigger.
- ``va`` is 0.202 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.950, 1.002.

sf, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.746 V.
- The slow ramp triggers at 0.747 V and reasserts at 0.721 V.
- The mirror's V_SG is 0.438 V at the trigger.
- ``va`` is 0.284 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.763, 0.809, 0.858, 0.906, 0.955.

sf, 0 C, 0.1 V/ms
-----------------

- Miss: hysteresis 136.1 mV is outside 20 to 60 mV.
- Miss: rise lag 124.5 mV is beyond +-10 mV.
- Miss: fall lag -14.2 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.746 V.
- The slow ramp triggers at 0.747 V and reasserts at 0.721 V.
- The mirror's V_SG is 0.439 V at the trigger.
- ``va`` is 0.236 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.675, 0.721, 0.770, 0.808, 0.859, 0.905, 0.953.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8049, release_dc = 0.7819, vb_dc = 0.5049, hysteresis_dc = 0.02296, t_lift = 0.008108, vc_max_reset = 0.03387, b_edge_up = 0.81, c_edge_up = 0.8112, b_edge_down = 0.7766, c_edge_down = 0.7765, i_b_top = 2.056e-09, i_c_top = 8.936e-12, vb_top = 0.1749, lag_up = 0.006333, lag_down = 0.005391, hysteresis_ramp = 0.03469, c_after_b_up = 0.001239, c_after_b_down = 8.42e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5325, vds_mn1 = 0.09041, vsg_mpr = 0.4376, vds_mnc = 0.004493, i_leaker = 2.498e-10, i_bias = 2.447e-10, v_bias = 0.2947, trip_rail = 0.5551, vb_capacitance = 2.284e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.0002045, low_at_250mv_v = 1.276e-08, current_low_a = 6.01e-14, release_s = 1.053e-06, half_s = 6.593e-07, release_us = 1.053, half_us = 0.6593, current_high_a = 9.739e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.37, threshold_ratio = 0.4568, i_leaker = 5.687e-13, i_finisher = 7.421e-12, finisher_ratio = 13.05, i_c_top = 1.161e-11, t_b_down = 0.001072, t_c_up = 0.001076, t_b_up = 0.00303, t_c_down = 0.003034, delay_up = 4.22e-06, delay_down = 4.269e-06, travel_up = 0.000422, travel_down = 0.0004269.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8764, trip_fall_v = 1.011, follow_v = 0.3807, va_fall_800 = 0.3915, va_fall_700 = 0.2947, va_fall_600 = 0.1753, va_fall_500 = -0.01045, current_trip_a = 1.002e-10, current_top_a = 3.449e-11, g1_trip = 0.8764, g2_trip = 0.8764, g4_trip = 0.6695, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8764, dva_rise_mv = 276.4, dva_fall_mv = 411.4, unit_mv = 51.72, fixed_mv = 69.53, mp2_mv = 0.003839, top_mv = 0.0004226, current_ratio = 0.3442.

sf, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 587.0 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 477.3 mV is beyond +-10 mV.
- Recorded, not judged: fall lag 82.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.746 V.
- The slow ramp triggers at 0.747 V and reasserts at 0.720 V.
- The mirror's V_SG is 0.443 V at the trigger.
- ``va`` is 0.302 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.675, 0.745, 0.821, 0.904, 0.939, 1.020, 1.084, 1.157.

sf, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.809 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.459 V at the trigger.
- ``va`` is 0.279 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.763, 0.809, 0.858, 0.906, 0.955.

sf, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.809 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.457 V at the trigger.
- ``va`` is 0.271 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.675, 0.721, 0.770, 0.808, 0.859, 0.905, 0.953.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8486, release_dc = 0.8232, vb_dc = 0.5486, hysteresis_dc = 0.02537, t_lift = 0.008502, vc_max_reset = 0.03441, b_edge_up = 0.8498, c_edge_up = 0.8502, b_edge_down = 0.8217, c_edge_down = 0.8216, i_b_top = 1.221e-08, i_c_top = 5.859e-11, vb_top = 0.1928, lag_up = 0.001658, lag_down = 0.001554, hysteresis_ramp = 0.02858, c_after_b_up = 0.0004042, c_after_b_down = 4.99e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5747, vds_mn1 = 0.1082, vsg_mpr = 0.4583, vds_mnc = 0.008203, i_leaker = 1.534e-09, i_bias = 1.507e-09, v_bias = 0.3182, trip_rail = 0.5989, vb_capacitance = 2.535e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 2.998e-06, low_at_250mv_v = 5.531e-08, current_low_a = 3.781e-13, release_s = 6.074e-07, half_s = 4.236e-07, release_us = 0.6074, half_us = 0.4236, current_high_a = 5.451e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.3801, threshold_ratio = 0.4693, i_leaker = 6.311e-12, i_finisher = 2.799e-11, finisher_ratio = 4.435, i_c_top = 5.028e-11, t_b_down = 0.001071, t_c_up = 0.001073, t_b_up = 0.003031, t_c_down = 0.003034, delay_up = 2.35e-06, delay_down = 2.422e-06, travel_up = 0.000235, travel_down = 0.0002422.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8489, trip_fall_v = 0.8911, follow_v = 0.3471, va_fall_800 = 0.5173, va_fall_700 = 0.4274, va_fall_600 = 0.3386, va_fall_500 = 0.2466, current_trip_a = 2.132e-10, current_top_a = 2.312e-10, g1_trip = 0.8489, g2_trip = 0.8489, g4_trip = 0.6643, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8489, dva_rise_mv = 248.9, dva_fall_mv = 291.1, unit_mv = 46.15, fixed_mv = 64.3, mp2_mv = 0.01726, top_mv = 0.002766, current_ratio = 1.084.

sf, 27 C, 1 V/ms
----------------

- Miss: hysteresis 152.2 mV is outside 20 to 60 mV.
- Miss: rise lag 130.2 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.809 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.461 V at the trigger.
- ``va`` is 0.207 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.675, 0.745, 0.821, 0.904, 0.939, 1.020, 1.084, 1.157.

sf, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.880 V.
- The mirror's V_SG is 0.499 V at the trigger.
- ``va`` is 0.258 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.763, 0.809, 0.858, 0.906, 0.955.

sf, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.880 V.
- The mirror's V_SG is 0.497 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.626, 0.675, 0.721, 0.770, 0.808, 0.859, 0.905, 0.953.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9223, release_dc = 0.8927, vb_dc = 0.6223, hysteresis_dc = 0.02954, t_lift = 0.009231, vc_max_reset = 0.01986, b_edge_up = 0.923, c_edge_up = 0.9232, b_edge_down = 0.8922, c_edge_down = 0.8921, i_b_top = 1.164e-07, i_c_top = 6.919e-10, vb_top = 0.223, lag_up = 0.0009482, lag_down = 0.0005927, hysteresis_ramp = 0.03108, c_after_b_up = 0.0002187, c_after_b_down = 7.74e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6465, vds_mn1 = 0.1336, vsg_mpr = 0.4968, vds_mnc = 0.01613, i_leaker = 1.527e-08, i_bias = 1.513e-08, v_bias = 0.3576, trip_rail = 0.6733, vb_capacitance = 3.344e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.453e-06, low_at_250mv_v = 5.69e-07, current_low_a = 4.363e-12, release_s = 3.772e-07, half_s = 2.724e-07, release_us = 0.3772, half_us = 0.2724, current_high_a = 4.893e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.3971, threshold_ratio = 0.4903, i_leaker = 1.315e-10, i_finisher = 1.494e-10, finisher_ratio = 1.136, i_c_top = 4.29e-10, t_b_down = 0.001068, t_c_up = 0.001069, t_b_up = 0.003034, t_c_down = 0.003035, delay_up = 1.088e-06, delay_down = 1.096e-06, travel_up = 0.0001088, travel_down = 0.0001096.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8863, trip_fall_v = 0.8887, follow_v = 0.3648, va_fall_800 = 0.5219, va_fall_700 = 0.4344, va_fall_600 = 0.3467, va_fall_500 = 0.2546, current_trip_a = 2.545e-09, current_top_a = 4.152e-09, g1_trip = 0.8863, g2_trip = 0.8862, g4_trip = 0.6745, nf_trip = 0.6002, va_trip = 0.6, rail_trip = 0.8863, dva_rise_mv = 286.3, dva_fall_mv = 288.7, unit_mv = 52.93, fixed_mv = 74.28, mp2_mv = 0.2228, top_mv = 0.04365, current_ratio = 1.631.

sf, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.880 V.
- The mirror's V_SG is 0.496 V at the trigger.
- ``va`` is 0.253 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.675, 0.745, 0.821, 0.904, 0.939, 1.020, 1.084, 1.157.

fs, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.756 V.
- The slow ramp triggers at 0.749 V and reasserts at 0.725 V.
- The mirror's V_SG is 0.066 V at the trigger.
- ``va`` is 0.274 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.622, 0.672, 0.723, 0.774, 0.826, 0.878, 0.930, 0.982.

fs, 0 C, 0.1 V/ms
-----------------

- Miss: hysteresis 68.1 mV is outside 20 to 60 mV.
- Miss: rise lag 33.8 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.756 V.
- The slow ramp triggers at 0.749 V and reasserts at 0.725 V.
- The mirror's V_SG is 0.073 V at the trigger.
- ``va`` is 0.274 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.730, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7883, release_dc = 0.7661, vb_dc = 0.4883, hysteresis_dc = 0.02216, t_lift = 0.008051, vc_max_reset = 0.04408, b_edge_up = 0.8065, c_edge_up = 0.8057, b_edge_down = 0.742, c_edge_down = 0.7345, i_b_top = 2.997e-10, i_c_top = 5.139e-09, vb_top = 0.1713, lag_up = 0.01742, lag_down = 0.03164, hysteresis_ramp = 0.07122, c_after_b_up = -0.00083, c_after_b_down = 0.007486.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5199, vds_mn1 = 0.1397, vsg_mpr = 0.068, vds_mnc = 0.3122, i_leaker = 2.955e-11, i_bias = 3.251e-11, v_bias = 0.294, trip_rail = 0.5391, vb_capacitance = 2.196e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.001579, low_at_250mv_v = 0.001499, current_low_a = 8.635e-12, release_s = 4.592e-07, half_s = 3.896e-07, release_us = 0.4592, half_us = 0.3896, current_high_a = 2.658e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5536, threshold_ratio = 0.6835, i_leaker = 2.898e-09, i_finisher = 5.762e-13, finisher_ratio = 0.0001988, i_c_top = 5.139e-09, t_b_down = 0.001043, t_c_up = 0.001044, t_b_up = 0.00306, t_c_down = 0.003061, delay_up = 9.28e-07, delay_down = 9.31e-07, travel_up = 9.28e-05, travel_down = 9.31e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8718, trip_fall_v = 0.872, follow_v = 0.3219, va_fall_800 = 0.5365, va_fall_700 = 0.4488, va_fall_600 = 0.3614, va_fall_500 = 0.2733, current_trip_a = 3.997e-08, current_top_a = 7.083e-08, g1_trip = 0.8716, g2_trip = 0.8714, g4_trip = 0.671, nf_trip = 0.6016, va_trip = 0.6, rail_trip = 0.8718, dva_rise_mv = 271.8, dva_fall_mv = 272, unit_mv = 50.09, fixed_mv = 69.43, mp2_mv = 1.556, top_mv = 0.4499, current_ratio = 1.772.

fs, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 336.8 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 124.9 mV is beyond +-10 mV.
- Recorded, not judged: fall lag 186.0 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.756 V.
- The slow ramp triggers at 0.750 V and reasserts at 0.724 V.
- The mirror's V_SG is 0.107 V at the trigger.
- ``va`` is 0.274 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.644, 0.691, 0.742, 0.796, 0.853, 0.913, 0.973, 1.031.

fs, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.826 V.
- The slow ramp triggers at 0.825 V and reasserts at 0.798 V.
- The mirror's V_SG is 0.082 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.622, 0.672, 0.723, 0.774, 0.826, 0.878, 0.930, 0.982.

fs, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.826 V.
- The slow ramp triggers at 0.824 V and reasserts at 0.798 V.
- The mirror's V_SG is 0.080 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.730, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8297, release_dc = 0.8052, vb_dc = 0.5297, hysteresis_dc = 0.02447, t_lift = 0.008352, vc_max_reset = 0.08809, b_edge_up = 0.8359, c_edge_up = 0.8357, b_edge_down = 0.8002, c_edge_down = 0.7967, i_b_top = 2.066e-09, i_c_top = 2.16e-08, vb_top = 0.1884, lag_up = 0.005992, lag_down = 0.008466, hysteresis_ramp = 0.03893, c_after_b_up = -0.0002357, c_after_b_down = 0.003436.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5601, vds_mn1 = 0.1478, vsg_mpr = 0.08293, vds_mnc = 0.3293, i_leaker = 2.171e-10, i_bias = 2.333e-10, v_bias = 0.3158, trip_rail = 0.5806, vb_capacitance = 2.4e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.002662, low_at_250mv_v = 0.00263, current_low_a = 4.852e-11, release_s = 3.873e-07, half_s = 2.885e-07, release_us = 0.3873, half_us = 0.2885, current_high_a = 1.383e-10.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5579, threshold_ratio = 0.6888, i_leaker = 1.242e-08, i_finisher = 2.748e-12, finisher_ratio = 0.0002213, i_c_top = 2.16e-08, t_b_down = 0.001042, t_c_up = 0.001043, t_b_up = 0.00306, t_c_down = 0.003061, delay_up = 4.91e-07, delay_down = 4.94e-07, travel_up = 4.91e-05, travel_down = 4.94e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9, trip_fall_v = 0.9, follow_v = 0.3594, va_fall_800 = 0.5116, va_fall_700 = 0.4231, va_fall_600 = 0.3337, va_fall_500 = 0.2411, current_trip_a = 1.754e-07, current_top_a = 2.995e-07, g1_trip = 0.899, g2_trip = 0.8981, g4_trip = 0.6825, nf_trip = 0.6064, va_trip = 0.6, rail_trip = 0.9, dva_rise_mv = 300, dva_fall_mv = 300, unit_mv = 53.92, fixed_mv = 76.1, mp2_mv = 6.368, top_mv = 1.83, current_ratio = 1.708.

fs, 27 C, 1 V/ms
----------------

- Miss: hysteresis 78.6 mV is outside 20 to 60 mV.
- Miss: rise lag 29.0 mV is beyond +-10 mV.
- Miss: fall lag 22.7 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.826 V.
- The slow ramp triggers at 0.824 V and reasserts at 0.797 V.
- The mirror's V_SG is 0.083 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.644, 0.691, 0.742, 0.796, 0.853, 0.913, 0.973, 1.031.

fs, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.117 V at the trigger.
- ``va`` is 0.148 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.622, 0.672, 0.723, 0.774, 0.826, 0.878, 0.930, 0.982.

fs, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.115 V at the trigger.
- ``va`` is 0.147 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.730, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.899, release_dc = 0.8708, vb_dc = 0.599, hysteresis_dc = 0.02829, t_lift = 0.009001, vc_max_reset = 0.08063, b_edge_up = 0.9002, c_edge_up = 0.9002, b_edge_down = 0.8713, c_edge_down = 0.8696, i_b_top = 2.386e-08, i_c_top = 1.17e-07, vb_top = 0.2166, lag_up = 0.001142, lag_down = 0.001124, hysteresis_ramp = 0.03056, c_after_b_up = -2.34e-05, c_after_b_down = 0.001681.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.628, vds_mn1 = 0.1616, vsg_mpr = 0.1151, vds_mnc = 0.3513, i_leaker = 2.732e-09, i_bias = 2.896e-09, v_bias = 0.3524, trip_rail = 0.6502, vb_capacitance = 2.983e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.005078, low_at_250mv_v = 0.005068, current_low_a = 3.924e-10, release_s = 3.612e-07, half_s = 2.804e-07, release_us = 0.3612, half_us = 0.2803, current_high_a = 1.019e-09.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5538, threshold_ratio = 0.6837, i_leaker = 7.031e-08, i_finisher = 1.983e-11, finisher_ratio = 0.0002821, i_c_top = 1.169e-07, t_b_down = 0.001043, t_c_up = 0.001043, t_b_up = 0.00306, t_c_down = 0.00306, delay_up = 1.75e-07, delay_down = 1.61e-07, travel_up = 1.75e-05, travel_down = 1.61e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9649, trip_fall_v = 0.9649, follow_v = 0.4456, va_fall_800 = 0.4459, va_fall_700 = 0.3493, va_fall_600 = 0.2483, va_fall_500 = 0.1461, current_trip_a = 1.045e-06, current_top_a = 1.658e-06, g1_trip = 0.9603, g2_trip = 0.9556, g4_trip = 0.7193, nf_trip = 0.6338, va_trip = 0.6, rail_trip = 0.9649, dva_rise_mv = 364.9, dva_fall_mv = 364.9, unit_mv = 59.07, fixed_mv = 85.48, mp2_mv = 33.79, top_mv = 9.367, current_ratio = 1.586.

fs, 70 C, 1 V/ms
----------------

- Miss: rise lag 10.3 mV is beyond +-10 mV.
- Miss: fall lag 10.1 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.114 V at the trigger.
- ``va`` is 0.147 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.644, 0.691, 0.742, 0.796, 0.853, 0.913, 0.973, 1.031.

Judged misses
-------------

- tt, 0 C, 0.1 V/ms: rise lag 18.1 mV is beyond +-10 mV.
- tt, 27 C, 1 V/ms: hysteresis 65.9 mV is outside 20 to 60 mV.
- tt, 27 C, 1 V/ms: rise lag 28.2 mV is beyond +-10 mV.
- ss, 0 C, 0.1 V/ms: rise lag 34.0 mV is beyond +-10 mV.
- ss, 27 C, 1 V/ms: hysteresis 66.3 mV is outside 20 to 60 mV.
- ss, 27 C, 1 V/ms: rise lag 39.9 mV is beyond +-10 mV.
- ss, 70 C, 1 V/ms: rise lag 10.3 mV is beyond +-10 mV.
- ff, 0 C, 0.1 V/ms: rise lag 10.4 mV is beyond +-10 mV.
- ff, 27 C, 1 V/ms: rise lag 16.3 mV is beyond +-10 mV.
- sf, 0 C, 0.1 V/ms: hysteresis 136.1 mV is outside 20 to 60 mV.
- sf, 0 C, 0.1 V/ms: rise lag 124.5 mV is beyond +-10 mV.
- sf, 0 C, 0.1 V/ms: fall lag -14.2 mV is beyond +-10 mV.
- sf, 27 C, 1 V/ms: hysteresis 152.2 mV is outside 20 to 60 mV.
- sf, 27 C, 1 V/ms: rise lag 130.2 mV is beyond +-10 mV.
- fs, 0 C, 0.1 V/ms: hysteresis 68.1 mV is outside 20 to 60 mV.
- fs, 0 C, 0.1 V/ms: rise lag 33.8 mV is beyond +-10 mV.
- fs, 27 C, 1 V/ms: hysteresis 78.6 mV is outside 20 to 60 mV.
- fs, 27 C, 1 V/ms: rise lag 29.0 mV is beyond +-10 mV.
- fs, 27 C, 1 V/ms: fall lag 22.7 mV is beyond +-10 mV.
- fs, 70 C, 1 V/ms: rise lag 10.3 mV is beyond +-10 mV.
- fs, 70 C, 1 V/ms: fall lag 10.1 mV is beyond +-10 mV.
