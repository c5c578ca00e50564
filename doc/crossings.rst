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
     - 31.2
     - 3.5 / 2.6
     - 1
     - 0.0
     - 0.801 (100)
     - all
     - passes
   * - tt, 0 C, 0.1 V/ms
     - 0.754
     - 0.706
     - 48.3
     - 16.7 / 6.5
     - 1
     - 13.2
     - 0.806 (100)
     - all
     - misses
   * - tt, 0 C, 1 V/ms
     - 0.837
     - 0.737
     - 100.6
     - 100.0 / -24.9
     - 1
     - 96.6
     - 0.783 (011)
     - function, early
     - passes
   * - tt, 27 C, 0.01 V/ms
     - 0.801
     - 0.773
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
     - 37.1
     - 5.4 / 3.9
     - 1
     - 4.9
     - 0.806 (100)
     - all
     - passes
   * - tt, 27 C, 1 V/ms
     - 0.827
     - 0.762
     - 65.3
     - 26.1 / 11.4
     - 1
     - 25.6
     - 0.783 (011)
     - all
     - misses
   * - tt, 70 C, 0.01 V/ms
     - 0.913
     - 0.881
     - 32.2
     - -0.0 / 0.1
     - 1
     - 0.0
     - 0.801 (100)
     - all
     - passes
   * - tt, 70 C, 0.1 V/ms
     - 0.914
     - 0.881
     - 33.1
     - 0.3 / 0.6
     - 1
     - 0.4
     - 0.806 (100)
     - all
     - passes
   * - tt, 70 C, 1 V/ms
     - 0.920
     - 0.876
     - 43.8
     - 6.6 / 5.5
     - 1
     - 6.4
     - 0.783 (011)
     - all
     - passes
   * - ss, 0 C, 0.01 V/ms
     - 0.725
     - 0.690
     - 34.9
     - 5.0 / 4.5
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 0 C, 0.1 V/ms
     - 0.794
     - 0.682
     - 111.7
     - 74.4 / 12.0
     - 1
     - 69.2
     - 0.788 (100)
     - all
     - misses
   * - ss, 0 C, 1 V/ms
     - 1.145
     - 
     - 
     - 
     - 0
     - 420.1
     - 0.821 (011)
     - function, early
     - misses
   * - ss, 27 C, 0.01 V/ms
     - 0.782
     - 0.751
     - 30.6
     - 1.2 / 1.5
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 27 C, 0.1 V/ms
     - 0.788
     - 0.746
     - 42.1
     - 7.4 / 6.9
     - 1
     - 6.1
     - 0.788 (100)
     - all
     - passes
   * - ss, 27 C, 1 V/ms
     - 0.862
     - 0.728
     - 134.0
     - 80.7 / 25.3
     - 1
     - 79.5
     - 0.821 (011)
     - all
     - misses
   * - ss, 70 C, 0.01 V/ms
     - 0.886
     - 0.854
     - 32.2
     - -0.1 / 0.3
     - 1
     - 0.0
     - 0.782 (100)
     - all
     - passes
   * - ss, 70 C, 0.1 V/ms
     - 0.887
     - 0.853
     - 34.6
     - 0.8 / 1.9
     - 1
     - 1.0
     - 0.788 (100)
     - all
     - passes
   * - ss, 70 C, 1 V/ms
     - 0.895
     - 0.845
     - 50.4
     - 8.7 / 9.4
     - 1
     - 8.9
     - 0.821 (011)
     - all
     - passes
   * - ff, 0 C, 0.01 V/ms
     - 0.761
     - 0.733
     - 27.7
     - 1.6 / 0.9
     - 1
     - 0.0
     - 0.779 (011)
     - all
     - passes
   * - ff, 0 C, 0.1 V/ms
     - 0.769
     - 0.729
     - 39.9
     - 9.9 / 4.6
     - 1
     - 8.4
     - 0.782 (011)
     - all
     - passes
   * - ff, 0 C, 1 V/ms
     - 0.789
     - 0.727
     - 61.2
     - 29.1 / 6.6
     - 1
     - 27.7
     - 0.795 (011)
     - function, early
     - passes
   * - ff, 27 C, 0.01 V/ms
     - 0.830
     - 0.801
     - 28.5
     - 0.7 / 0.1
     - 1
     - 0.0
     - 0.779 (011)
     - all
     - passes
   * - ff, 27 C, 0.1 V/ms
     - 0.832
     - 0.800
     - 32.6
     - 2.8 / 1.9
     - 1
     - 2.3
     - 0.782 (011)
     - all
     - passes
   * - ff, 27 C, 1 V/ms
     - 0.846
     - 0.793
     - 52.5
     - 16.3 / 8.3
     - 1
     - 15.8
     - 0.795 (011)
     - all
     - misses
   * - ff, 70 C, 0.01 V/ms
     - 0.958
     - 0.926
     - 32.2
     - -0.0 / -0.1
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
     - 0.923
     - 39.4
     - 3.7 / 3.4
     - 1
     - 3.7
     - 0.795 (011)
     - all
     - passes
   * - sf, 0 C, 0.01 V/ms
     - 0.753
     - 0.712
     - 40.9
     - 6.2 / 9.3
     - 1
     - 0.0
     - 0.808 (100)
     - all
     - passes
   * - sf, 0 C, 0.1 V/ms
     - 0.957
     - 0.517
     - 440.1
     - 210.4 / 203.8
     - 1
     - 204.1
     - 0.813 (100)
     - all
     - misses
   * - sf, 0 C, 1 V/ms
     - 1.358
     - 
     - 
     - 
     - 0
     - 605.1
     - 0.778 (001)
     - function, early
     - misses
   * - sf, 27 C, 0.01 V/ms
     - 0.808
     - 0.778
     - 29.9
     - 0.0 / 1.6
     - 1
     - 0.0
     - 0.808 (100)
     - all
     - passes
   * - sf, 27 C, 0.1 V/ms
     - 0.812
     - 0.771
     - 40.9
     - 3.9 / 8.6
     - 1
     - 3.9
     - 0.813 (100)
     - all
     - passes
   * - sf, 27 C, 1 V/ms
     - 1.030
     - 0.582
     - 448.8
     - 221.9 / 198.7
     - 1
     - 221.9
     - 0.778 (001)
     - all
     - misses
   * - sf, 70 C, 0.01 V/ms
     - 0.914
     - 0.881
     - 32.9
     - -0.0 / -0.0
     - 1
     - 0.0
     - 0.808 (100)
     - all
     - passes
   * - sf, 70 C, 0.1 V/ms
     - 0.914
     - 0.879
     - 34.9
     - 0.7 / 34.4
     - 1
     - 0.5
     - 0.813 (100)
     - all
     - misses
   * - sf, 70 C, 1 V/ms
     - 0.912
     - 0.874
     - 38.6
     - -1.7 / 7.4
     - 1
     - -1.6
     - 0.778 (001)
     - all
     - passes
   * - fs, 0 C, 0.01 V/ms
     - 0.756
     - 0.720
     - 35.9
     - 6.4 / 4.7
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 0 C, 0.1 V/ms
     - 0.783
     - 0.717
     - 66.5
     - 34.0 / 8.0
     - 1
     - 27.3
     - 0.782 (011)
     - all
     - misses
   * - fs, 0 C, 1 V/ms
     - 0.875
     - 0.549
     - 325.7
     - 124.4 / 175.1
     - 1
     - 118.7
     - 0.796 (011)
     - function, early
     - passes
   * - fs, 27 C, 0.01 V/ms
     - 0.826
     - 0.796
     - 29.9
     - 1.0 / 2.0
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 27 C, 0.1 V/ms
     - 0.834
     - 0.790
     - 43.6
     - 9.1 / 7.6
     - 1
     - 7.8
     - 0.782 (011)
     - all
     - passes
   * - fs, 27 C, 1 V/ms
     - 0.853
     - 0.778
     - 75.2
     - 28.6 / 19.4
     - 1
     - 27.3
     - 0.796 (011)
     - all
     - misses
   * - fs, 70 C, 0.01 V/ms
     - 0.971
     - 0.941
     - 29.9
     - -0.0 / 0.1
     - 1
     - 0.0
     - 0.774 (011)
     - all
     - passes
   * - fs, 70 C, 0.1 V/ms
     - 0.972
     - 0.939
     - 33.1
     - 1.4 / 1.9
     - 1
     - 1.4
     - 0.782 (011)
     - all
     - passes
   * - fs, 70 C, 1 V/ms
     - 0.981
     - 0.931
     - 50.3
     - 10.4 / 10.3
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
- The mirror's V_SG is 0.253 V at the trigger.
- ``va`` is 0.290 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.657, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 0 C, 0.1 V/ms
-----------------

