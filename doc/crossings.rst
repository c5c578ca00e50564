Crossings
=========

This page is written by ``make crossings`` (scripts/crossings.py), which runs the lag bench (code 100, the
crossing's ramp and one 1000 times slower) and the trim sweep of the eight codes at 27 C on the crossing's
ramp on the detector core extracted from its layout (``signoff extract``) and the output buffer's schematic, and each block bench in benches/blocks/ once on the blocks' schematics.
A crossing fails when ``function`` is 0, when no trim code brings the trigger to 0.80 V +- 50 mV at 27 C, or,
except at ss and 0 C on the 1 V/ms ramp, where lag and hysteresis are only recorded, when the hysteresis
leaves 20 to 60 mV or an edge lags more than 10 mV.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trigger (V)
     - Reassert (V)
     - Hysteresis (mV)
     - Lag up / down (mV)
     - Function
     - Trimmed at 27 C (V, code)
     - Result
   * - ss, 0 C, 1 V/ms
     - 0.676
     - 
     - 
     - 
     - 0
     - 0.676 (111)
     - fails
   * - ss, 0 C, 0.01 V/ms
     - 0.725
     - 0.687
     - 38.6
     - 3.5 / 10.8
     - 1
     - 0.785 (100)
     - fails
   * - ss, 70 C, 1 V/ms
     - 0.900
     - 0.842
     - 57.7
     - 11.2 / 15.7
     - 1
     - 0.676 (111)
     - fails
   * - ss, 70 C, 0.01 V/ms
     - 0.889
     - 0.857
     - 31.7
     - 0.5 / 0.3
     - 1
     - 0.785 (100)
     - passes
   * - ff, 0 C, 1 V/ms
     - 0.813
     - 0.455
     - 358.4
     - 58.7 / 275.2
     - 1
     - 0.796 (011)
     - fails
   * - ff, 0 C, 0.01 V/ms
     - 0.757
     - 0.728
     - 29.3
     - 2.0 / 2.9
     - 1
     - 0.823 (100)
     - passes
   * - sf, 27 C, 0.1 V/ms
     - 0.717
     - 0.772
     - -54.7
     - -91.5 / 9.3
     - 1
     - 0.747 (111)
     - fails
   * - fs, 27 C, 0.1 V/ms
     - 0.828
     - 0.768
     - 59.3
     - 12.8 / 20.5
     - 1
     - 0.779 (011)
     - fails

ss, 0 C, 1 V/ms
---------------

- function is 0: rst_n crosses half the rail 1 times up and 0 times down
- no code reaches 0.80 V +- 50 mV at 27 C (nearest 0.676 V at code 111)
- The mirror's V_SG is 0.363 V at the trigger.
- ``va`` is 0.426 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.638, 0.660, 0.667, 0.675, 0.665, 0.671, 0.673, 0.676.
- Block bench n_detector: trip_dc = 0.7812, release_dc = 0.7583, vb_dc = 0.4812, hysteresis_dc = 0.02296, t_lift = 0.000882, vc_max_reset = 0.06721, b_edge_up = 0.8832, c_edge_up = 0.8839, b_edge_down = 0.1286, i_b_top = 6.312e-10, i_c_top = 8.082e-12, vb_top = 0.195.
- Block bench n_detector_release: release_rail = 0.5121, vds_mn1 = 0.1365, vsg_mpr = 0.3118, vds_mnc = 0.06385, i_leaker = 4e-11, i_bias = 1.771e-13, v_bias = 0.2965, trip_rail = 0.5317, vb_capacitance = 2.268e-14.
- Block bench output_buffer: low_max_v = 9.261e-05, low_at_250mv_v = 5.814e-07, current_low_a = 1.489e-14, release_s = 7.037e-07, half_s = 4.951e-07, release_us = 0.7037, half_us = 0.4951, current_high_a = 1.372e-13, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.434, threshold_ratio = 0.5358, i_leaker = 2.689e-12, i_finisher = 1.129e-12, finisher_ratio = 0.42, i_c_top = 6.444e-12, t_b_down = 0.001062, t_c_up = 0.001066, t_b_up = 0.00304, t_c_down = 0.003044, delay_up = 4.544e-06, delay_down = 4.434e-06, travel_up = 0.004544, travel_down = 0.004434.
- Block bench stack_detector: trip_rise_v = 0.6234, trip_fall_v = 0.6658, follow_v = 0.1038, va_fall_800 = 0.7299, va_fall_700 = 0.6332, va_fall_600 = 0.5361, va_fall_500 = 0.4388, current_trip_a = 3.377e-10, current_top_a = 8.12e-11, g1_trip = 0.6234, g2_trip = 0.6234, g4_trip = 0.6088, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.6234, dva_rise_mv = 23.4, dva_fall_mv = 65.76, unit_mv = 3.645, fixed_mv = 8.813, mp2_mv = 0.0001442, top_mv = 0.002275, current_ratio = 0.2404, stack = 0.

ss, 0 C, 0.01 V/ms
------------------

- fall lag 10.8 mV is over 10 mV
- The mirror's V_SG is 0.310 V at the trigger.
- ``va`` is 0.283 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.603, 0.649, 0.694, 0.741, 0.785, 0.833, 0.879, 0.926.
- Block bench n_detector: trip_dc = 0.7812, release_dc = 0.7583, vb_dc = 0.4812, hysteresis_dc = 0.02296, t_lift = 0.07853, vc_max_reset = 0.0206, b_edge_up = 0.7857, c_edge_up = 0.7858, b_edge_down = 0.7535, c_edge_down = 0.753, i_b_top = 2.753e-10, i_c_top = 5.83e-12, vb_top = 0.1694, lag_up = 0.00451, lag_down = 0.00528, hysteresis_ramp = 0.03275, c_after_b_up = 3.65e-05, c_after_b_down = 0.0005283.
- Block bench n_detector_release: release_rail = 0.5121, vds_mn1 = 0.1365, vsg_mpr = 0.3118, vds_mnc = 0.06385, i_leaker = 4e-11, i_bias = 1.771e-13, v_bias = 0.2965, trip_rail = 0.5317, vb_capacitance = 2.268e-14.
- Block bench output_buffer: low_max_v = 9.261e-05, low_at_250mv_v = 5.814e-07, current_low_a = 1.489e-14, release_s = 7.037e-07, half_s = 4.951e-07, release_us = 0.7037, half_us = 0.4951, current_high_a = 1.372e-13, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.434, threshold_ratio = 0.5358, i_leaker = 2.689e-12, i_finisher = 1.129e-12, finisher_ratio = 0.42, i_c_top = 6.444e-12, t_b_down = 0.001062, t_c_up = 0.001066, t_b_up = 0.00304, t_c_down = 0.003044, delay_up = 4.544e-06, delay_down = 4.434e-06, travel_up = 4.544e-05, travel_down = 4.434e-05.
- Block bench stack_detector: trip_rise_v = 0.8424, trip_fall_v = 0.8539, follow_v = 0.1884, va_fall_800 = 0.5502, va_fall_700 = 0.4586, va_fall_600 = 0.3667, va_fall_500 = 0.2757, current_trip_a = 2.953e-11, current_top_a = 4.216e-11, g1_trip = 0.8424, g2_trip = 0.8424, g4_trip = 0.6671, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.8424, dva_rise_mv = 242.4, dva_fall_mv = 253.9, unit_mv = 43.84, fixed_mv = 67.06, mp2_mv = 0.003598, top_mv = 0.0005761, current_ratio = 1.428, stack = 0.

ss, 70 C, 1 V/ms
----------------

- no code reaches 0.80 V +- 50 mV at 27 C (nearest 0.676 V at code 111)
- rise lag 11.2 mV is over 10 mV
- fall lag 15.7 mV is over 10 mV
- The mirror's V_SG is 0.359 V at the trigger.
- ``va`` is 0.247 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.638, 0.660, 0.667, 0.675, 0.665, 0.671, 0.673, 0.676.
- Block bench n_detector: trip_dc = 0.8949, release_dc = 0.8662, vb_dc = 0.5949, hysteresis_dc = 0.02866, t_lift = 0.0009044, vc_max_reset = 0.04268, b_edge_up = 0.9053, c_edge_up = 0.9052, b_edge_down = 0.8549, c_edge_down = 0.8535, i_b_top = 2.334e-08, i_c_top = 8.302e-10, vb_top = 0.2161, lag_up = 0.01029, lag_down = 0.01269, hysteresis_ramp = 0.05163, c_after_b_up = -0.000141, c_after_b_down = 0.001381.
- Block bench n_detector_release: release_rail = 0.6232, vds_mn1 = 0.1692, vsg_mpr = 0.3577, vds_mnc = 0.09629, i_leaker = 3.488e-09, i_bias = 1.678e-11, v_bias = 0.3675, trip_rail = 0.6454, vb_capacitance = 2.929e-14.
- Block bench output_buffer: low_max_v = 1.107e-05, low_at_250mv_v = 7.811e-06, current_low_a = 1.898e-12, release_s = 4.282e-07, half_s = 3.389e-07, release_us = 0.4282, half_us = 0.3389, current_high_a = 1.153e-11, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.4615, threshold_ratio = 0.5698, i_leaker = 4.345e-10, i_finisher = 3.235e-11, finisher_ratio = 0.07445, i_c_top = 7.841e-10, t_b_down = 0.001058, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003046, delay_up = 1.118e-06, delay_down = 1.131e-06, travel_up = 0.001118, travel_down = 0.001131.
- Block bench stack_detector: trip_rise_v = 0.8845, trip_fall_v = 0.8929, follow_v = 0.2896, va_fall_800 = 0.5149, va_fall_700 = 0.4235, va_fall_600 = 0.3326, va_fall_500 = 0.2405, current_trip_a = 4.847e-09, current_top_a = 6.563e-09, g1_trip = 0.8845, g2_trip = 0.8844, g4_trip = 0.6809, nf_trip = 0.6003, va_trip = 0.6, rail_trip = 0.8845, dva_rise_mv = 284.5, dva_fall_mv = 292.9, unit_mv = 50.87, fixed_mv = 80.63, mp2_mv = 0.3044, top_mv = 0.06837, current_ratio = 1.354, stack = 0.

ss, 70 C, 0.01 V/ms
-------------------

- No miss.
- The mirror's V_SG is 0.360 V at the trigger.
- ``va`` is 0.246 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.603, 0.649, 0.694, 0.741, 0.785, 0.833, 0.879, 0.926.
- Block bench n_detector: trip_dc = 0.8949, release_dc = 0.8662, vb_dc = 0.5949, hysteresis_dc = 0.02866, t_lift = 0.08947, vc_max_reset = 0.02417, b_edge_up = 0.8948, c_edge_up = 0.8949, b_edge_down = 0.8669, c_edge_down = 0.8665, i_b_top = 2.327e-08, i_c_top = 8.299e-10, vb_top = 0.216, lag_up = 7e-06, lag_down = -0.0002886, hysteresis_ramp = 0.02838, c_after_b_up = 0.0001067, c_after_b_down = 0.0003586.
- Block bench n_detector_release: release_rail = 0.6232, vds_mn1 = 0.1692, vsg_mpr = 0.3577, vds_mnc = 0.09629, i_leaker = 3.488e-09, i_bias = 1.678e-11, v_bias = 0.3675, trip_rail = 0.6454, vb_capacitance = 2.929e-14.
- Block bench output_buffer: low_max_v = 1.107e-05, low_at_250mv_v = 7.811e-06, current_low_a = 1.898e-12, release_s = 4.282e-07, half_s = 3.389e-07, release_us = 0.4282, half_us = 0.3389, current_high_a = 1.153e-11, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.4615, threshold_ratio = 0.5698, i_leaker = 4.345e-10, i_finisher = 3.235e-11, finisher_ratio = 0.07445, i_c_top = 7.841e-10, t_b_down = 0.001058, t_c_up = 0.001059, t_b_up = 0.003045, t_c_down = 0.003046, delay_up = 1.118e-06, delay_down = 1.131e-06, travel_up = 1.118e-05, travel_down = 1.131e-05.
- Block bench stack_detector: trip_rise_v = 0.8892, trip_fall_v = 0.8893, follow_v = 0.3705, va_fall_800 = 0.5189, va_fall_700 = 0.4283, va_fall_600 = 0.3376, va_fall_500 = 0.2439, current_trip_a = 4.387e-09, current_top_a = 6.555e-09, g1_trip = 0.8892, g2_trip = 0.8892, g4_trip = 0.682, nf_trip = 0.6003, va_trip = 0.6, rail_trip = 0.8892, dva_rise_mv = 289.2, dva_fall_mv = 289.3, unit_mv = 51.78, fixed_mv = 81.73, mp2_mv = 0.313, top_mv = 0.06862, current_ratio = 1.494, stack = 0.

ff, 0 C, 1 V/ms
---------------

- hysteresis 358.4 mV is outside 20 to 60 mV
- rise lag 58.7 mV is over 10 mV
- fall lag 275.2 mV is over 10 mV
- The mirror's V_SG is 0.217 V at the trigger.
- ``va`` is 0.277 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.642, 0.694, 0.745, 0.796, 0.844, 0.895, 0.945, 0.995.
- Block bench n_detector: trip_dc = 0.8063, release_dc = 0.7837, vb_dc = 0.5063, hysteresis_dc = 0.02259, t_lift = 0.0008402, vc_max_reset = 0.08053, b_edge_up = 0.8414, c_edge_up = 0.8412, b_edge_down = 0.7121, c_edge_down = 0.7026, i_b_top = 1.56e-09, i_c_top = 1.041e-09, vb_top = 0.1801, lag_up = 0.03484, lag_down = 0.08113, hysteresis_ramp = 0.1386, c_after_b_up = -0.0002164, c_after_b_down = 0.009452.
- Block bench n_detector_release: release_rail = 0.5353, vds_mn1 = 0.1305, vsg_mpr = 0.1986, vds_mnc = 0.2062, i_leaker = 1.923e-10, i_bias = 1.019e-12, v_bias = 0.2844, trip_rail = 0.5563, vb_capacitance = 2.228e-14.
- Block bench output_buffer: low_max_v = 4.308e-05, low_at_250mv_v = 3.492e-05, current_low_a = 1.436e-12, release_s = 3.528e-07, half_s = 2.875e-07, release_us = 0.3528, half_us = 0.2875, current_high_a = 5.369e-12, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.4904, threshold_ratio = 0.6054, i_leaker = 5.806e-10, i_finisher = 3.934e-12, finisher_ratio = 0.006775, i_c_top = 1.041e-09, t_b_down = 0.001053, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 9.9e-07, delay_down = 9.69e-07, travel_up = 0.00099, travel_down = 0.000969.
- Block bench stack_detector: trip_rise_v = 0.852, trip_fall_v = 0.8612, follow_v = 0.2165, va_fall_800 = 0.5438, va_fall_700 = 0.4526, va_fall_600 = 0.3615, va_fall_500 = 0.271, current_trip_a = 3.772e-09, current_top_a = 5.509e-09, g1_trip = 0.852, g2_trip = 0.852, g4_trip = 0.67, nf_trip = 0.6001, va_trip = 0.6, rail_trip = 0.852, dva_rise_mv = 252, dva_fall_mv = 261.2, unit_mv = 45.5, fixed_mv = 69.81, mp2_mv = 0.1432, top_mv = 0.04314, current_ratio = 1.46, stack = 0.

ff, 0 C, 0.01 V/ms
------------------

- No miss.
- The mirror's V_SG is 0.198 V at the trigger.
- ``va`` is 0.279 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.679, 0.727, 0.776, 0.823, 0.874, 0.923, 0.972.
- Block bench n_detector: trip_dc = 0.8063, release_dc = 0.7837, vb_dc = 0.5063, hysteresis_dc = 0.02259, t_lift = 0.08075, vc_max_reset = 0.01536, b_edge_up = 0.8078, c_edge_up = 0.8078, b_edge_down = 0.7838, c_edge_down = 0.7825, i_b_top = 1.344e-09, i_c_top = 1.04e-09, vb_top = 0.1753, lag_up = 0.001513, lag_down = 0.001232, hysteresis_ramp = 0.02534, c_after_b_up = 4.06e-05, c_after_b_down = 0.00127.
- Block bench n_detector_release: release_rail = 0.5353, vds_mn1 = 0.1305, vsg_mpr = 0.1986, vds_mnc = 0.2062, i_leaker = 1.923e-10, i_bias = 1.019e-12, v_bias = 0.2844, trip_rail = 0.5563, vb_capacitance = 2.228e-14.
- Block bench output_buffer: low_max_v = 4.308e-05, low_at_250mv_v = 3.492e-05, current_low_a = 1.436e-12, release_s = 3.528e-07, half_s = 2.875e-07, release_us = 0.3528, half_us = 0.2875, current_high_a = 5.369e-12, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.4904, threshold_ratio = 0.6054, i_leaker = 5.806e-10, i_finisher = 3.934e-12, finisher_ratio = 0.006775, i_c_top = 1.041e-09, t_b_down = 0.001053, t_c_up = 0.001054, t_b_up = 0.003049, t_c_down = 0.00305, delay_up = 9.9e-07, delay_down = 9.69e-07, travel_up = 9.9e-06, travel_down = 9.69e-06.
- Block bench stack_detector: trip_rise_v = 0.8574, trip_fall_v = 0.8575, follow_v = 0.3087, va_fall_800 = 0.5477, va_fall_700 = 0.4571, va_fall_600 = 0.3671, va_fall_500 = 0.2776, current_trip_a = 3.415e-09, current_top_a = 5.498e-09, g1_trip = 0.8574, g2_trip = 0.8574, g4_trip = 0.6712, nf_trip = 0.6001, va_trip = 0.6, rail_trip = 0.8574, dva_rise_mv = 257.4, dva_fall_mv = 257.5, unit_mv = 46.54, fixed_mv = 71.05, mp2_mv = 0.149, top_mv = 0.04352, current_ratio = 1.61, stack = 0.

sf, 27 C, 0.1 V/ms
------------------

- no code reaches 0.80 V +- 50 mV at 27 C (nearest 0.747 V at code 111)
- hysteresis -54.7 mV is outside 20 to 60 mV
- The mirror's V_SG is 0.460 V at the trigger.
- ``va`` is 0.271 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.634, 0.677, 0.701, 0.722, 0.717, 0.731, 0.738, 0.747.
- Block bench n_detector: trip_dc = 0.849, release_dc = 0.8236, vb_dc = 0.549, hysteresis_dc = 0.02536, t_lift = 0.008511, vc_max_reset = 0.08645, b_edge_up = 0.8506, c_edge_up = 0.8512, b_edge_down = 0.8217, c_edge_down = 0.8216, i_b_top = 1.063e-08, i_c_top = 5.906e-11, vb_top = 0.1932, lag_up = 0.002228, lag_down = 0.001988, hysteresis_ramp = 0.02958, c_after_b_up = 0.00058, c_after_b_down = 5.21e-05.
- Block bench n_detector_release: release_rail = 0.5748, vds_mn1 = 0.1093, vsg_mpr = 0.4584, vds_mnc = 0.007093, i_leaker = 1.536e-09, i_bias = 7.989e-12, v_bias = 0.3241, trip_rail = 0.5991, vb_capacitance = 2.535e-14.
- Block bench output_buffer: low_max_v = 2.998e-06, low_at_250mv_v = 5.531e-08, current_low_a = 3.781e-13, release_s = 6.074e-07, half_s = 4.236e-07, release_us = 0.6074, half_us = 0.4236, current_high_a = 5.451e-12, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.3801, threshold_ratio = 0.4693, i_leaker = 6.311e-12, i_finisher = 2.799e-11, finisher_ratio = 4.435, i_c_top = 5.028e-11, t_b_down = 0.001071, t_c_up = 0.001073, t_b_up = 0.003031, t_c_down = 0.003034, delay_up = 2.35e-06, delay_down = 2.422e-06, travel_up = 0.000235, travel_down = 0.0002422.
- Block bench stack_detector: trip_rise_v = 0.7575, trip_fall_v = 0.8764, follow_v = 0.1172, va_fall_800 = 0.5289, va_fall_700 = 0.4347, va_fall_600 = 0.341, va_fall_500 = 0.2479, current_trip_a = 9.727e-11, current_top_a = 1.044e-10, g1_trip = 0.7575, g2_trip = 0.7575, g4_trip = 0.6477, nf_trip = 0.6, va_trip = 0.6, rail_trip = 0.7575, dva_rise_mv = 157.5, dva_fall_mv = 276.4, unit_mv = 27.44, fixed_mv = 47.69, mp2_mv = 0.004379, top_mv = 0.0013, current_ratio = 1.074, stack = 0.

fs, 27 C, 0.1 V/ms
------------------

- rise lag 12.8 mV is over 10 mV
- fall lag 20.5 mV is over 10 mV
- The mirror's V_SG is 0.082 V at the trigger.
- ``va`` is 0.246 V as the falling rail passes 0.5 V.
- Triggers at 27 C, codes 000 to 111 (V): 0.630, 0.679, 0.729, 0.779, 0.828, 0.880, 0.930, 0.981.
- Block bench n_detector: trip_dc = 0.8302, release_dc = 0.8057, vb_dc = 0.5302, hysteresis_dc = 0.02449, t_lift = 0.008363, vc_max_reset = 0.04974, b_edge_up = 0.8369, c_edge_up = 0.8367, b_edge_down = 0.7978, c_edge_down = 0.7945, i_b_top = 1.832e-09, i_c_top = 2.16e-08, vb_top = 0.1889, lag_up = 0.006512, lag_down = 0.01116, hysteresis_ramp = 0.04216, c_after_b_up = -0.0002099, c_after_b_down = 0.003288.
- Block bench n_detector_release: release_rail = 0.5604, vds_mn1 = 0.1532, vsg_mpr = 0.0831, vds_mnc = 0.324, i_leaker = 2.18e-10, i_bias = 9.993e-13, v_bias = 0.3226, trip_rail = 0.5809, vb_capacitance = 2.4e-14.
- Block bench output_buffer: low_max_v = 0.002662, low_at_250mv_v = 0.00263, current_low_a = 4.852e-11, release_s = 3.873e-07, half_s = 2.885e-07, release_us = 0.3873, half_us = 0.2885, current_high_a = 1.383e-10, stack = 0.
- Block bench restoring_detector: vb_threshold = 0.5579, threshold_ratio = 0.6888, i_leaker = 1.242e-08, i_finisher = 2.748e-12, finisher_ratio = 0.0002213, i_c_top = 2.16e-08, t_b_down = 0.001042, t_c_up = 0.001043, t_b_up = 0.00306, t_c_down = 0.003061, delay_up = 4.91e-07, delay_down = 4.94e-07, travel_up = 4.91e-05, travel_down = 4.94e-05.
- Block bench stack_detector: trip_rise_v = 0.8885, trip_fall_v = 0.8885, follow_v = 0.3536, va_fall_800 = 0.5195, va_fall_700 = 0.4286, va_fall_600 = 0.3374, va_fall_500 = 0.2444, current_trip_a = 8.237e-08, current_top_a = 1.27e-07, g1_trip = 0.888, g2_trip = 0.8876, g4_trip = 0.6836, nf_trip = 0.603, va_trip = 0.6, rail_trip = 0.8885, dva_rise_mv = 288.5, dva_fall_mv = 288.5, unit_mv = 51, fixed_mv = 80.57, mp2_mv = 3.01, top_mv = 0.8856, current_ratio = 1.542, stack = 0.