- Miss: rise lag 16.7 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.741 V.
- The slow ramp triggers at 0.737 V and reasserts at 0.712 V.
- The mirror's V_SG is 0.255 V at the trigger.
- ``va`` is 0.290 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.806, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7937, release_dc = 0.7708, vb_dc = 0.4937, hysteresis_dc = 0.02296, t_lift = 0.008048, vc_max_reset = 0.03817, b_edge_up = 0.8053, c_edge_up = 0.8052, b_edge_down = 0.7599, c_edge_down = 0.7575, i_b_top = 7.007e-10, i_c_top = 7.426e-11, vb_top = 0.172, lag_up = 0.01146, lag_down = 0.01327, hysteresis_ramp = 0.0477, c_after_b_up = -5.16e-05, c_after_b_down = 0.002399.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5236, vds_mn1 = 0.1368, vsg_mpr = 0.2543, vds_mnc = 0.1324, i_leaker = 8.82e-11, i_bias = 8.797e-11, v_bias = 0.2938, trip_rail = 0.5441, vb_capacitance = 2.248e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 2.15e-05, low_at_250mv_v = 3.341e-06, current_low_a = 8.308e-14, release_s = 4.576e-07, half_s = 3.647e-07, release_us = 0.4576, half_us = 0.3647, current_high_a = 4.75e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4638, threshold_ratio = 0.5726, i_leaker = 4.065e-11, i_finisher = 2.073e-12, finisher_ratio = 0.05098, i_c_top = 7.511e-11, t_b_down = 0.001057, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003047, delay_up = 2.129e-06, delay_down = 2.07e-06, travel_up = 0.0002129, travel_down = 0.000207.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8479, trip_fall_v = 0.8605, follow_v = 0.3059, va_fall_800 = 0.546, va_fall_700 = 0.4573, va_fall_600 = 0.3695, va_fall_500 = 0.2821, current_trip_a = 8.146e-10, current_top_a = 1.232e-09, g1_trip = 0.8479, g2_trip = 0.8479, g4_trip = 0.6633, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8479, dva_rise_mv = 247.9, dva_fall_mv = 260.5, unit_mv = 46.14, fixed_mv = 63.26, mp2_mv = 0.04427, top_mv = 0.01053, current_ratio = 1.512.

tt, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 100.6 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 100.0 mV is beyond +-10 mV.
- Recorded, not judged: fall lag -24.9 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.741 V.
- The slow ramp triggers at 0.737 V and reasserts at 0.712 V.
- The mirror's V_SG is 0.269 V at the trigger.
- ``va`` is 0.288 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.677, 0.731, 0.783, 0.827, 0.875, 0.922, 0.971.

tt, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.271 V at the trigger.
- ``va`` is 0.276 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.657, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.269 V at the trigger.
- ``va`` is 0.276 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.806, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8366, release_dc = 0.8113, vb_dc = 0.5366, hysteresis_dc = 0.02523, t_lift = 0.008398, vc_max_reset = 0.02833, b_edge_up = 0.8402, c_edge_up = 0.8402, b_edge_down = 0.8089, c_edge_down = 0.8077, i_b_top = 4.6e-09, i_c_top = 5.313e-10, vb_top = 0.1896, lag_up = 0.003627, lag_down = 0.003686, hysteresis_ramp = 0.03255, c_after_b_up = -2.52e-05, c_after_b_down = 0.001258.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5648, vds_mn1 = 0.1455, vsg_mpr = 0.272, vds_mnc = 0.1472, i_leaker = 5.876e-10, i_bias = 5.866e-10, v_bias = 0.3164, trip_rail = 0.5869, vb_capacitance = 2.474e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.773e-05, low_at_250mv_v = 1.146e-05, current_low_a = 7.524e-13, release_s = 3.977e-07, half_s = 3.123e-07, release_us = 0.3977, half_us = 0.3123, current_high_a = 3.483e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4735, threshold_ratio = 0.5845, i_leaker = 2.96e-10, i_finisher = 8.799e-12, finisher_ratio = 0.02972, i_c_top = 5.296e-10, t_b_down = 0.001056, t_c_up = 0.001057, t_b_up = 0.003047, t_c_down = 0.003048, delay_up = 1.198e-06, delay_down = 1.208e-06, travel_up = 0.0001198, travel_down = 0.0001208.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8694, trip_fall_v = 0.8713, follow_v = 0.3264, va_fall_800 = 0.5372, va_fall_700 = 0.4492, va_fall_600 = 0.3619, va_fall_500 = 0.274, current_trip_a = 4.952e-09, current_top_a = 8.427e-09, g1_trip = 0.8693, g2_trip = 0.8693, g4_trip = 0.6695, nf_trip = 0.6003, va_trip = 0.6, rail_trip = 0.8694, dva_rise_mv = 269.4, dva_fall_mv = 271.3, unit_mv = 49.96, fixed_mv = 69.19, mp2_mv = 0.2764, top_mv = 0.0691, current_ratio = 1.702.

tt, 27 C, 1 V/ms
----------------

- Miss: hysteresis 65.3 mV is outside 20 to 60 mV.
- Miss: rise lag 26.1 mV is beyond +-10 mV.
- Miss: fall lag 11.4 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.801 V.
- The slow ramp triggers at 0.801 V and reasserts at 0.773 V.
- The mirror's V_SG is 0.275 V at the trigger.
- ``va`` is 0.276 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.677, 0.731, 0.783, 0.827, 0.875, 0.922, 0.971.

tt, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.308 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.608, 0.657, 0.705, 0.754, 0.801, 0.851, 0.899, 0.948.

tt, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.306 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.613, 0.662, 0.710, 0.759, 0.806, 0.856, 0.905, 0.954.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9082, release_dc = 0.8792, vb_dc = 0.6082, hysteresis_dc = 0.02899, t_lift = 0.009091, vc_max_reset = 0.02659, b_edge_up = 0.9092, c_edge_up = 0.9092, b_edge_down = 0.8791, c_edge_down = 0.8786, i_b_top = 4.976e-08, i_c_top = 6.095e-09, vb_top = 0.2188, lag_up = 0.0009894, lag_down = 0.0005929, hysteresis_ramp = 0.03057, c_after_b_up = 2.58e-05, c_after_b_down = 0.0004894.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6345, vds_mn1 = 0.1604, vsg_mpr = 0.3071, vds_mnc = 0.167, i_leaker = 6.533e-09, i_bias = 6.56e-09, v_bias = 0.3543, trip_rail = 0.6587, vb_capacitance = 3.147e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 5.669e-05, low_at_250mv_v = 5.494e-05, current_low_a = 1.29e-11, release_s = 3.321e-07, half_s = 2.751e-07, release_us = 0.3321, half_us = 0.2751, current_high_a = 4.607e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4882, threshold_ratio = 0.6027, i_leaker = 3.479e-09, i_finisher = 5.479e-11, finisher_ratio = 0.01575, i_c_top = 6.009e-09, t_b_down = 0.001054, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 5.42e-07, delay_down = 5.66e-07, travel_up = 5.42e-05, travel_down = 5.66e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9006, trip_fall_v = 0.9008, follow_v = 0.3692, va_fall_800 = 0.5114, va_fall_700 = 0.4234, va_fall_600 = 0.3346, va_fall_500 = 0.2408, current_trip_a = 5.574e-08, current_top_a = 9.278e-08, g1_trip = 0.9002, g2_trip = 0.8999, g4_trip = 0.6804, nf_trip = 0.6026, va_trip = 0.6, rail_trip = 0.9006, dva_rise_mv = 300.6, dva_fall_mv = 300.8, unit_mv = 54.87, fixed_mv = 77.77, mp2_mv = 2.635, top_mv = 0.702, current_ratio = 1.665.

tt, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.913 V.
- The slow ramp triggers at 0.913 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.306 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.677, 0.731, 0.783, 0.827, 0.875, 0.922, 0.971.

ss, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.725 V.
- The slow ramp triggers at 0.720 V and reasserts at 0.694 V.
- The mirror's V_SG is 0.310 V at the trigger.
- ``va`` is 0.293 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.830, 0.877, 0.925.

ss, 0 C, 0.1 V/ms
-----------------

- Miss: hysteresis 111.7 mV is outside 20 to 60 mV.
- Miss: rise lag 74.4 mV is beyond +-10 mV.
- Miss: fall lag 12.0 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.725 V.
- The slow ramp triggers at 0.720 V and reasserts at 0.694 V.
- The mirror's V_SG is 0.315 V at the trigger.
- ``va`` is 0.296 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.605, 0.652, 0.698, 0.745, 0.788, 0.836, 0.883, 0.930.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7804, release_dc = 0.7577, vb_dc = 0.4804, hysteresis_dc = 0.02267, t_lift = 0.008006, vc_max_reset = 0.03414, b_edge_up = 0.8016, c_edge_up = 0.8014, b_edge_down = 0.7367, c_edge_down = 0.7342, i_b_top = 3.123e-10, i_c_top = 5.837e-12, vb_top = 0.1687, lag_up = 0.021, lag_down = 0.0235, hysteresis_ramp = 0.06717, c_after_b_up = -0.0002038, c_after_b_down = 0.002485.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5116, vds_mn1 = 0.1283, vsg_mpr = 0.3115, vds_mnc = 0.07174, i_leaker = 3.971e-11, i_bias = 3.932e-11, v_bias = 0.2857, trip_rail = 0.5312, vb_capacitance = 2.268e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 9.261e-05, low_at_250mv_v = 5.814e-07, current_low_a = 1.489e-14, release_s = 7.037e-07, half_s = 4.951e-07, release_us = 0.7037, half_us = 0.4951, current_high_a = 1.372e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.434, threshold_ratio = 0.5358, i_leaker = 2.689e-12, i_finisher = 1.129e-12, finisher_ratio = 0.42, i_c_top = 6.444e-12, t_b_down = 0.001062, t_c_up = 0.001066, t_b_up = 0.00304, t_c_down = 0.003044, delay_up = 4.544e-06, delay_down = 4.434e-06, travel_up = 0.0004544, travel_down = 0.0004434.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8294, trip_fall_v = 0.9128, follow_v = 0.332, va_fall_800 = 0.4957, va_fall_700 = 0.4028, va_fall_600 = 0.3117, va_fall_500 = 0.2158, current_trip_a = 1.908e-10, current_top_a = 1.123e-10, g1_trip = 0.8294, g2_trip = 0.8294, g4_trip = 0.6591, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8294, dva_rise_mv = 229.4, dva_fall_mv = 312.8, unit_mv = 42.59, fixed_mv = 59.08, mp2_mv = 0.006334, top_mv = 0.001157, current_ratio = 0.5883.

ss, 0 C, 1 V/ms
---------------

- Miss: function is 0: rst_n crosses half the rail 1 times up and 0 times down.
- Recorded, not judged: hysteresis not measured: the ramp has no trigger or reassert.
- Recorded, not judged: rise lag not measured: the ramp or the slow ramp has no trigger or reassert.
- Recorded, not judged: fall lag not measured: the ramp or the slow ramp has no trigger or reassert.
- The trigger on the 0.01 V/ms ramp is 0.725 V.
- The mirror's V_SG is 0.339 V at the trigger.
- ``va`` is 0.718 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.669, 0.716, 0.764, 0.821, 0.862, 0.927, 0.986, 1.048.

ss, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.323 V at the trigger.
- ``va`` is 0.281 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.830, 0.877, 0.925.

ss, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.324 V at the trigger.
- ``va`` is 0.282 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.605, 0.652, 0.698, 0.745, 0.788, 0.836, 0.883, 0.930.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8228, release_dc = 0.7978, vb_dc = 0.5228, hysteresis_dc = 0.02506, t_lift = 0.008288, vc_max_reset = 0.04281, b_edge_up = 0.8292, c_edge_up = 0.8292, b_edge_down = 0.7927, c_edge_down = 0.792, i_b_top = 2.218e-09, i_c_top = 5.195e-11, vb_top = 0.1863, lag_up = 0.006353, lag_down = 0.005764, hysteresis_ramp = 0.03717, c_after_b_up = -6e-06, c_after_b_down = 0.0006441.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5528, vds_mn1 = 0.1374, vsg_mpr = 0.3259, vds_mnc = 0.08946, i_leaker = 2.837e-10, i_bias = 2.817e-10, v_bias = 0.3083, trip_rail = 0.5736, vb_capacitance = 2.442e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.588e-05, low_at_250mv_v = 1.231e-06, current_low_a = 1.047e-13, release_s = 5.71e-07, half_s = 4.48e-07, release_us = 0.571, half_us = 0.448, current_high_a = 9.338e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4444, threshold_ratio = 0.5486, i_leaker = 2.557e-11, i_finisher = 4.957e-12, finisher_ratio = 0.1938, i_c_top = 5.174e-11, t_b_down = 0.00106, t_c_up = 0.001063, t_b_up = 0.003042, t_c_down = 0.003044, delay_up = 2.548e-06, delay_down = 2.515e-06, travel_up = 0.0002548, travel_down = 0.0002515.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8535, trip_fall_v = 0.8727, follow_v = 0.3314, va_fall_800 = 0.5352, va_fall_700 = 0.4463, va_fall_600 = 0.3584, va_fall_500 = 0.2698, current_trip_a = 6.118e-10, current_top_a = 8.429e-10, g1_trip = 0.8535, g2_trip = 0.8535, g4_trip = 0.6655, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8535, dva_rise_mv = 253.5, dva_fall_mv = 272.7, unit_mv = 47.01, fixed_mv = 65.41, mp2_mv = 0.04455, top_mv = 0.008655, current_ratio = 1.378.

ss, 27 C, 1 V/ms
----------------

- Miss: hysteresis 134.0 mV is outside 20 to 60 mV.
- Miss: rise lag 80.7 mV is beyond +-10 mV.
- Miss: fall lag 25.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.782 V.
- The slow ramp triggers at 0.781 V and reasserts at 0.753 V.
- The mirror's V_SG is 0.323 V at the trigger.
- ``va`` is 0.284 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.669, 0.716, 0.764, 0.821, 0.862, 0.927, 0.986, 1.048.

ss, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.357 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.595, 0.642, 0.688, 0.736, 0.782, 0.830, 0.877, 0.925.

ss, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.356 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.605, 0.652, 0.698, 0.745, 0.788, 0.836, 0.883, 0.930.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8937, release_dc = 0.8647, vb_dc = 0.5937, hysteresis_dc = 0.02894, t_lift = 0.008947, vc_max_reset = 0.03433, b_edge_up = 0.8947, c_edge_up = 0.8947, b_edge_down = 0.8641, c_edge_down = 0.8636, i_b_top = 2.648e-08, i_c_top = 8.284e-10, vb_top = 0.2151, lag_up = 0.00104, lag_down = 0.001106, hysteresis_ramp = 0.03108, c_after_b_up = 3.93e-05, c_after_b_down = 0.0005042.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6221, vds_mn1 = 0.1522, vsg_mpr = 0.3571, vds_mnc = 0.1128, i_leaker = 3.446e-09, i_bias = 3.463e-09, v_bias = 0.3459, trip_rail = 0.6443, vb_capacitance = 2.931e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.107e-05, low_at_250mv_v = 7.811e-06, current_low_a = 1.898e-12, release_s = 4.282e-07, half_s = 3.389e-07, release_us = 0.4282, half_us = 0.3389, current_high_a = 1.153e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4615, threshold_ratio = 0.5698, i_leaker = 4.345e-10, i_finisher = 3.235e-11, finisher_ratio = 0.07445, i_c_top = 7.841e-10, t_b_down = 0.001058, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003046, delay_up = 1.118e-06, delay_down = 1.131e-06, travel_up = 0.0001118, travel_down = 0.0001131.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8867, trip_fall_v = 0.8877, follow_v = 0.3606, va_fall_800 = 0.5226, va_fall_700 = 0.4349, va_fall_600 = 0.3469, va_fall_500 = 0.2551, current_trip_a = 7.813e-09, current_top_a = 1.285e-08, g1_trip = 0.8866, g2_trip = 0.8866, g4_trip = 0.6751, nf_trip = 0.6005, va_trip = 0.6, rail_trip = 0.8867, dva_rise_mv = 286.7, dva_fall_mv = 287.7, unit_mv = 52.87, fixed_mv = 74.54, mp2_mv = 0.5451, top_mv = 0.1206, current_ratio = 1.644.

ss, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.886 V.
- The slow ramp triggers at 0.886 V and reasserts at 0.854 V.
- The mirror's V_SG is 0.358 V at the trigger.
- ``va`` is 0.259 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.669, 0.716, 0.764, 0.821, 0.862, 0.927, 0.986, 1.048.

ff, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.197 V at the trigger.
- ``va`` is 0.283 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 0 C, 0.1 V/ms
-----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.196 V at the trigger.
- ``va`` is 0.282 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8071, release_dc = 0.7843, vb_dc = 0.5071, hysteresis_dc = 0.02283, t_lift = 0.008133, vc_max_reset = 0.04298, b_edge_up = 0.8138, c_edge_up = 0.8137, b_edge_down = 0.7786, c_edge_down = 0.7766, i_b_top = 1.563e-09, i_c_top = 1.04e-09, vb_top = 0.1753, lag_up = 0.006599, lag_down = 0.007697, hysteresis_ramp = 0.03713, c_after_b_up = -9.84e-05, c_after_b_down = 0.002082.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5362, vds_mn1 = 0.1445, vsg_mpr = 0.1991, vds_mnc = 0.1926, i_leaker = 1.948e-10, i_bias = 1.96e-10, v_bias = 0.3019, trip_rail = 0.5572, vb_capacitance = 2.229e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 4.308e-05, low_at_250mv_v = 3.492e-05, current_low_a = 1.436e-12, release_s = 3.528e-07, half_s = 2.875e-07, release_us = 0.3528, half_us = 0.2875, current_high_a = 5.369e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4904, threshold_ratio = 0.6054, i_leaker = 5.806e-10, i_finisher = 3.934e-12, finisher_ratio = 0.006775, i_c_top = 1.041e-09, t_b_down = 0.001053, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 9.9e-07, delay_down = 9.69e-07, travel_up = 9.9e-05, travel_down = 9.69e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8629, trip_fall_v = 0.8639, follow_v = 0.3097, va_fall_800 = 0.5435, va_fall_700 = 0.4557, va_fall_600 = 0.3686, va_fall_500 = 0.2815, current_trip_a = 8.624e-09, current_top_a = 1.529e-08, g1_trip = 0.8628, g2_trip = 0.8628, g4_trip = 0.6673, nf_trip = 0.6004, va_trip = 0.6, rail_trip = 0.8629, dva_rise_mv = 262.9, dva_fall_mv = 263.9, unit_mv = 48.86, fixed_mv = 66.97, mp2_mv = 0.3689, top_mv = 0.106, current_ratio = 1.773.

ff, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 61.2 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 29.1 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.761 V.
- The slow ramp triggers at 0.759 V and reasserts at 0.734 V.
- The mirror's V_SG is 0.197 V at the trigger.
- ``va`` is 0.283 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.949, 1.001.

ff, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.801 V.
- The mirror's V_SG is 0.219 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.801 V.
- The mirror's V_SG is 0.217 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8503, release_dc = 0.8252, vb_dc = 0.5503, hysteresis_dc = 0.02502, t_lift = 0.008522, vc_max_reset = 0.03444, b_edge_up = 0.8522, c_edge_up = 0.8522, b_edge_down = 0.8243, c_edge_down = 0.8231, i_b_top = 9.521e-09, i_c_top = 5.532e-09, vb_top = 0.193, lag_up = 0.001964, lag_down = 0.002101, hysteresis_ramp = 0.02908, c_after_b_up = -9.2e-06, c_after_b_down = 0.001129.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5778, vds_mn1 = 0.1533, vsg_mpr = 0.2204, vds_mnc = 0.2041, i_leaker = 1.211e-09, i_bias = 1.217e-09, v_bias = 0.3248, trip_rail = 0.6007, vb_capacitance = 2.536e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 9.83e-05, low_at_250mv_v = 9.521e-05, current_low_a = 1.051e-11, release_s = 3.527e-07, half_s = 2.903e-07, release_us = 0.3527, half_us = 0.2903, current_high_a = 3.602e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.4986, threshold_ratio = 0.6156, i_leaker = 3.136e-09, i_finisher = 1.602e-11, finisher_ratio = 0.005107, i_c_top = 5.526e-09, t_b_down = 0.001052, t_c_up = 0.001053, t_b_up = 0.003051, t_c_down = 0.003051, delay_up = 5.88e-07, delay_down = 5.85e-07, travel_up = 5.88e-05, travel_down = 5.85e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8849, trip_fall_v = 0.8851, follow_v = 0.3398, va_fall_800 = 0.5252, va_fall_700 = 0.4377, va_fall_600 = 0.3503, va_fall_500 = 0.261, current_trip_a = 4.613e-08, current_top_a = 8.008e-08, g1_trip = 0.8846, g2_trip = 0.8844, g4_trip = 0.6749, nf_trip = 0.6018, va_trip = 0.6, rail_trip = 0.8849, dva_rise_mv = 284.9, dva_fall_mv = 285.1, unit_mv = 52.38, fixed_mv = 73.03, mp2_mv = 1.82, top_mv = 0.5321, current_ratio = 1.736.

ff, 27 C, 1 V/ms
----------------

- Miss: rise lag 16.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.830 V.
- The slow ramp triggers at 0.829 V and reasserts at 0.801 V.
- The mirror's V_SG is 0.220 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.949, 1.001.

ff, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.260 V at the trigger.
- ``va`` is 0.201 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.627, 0.678, 0.728, 0.779, 0.830, 0.881, 0.932, 0.983.

ff, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.259 V at the trigger.
- ``va`` is 0.202 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.680, 0.731, 0.782, 0.832, 0.884, 0.935, 0.987.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9234, release_dc = 0.8942, vb_dc = 0.6234, hysteresis_dc = 0.02919, t_lift = 0.009241, vc_max_reset = 0.06664, b_edge_up = 0.9242, c_edge_up = 0.9242, b_edge_down = 0.8946, c_edge_down = 0.8936, i_b_top = 9.36e-08, i_c_top = 4.137e-08, vb_top = 0.2227, lag_up = 0.0007753, lag_down = 0.0006067, hysteresis_ramp = 0.03058, c_after_b_up = 2.53e-05, c_after_b_down = 0.0009601.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6483, vds_mn1 = 0.1684, vsg_mpr = 0.2599, vds_mnc = 0.22, i_leaker = 1.233e-08, i_bias = 1.241e-08, v_bias = 0.3632, trip_rail = 0.6741, vb_capacitance = 3.388e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.0003237, low_at_250mv_v = 0.0003229, current_low_a = 1.208e-10, release_s = 2.953e-07, half_s = 2.431e-07, release_us = 0.2953, half_us = 0.2431, current_high_a = 3.724e-10.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5072, threshold_ratio = 0.6262, i_leaker = 2.412e-08, i_finisher = 9.421e-11, finisher_ratio = 0.003906, i_c_top = 4.121e-08, t_b_down = 0.001051, t_c_up = 0.001051, t_b_up = 0.003052, t_c_down = 0.003053, delay_up = 2.51e-07, delay_down = 2.95e-07, travel_up = 2.51e-05, travel_down = 2.95e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9304, trip_fall_v = 0.9304, follow_v = 0.4, va_fall_800 = 0.4836, va_fall_700 = 0.3932, va_fall_600 = 0.3001, va_fall_500 = 0.2002, current_trip_a = 3.614e-07, current_top_a = 5.938e-07, g1_trip = 0.9286, g2_trip = 0.9267, g4_trip = 0.6953, nf_trip = 0.6126, va_trip = 0.6, rail_trip = 0.9304, dva_rise_mv = 330.4, dva_fall_mv = 330.4, unit_mv = 57.86, fixed_mv = 82.71, mp2_mv = 12.58, top_mv = 3.686, current_ratio = 1.643.

ff, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.958 V.
- The slow ramp triggers at 0.958 V and reasserts at 0.926 V.
- The mirror's V_SG is 0.257 V at the trigger.
- ``va`` is 0.201 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.693, 0.744, 0.795, 0.846, 0.898, 0.949, 1.001.

sf, 0 C, 0.01 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.753 V.
- The slow ramp triggers at 0.747 V and reasserts at 0.721 V.
- The mirror's V_SG is 0.437 V at the trigger.
- ``va`` is 0.297 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.762, 0.808, 0.857, 0.905, 0.954.

sf, 0 C, 0.1 V/ms
-----------------

- Miss: hysteresis 440.1 mV is outside 20 to 60 mV.
- Miss: rise lag 210.4 mV is beyond +-10 mV.
- Miss: fall lag 203.8 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.753 V.
- The slow ramp triggers at 0.747 V and reasserts at 0.721 V.
- The mirror's V_SG is 0.436 V at the trigger.
- ``va`` is 0.445 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.726, 0.775, 0.813, 0.860, 0.904, 0.949.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8049, release_dc = 0.7819, vb_dc = 0.5049, hysteresis_dc = 0.02296, t_lift = 0.008108, vc_max_reset = 0.03393, b_edge_up = 0.81, c_edge_up = 0.8112, b_edge_down = 0.7766, c_edge_down = 0.7765, i_b_top = 2.056e-09, i_c_top = 8.936e-12, vb_top = 0.1749, lag_up = 0.006334, lag_down = 0.00539, hysteresis_ramp = 0.03469, c_after_b_up = 0.00124, c_after_b_down = 8.42e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5325, vds_mn1 = 0.09042, vsg_mpr = 0.4376, vds_mnc = 0.004493, i_leaker = 2.498e-10, i_bias = 2.447e-10, v_bias = 0.2946, trip_rail = 0.5551, vb_capacitance = 2.284e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.0002045, low_at_250mv_v = 1.276e-08, current_low_a = 6.01e-14, release_s = 1.053e-06, half_s = 6.593e-07, release_us = 1.053, half_us = 0.6593, current_high_a = 9.739e-13.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.37, threshold_ratio = 0.4568, i_leaker = 5.687e-13, i_finisher = 7.421e-12, finisher_ratio = 13.05, i_c_top = 1.161e-11, t_b_down = 0.001072, t_c_up = 0.001076, t_b_up = 0.00303, t_c_down = 0.003034, delay_up = 4.22e-06, delay_down = 4.269e-06, travel_up = 0.000422, travel_down = 0.0004269.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8767, trip_fall_v = 0.9929, follow_v = 0.3815, va_fall_800 = 0.4297, va_fall_700 = 0.3405, va_fall_600 = 0.2538, va_fall_500 = 0.1539, current_trip_a = 1.514e-10, current_top_a = 4.315e-11, g1_trip = 0.8767, g2_trip = 0.8767, g4_trip = 0.6696, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8767, dva_rise_mv = 276.7, dva_fall_mv = 392.9, unit_mv = 51.78, fixed_mv = 69.6, mp2_mv = 0.003848, top_mv = 0.0004227, current_ratio = 0.2849.

sf, 0 C, 1 V/ms
---------------

- Miss: function is 0: rst_n crosses half the rail 1 times up and 0 times down.
- Recorded, not judged: hysteresis not measured: the ramp has no trigger or reassert.
- Recorded, not judged: rise lag not measured: the ramp or the slow ramp has no trigger or reassert.
- Recorded, not judged: fall lag not measured: the ramp or the slow ramp has no trigger or reassert.
- The trigger on the 0.01 V/ms ramp is 0.753 V.
- The mirror's V_SG is 0.440 V at the trigger.
- ``va`` is 0.818 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.687, 0.778, 0.870, 0.968, 1.030, 1.123, 1.203, 1.286.

sf, 27 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.808 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.459 V at the trigger.
- ``va`` is 0.281 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.762, 0.808, 0.857, 0.905, 0.954.

sf, 27 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.808 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.457 V at the trigger.
- ``va`` is 0.284 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.726, 0.775, 0.813, 0.860, 0.904, 0.949.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8486, release_dc = 0.8232, vb_dc = 0.5486, hysteresis_dc = 0.02537, t_lift = 0.008502, vc_max_reset = 0.03449, b_edge_up = 0.8498, c_edge_up = 0.8502, b_edge_down = 0.8217, c_edge_down = 0.8216, i_b_top = 1.221e-08, i_c_top = 5.859e-11, vb_top = 0.1928, lag_up = 0.001659, lag_down = 0.001553, hysteresis_ramp = 0.02858, c_after_b_up = 0.0004049, c_after_b_down = 4.98e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5747, vds_mn1 = 0.1082, vsg_mpr = 0.4583, vds_mnc = 0.008203, i_leaker = 1.534e-09, i_bias = 1.507e-09, v_bias = 0.3182, trip_rail = 0.5989, vb_capacitance = 2.535e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 2.998e-06, low_at_250mv_v = 5.531e-08, current_low_a = 3.781e-13, release_s = 6.074e-07, half_s = 4.236e-07, release_us = 0.6074, half_us = 0.4236, current_high_a = 5.451e-12.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.3801, threshold_ratio = 0.4693, i_leaker = 6.311e-12, i_finisher = 2.799e-11, finisher_ratio = 4.435, i_c_top = 5.028e-11, t_b_down = 0.001071, t_c_up = 0.001073, t_b_up = 0.003031, t_c_down = 0.003034, delay_up = 2.35e-06, delay_down = 2.422e-06, travel_up = 0.000235, travel_down = 0.0002422.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8356, trip_fall_v = 0.8965, follow_v = 0.3474, va_fall_800 = 0.5118, va_fall_700 = 0.4221, va_fall_600 = 0.333, va_fall_500 = 0.2397, current_trip_a = 2.644e-10, current_top_a = 2.401e-10, g1_trip = 0.8356, g2_trip = 0.8356, g4_trip = 0.6613, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8356, dva_rise_mv = 235.6, dva_fall_mv = 296.5, unit_mv = 43.58, fixed_mv = 61.3, mp2_mv = 0.01565, top_mv = 0.002692, current_ratio = 0.9081.

sf, 27 C, 1 V/ms
----------------

- Miss: hysteresis 448.8 mV is outside 20 to 60 mV.
- Miss: rise lag 221.9 mV is beyond +-10 mV.
- Miss: fall lag 198.7 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.808 V.
- The slow ramp triggers at 0.808 V and reasserts at 0.780 V.
- The mirror's V_SG is 0.460 V at the trigger.
- ``va`` is 0.424 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.687, 0.778, 0.870, 0.968, 1.030, 1.123, 1.203, 1.286.

sf, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.914 V.
- The slow ramp triggers at 0.914 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.499 V at the trigger.
- ``va`` is 0.257 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.618, 0.666, 0.714, 0.762, 0.808, 0.857, 0.905, 0.954.

sf, 70 C, 0.1 V/ms
------------------

- Miss: fall lag 34.4 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.914 V.
- The slow ramp triggers at 0.914 V and reasserts at 0.914 V.
- The mirror's V_SG is 0.496 V at the trigger.
- ``va`` is 0.258 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.726, 0.775, 0.813, 0.860, 0.904, 0.949.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.9223, release_dc = 0.8927, vb_dc = 0.6223, hysteresis_dc = 0.02954, t_lift = 0.009231, vc_max_reset = 0.01989, b_edge_up = 0.923, c_edge_up = 0.9232, b_edge_down = 0.8922, c_edge_down = 0.8921, i_b_top = 1.164e-07, i_c_top = 6.919e-10, vb_top = 0.223, lag_up = 0.0009491, lag_down = 0.0005927, hysteresis_ramp = 0.03108, c_after_b_up = 0.0002193, c_after_b_down = 7.74e-05.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.6465, vds_mn1 = 0.1336, vsg_mpr = 0.4968, vds_mnc = 0.01613, i_leaker = 1.527e-08, i_bias = 1.513e-08, v_bias = 0.3576, trip_rail = 0.6733, vb_capacitance = 3.344e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 1.453e-06, low_at_250mv_v = 5.69e-07, current_low_a = 4.363e-12, release_s = 3.772e-07, half_s = 2.724e-07, release_us = 0.3772, half_us = 0.2724, current_high_a = 4.893e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.3971, threshold_ratio = 0.4903, i_leaker = 1.315e-10, i_finisher = 1.494e-10, finisher_ratio = 1.136, i_c_top = 4.29e-10, t_b_down = 0.001068, t_c_up = 0.001069, t_b_up = 0.003034, t_c_down = 0.003035, delay_up = 1.088e-06, delay_down = 1.096e-06, travel_up = 0.0001088, travel_down = 0.0001096.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.885, trip_fall_v = 0.8891, follow_v = 0.3649, va_fall_800 = 0.5215, va_fall_700 = 0.434, va_fall_600 = 0.3463, va_fall_500 = 0.2541, current_trip_a = 2.598e-09, current_top_a = 4.16e-09, g1_trip = 0.885, g2_trip = 0.885, g4_trip = 0.6742, nf_trip = 0.6002, va_trip = 0.6, rail_trip = 0.885, dva_rise_mv = 285, dva_fall_mv = 289.1, unit_mv = 52.69, fixed_mv = 74, mp2_mv = 0.2211, top_mv = 0.0435, current_ratio = 1.601.

sf, 70 C, 1 V/ms
----------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.914 V.
- The slow ramp triggers at 0.914 V and reasserts at 0.881 V.
- The mirror's V_SG is 0.496 V at the trigger.
- ``va`` is 0.262 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.687, 0.778, 0.870, 0.968, 1.030, 1.123, 1.203, 1.286.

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

- Miss: hysteresis 66.5 mV is outside 20 to 60 mV.
- Miss: rise lag 34.0 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.756 V.
- The slow ramp triggers at 0.749 V and reasserts at 0.725 V.
- The mirror's V_SG is 0.073 V at the trigger.
- ``va`` is 0.274 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.731, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.7883, release_dc = 0.7661, vb_dc = 0.4883, hysteresis_dc = 0.02216, t_lift = 0.008051, vc_max_reset = 0.04411, b_edge_up = 0.8065, c_edge_up = 0.8057, b_edge_down = 0.742, c_edge_down = 0.7345, i_b_top = 2.997e-10, i_c_top = 5.139e-09, vb_top = 0.1713, lag_up = 0.01742, lag_down = 0.03164, hysteresis_ramp = 0.07122, c_after_b_up = -0.00083, c_after_b_down = 0.007486.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5199, vds_mn1 = 0.1397, vsg_mpr = 0.068, vds_mnc = 0.3122, i_leaker = 2.955e-11, i_bias = 3.251e-11, v_bias = 0.294, trip_rail = 0.5391, vb_capacitance = 2.196e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.001579, low_at_250mv_v = 0.001499, current_low_a = 8.635e-12, release_s = 4.592e-07, half_s = 3.896e-07, release_us = 0.4592, half_us = 0.3896, current_high_a = 2.658e-11.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5536, threshold_ratio = 0.6835, i_leaker = 2.898e-09, i_finisher = 5.762e-13, finisher_ratio = 0.0001988, i_c_top = 5.139e-09, t_b_down = 0.001043, t_c_up = 0.001044, t_b_up = 0.00306, t_c_down = 0.003061, delay_up = 9.28e-07, delay_down = 9.31e-07, travel_up = 9.28e-05, travel_down = 9.31e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8717, trip_fall_v = 0.872, follow_v = 0.3219, va_fall_800 = 0.5365, va_fall_700 = 0.4488, va_fall_600 = 0.3613, va_fall_500 = 0.2733, current_trip_a = 4.002e-08, current_top_a = 7.083e-08, g1_trip = 0.8715, g2_trip = 0.8713, g4_trip = 0.671, nf_trip = 0.6016, va_trip = 0.6, rail_trip = 0.8717, dva_rise_mv = 271.7, dva_fall_mv = 272, unit_mv = 50.08, fixed_mv = 69.41, mp2_mv = 1.555, top_mv = 0.4497, current_ratio = 1.77.

fs, 0 C, 1 V/ms
---------------

- No judged miss.
- Recorded, not judged: hysteresis 325.7 mV is outside 20 to 60 mV.
- Recorded, not judged: rise lag 124.4 mV is beyond +-10 mV.
- Recorded, not judged: fall lag 175.1 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.756 V.
- The slow ramp triggers at 0.750 V and reasserts at 0.724 V.
- The mirror's V_SG is 0.106 V at the trigger.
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
- The slow ramp triggers at 0.825 V and reasserts at 0.798 V.
- The mirror's V_SG is 0.080 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.731, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.8297, release_dc = 0.8052, vb_dc = 0.5297, hysteresis_dc = 0.02447, t_lift = 0.008352, vc_max_reset = 0.08821, b_edge_up = 0.8359, c_edge_up = 0.8357, b_edge_down = 0.8002, c_edge_down = 0.7967, i_b_top = 2.066e-09, i_c_top = 2.16e-08, vb_top = 0.1884, lag_up = 0.005991, lag_down = 0.008454, hysteresis_ramp = 0.03892, c_after_b_up = -0.0002359, c_after_b_down = 0.003424.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.5601, vds_mn1 = 0.1478, vsg_mpr = 0.08293, vds_mnc = 0.3293, i_leaker = 2.171e-10, i_bias = 2.333e-10, v_bias = 0.3158, trip_rail = 0.5806, vb_capacitance = 2.4e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.002662, low_at_250mv_v = 0.00263, current_low_a = 4.852e-11, release_s = 3.873e-07, half_s = 2.885e-07, release_us = 0.3873, half_us = 0.2885, current_high_a = 1.383e-10.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5579, threshold_ratio = 0.6888, i_leaker = 1.242e-08, i_finisher = 2.748e-12, finisher_ratio = 0.0002213, i_c_top = 2.16e-08, t_b_down = 0.001042, t_c_up = 0.001043, t_b_up = 0.00306, t_c_down = 0.003061, delay_up = 4.91e-07, delay_down = 4.94e-07, travel_up = 4.91e-05, travel_down = 4.94e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.8999, trip_fall_v = 0.9, follow_v = 0.3594, va_fall_800 = 0.5116, va_fall_700 = 0.4231, va_fall_600 = 0.3337, va_fall_500 = 0.2411, current_trip_a = 1.754e-07, current_top_a = 2.995e-07, g1_trip = 0.899, g2_trip = 0.8981, g4_trip = 0.6825, nf_trip = 0.6064, va_trip = 0.6, rail_trip = 0.8999, dva_rise_mv = 299.9, dva_fall_mv = 300, unit_mv = 53.91, fixed_mv = 76.09, mp2_mv = 6.368, top_mv = 1.83, current_ratio = 1.707.

fs, 27 C, 1 V/ms
----------------

- Miss: hysteresis 75.2 mV is outside 20 to 60 mV.
- Miss: rise lag 28.6 mV is beyond +-10 mV.
- Miss: fall lag 19.4 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.826 V.
- The slow ramp triggers at 0.825 V and reasserts at 0.797 V.
- The mirror's V_SG is 0.082 V at the trigger.
- ``va`` is 0.242 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.644, 0.691, 0.742, 0.796, 0.853, 0.913, 0.973, 1.031.

fs, 70 C, 0.01 V/ms
-------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.117 V at the trigger.
- ``va`` is 0.147 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.622, 0.672, 0.723, 0.774, 0.826, 0.878, 0.930, 0.982.

fs, 70 C, 0.1 V/ms
------------------

- No judged miss.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.115 V at the trigger.
- ``va`` is 0.147 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.629, 0.679, 0.731, 0.782, 0.834, 0.886, 0.939, 0.991.
- Block bench n_detector (0.1 V/ms): trip_dc = 0.899, release_dc = 0.8708, vb_dc = 0.599, hysteresis_dc = 0.02829, t_lift = 0.009002, vc_max_reset = 0.0919, b_edge_up = 0.9004, c_edge_up = 0.9004, b_edge_down = 0.8713, c_edge_down = 0.8696, i_b_top = 2.386e-08, i_c_top = 1.17e-07, vb_top = 0.2166, lag_up = 0.001319, lag_down = 0.001155, hysteresis_ramp = 0.03076, c_after_b_up = -1.93e-05, c_after_b_down = 0.001712.
- Block bench n_detector_release (0.1 V/ms): release_rail = 0.628, vds_mn1 = 0.1616, vsg_mpr = 0.1151, vds_mnc = 0.3513, i_leaker = 2.732e-09, i_bias = 2.896e-09, v_bias = 0.3524, trip_rail = 0.6502, vb_capacitance = 2.983e-14.
- Block bench output_buffer (0.1 V/ms): low_max_v = 0.005078, low_at_250mv_v = 0.005068, current_low_a = 3.924e-10, release_s = 3.612e-07, half_s = 2.804e-07, release_us = 0.3612, half_us = 0.2803, current_high_a = 1.019e-09.
- Block bench restoring_detector (0.1 V/ms): vb_threshold = 0.5538, threshold_ratio = 0.6837, i_leaker = 7.031e-08, i_finisher = 1.983e-11, finisher_ratio = 0.0002821, i_c_top = 1.169e-07, t_b_down = 0.001043, t_c_up = 0.001043, t_b_up = 0.00306, t_c_down = 0.00306, delay_up = 1.75e-07, delay_down = 1.61e-07, travel_up = 1.75e-05, travel_down = 1.61e-05.
- Block bench stack_detector (0.1 V/ms): trip_rise_v = 0.9649, trip_fall_v = 0.9649, follow_v = 0.4456, va_fall_800 = 0.4459, va_fall_700 = 0.3493, va_fall_600 = 0.2483, va_fall_500 = 0.1461, current_trip_a = 1.045e-06, current_top_a = 1.658e-06, g1_trip = 0.9603, g2_trip = 0.9555, g4_trip = 0.7193, nf_trip = 0.6338, va_trip = 0.6, rail_trip = 0.9649, dva_rise_mv = 364.9, dva_fall_mv = 364.9, unit_mv = 59.07, fixed_mv = 85.48, mp2_mv = 33.79, top_mv = 9.367, current_ratio = 1.586.

fs, 70 C, 1 V/ms
----------------

- Miss: rise lag 10.4 mV is beyond +-10 mV.
- Miss: fall lag 10.3 mV is beyond +-10 mV.
- The trigger on the 0.01 V/ms ramp is 0.971 V.
- The slow ramp triggers at 0.971 V and reasserts at 0.941 V.
- The mirror's V_SG is 0.116 V at the trigger.
- ``va`` is 0.147 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.644, 0.691, 0.742, 0.796, 0.853, 0.913, 0.973, 1.031.

Judged misses
-------------

- tt, 0 C, 0.1 V/ms: rise lag 16.7 mV is beyond +-10 mV.
- tt, 27 C, 1 V/ms: hysteresis 65.3 mV is outside 20 to 60 mV.
- tt, 27 C, 1 V/ms: rise lag 26.1 mV is beyond +-10 mV.
- tt, 27 C, 1 V/ms: fall lag 11.4 mV is beyond +-10 mV.
- ss, 0 C, 0.1 V/ms: hysteresis 111.7 mV is outside 20 to 60 mV.
- ss, 0 C, 0.1 V/ms: rise lag 74.4 mV is beyond +-10 mV.
- ss, 0 C, 0.1 V/ms: fall lag 12.0 mV is beyond +-10 mV.
- ss, 0 C, 1 V/ms: function is 0: rst_n crosses half the rail 1 times up and 0 times down.
- ss, 27 C, 1 V/ms: hysteresis 134.0 mV is outside 20 to 60 mV.
- ss, 27 C, 1 V/ms: rise lag 80.7 mV is beyond +-10 mV.
- ss, 27 C, 1 V/ms: fall lag 25.3 mV is beyond +-10 mV.
- ff, 27 C, 1 V/ms: rise lag 16.3 mV is beyond +-10 mV.
- sf, 0 C, 0.1 V/ms: hysteresis 440.1 mV is outside 20 to 60 mV.
- sf, 0 C, 0.1 V/ms: rise lag 210.4 mV is beyond +-10 mV.
- sf, 0 C, 0.1 V/ms: fall lag 203.8 mV is beyond +-10 mV.
- sf, 0 C, 1 V/ms: function is 0: rst_n crosses half the rail 1 times up and 0 times down.
- sf, 27 C, 1 V/ms: hysteresis 448.8 mV is outside 20 to 60 mV.
- sf, 27 C, 1 V/ms: rise lag 221.9 mV is beyond +-10 mV.
- sf, 27 C, 1 V/ms: fall lag 198.7 mV is beyond +-10 mV.
- sf, 70 C, 0.1 V/ms: fall lag 34.4 mV is beyond +-10 mV.
- fs, 0 C, 0.1 V/ms: hysteresis 66.5 mV is outside 20 to 60 mV.
- fs, 0 C, 0.1 V/ms: rise lag 34.0 mV is beyond +-10 mV.
- fs, 27 C, 1 V/ms: hysteresis 75.2 mV is outside 20 to 60 mV.
- fs, 27 C, 1 V/ms: rise lag 28.6 mV is beyond +-10 mV.
- fs, 27 C, 1 V/ms: fall lag 19.4 mV is beyond +-10 mV.
- fs, 70 C, 1 V/ms: rise lag 10.4 mV is beyond +-10 mV.
- fs, 70 C, 1 V/ms: fall lag 10.3 mV is beyond +-10 mV.
