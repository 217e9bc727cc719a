.. made by tekpeak.margins (make doubled) from the signoff runs named in the datasheet; provisional

.. list-table::
   :header-rows: 1
   :widths: 24 9 12 11 11 11 11 11

   * - row
     - corner
     - limit
     - estimated loads
     - doubled loads
     - margin, estimated
     - margin, doubled
     - change
   * - prbs_errors_typical
     - tt
     - at most 0 errors
     - 0 errors
     - 2 errors
     - 0
     - -2
     - 2
   * - prbs_errors
     - ff_cold
     - at most 0 errors
     - 2 errors
     - n/a
     - -2
     - n/a
     - n/a
   * - prbs_errors
     - ff_hot
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_errors
     - ss_cold
     - at most 0 errors
     - 8 errors
     - n/a
     - -8
     - n/a
     - n/a
   * - prbs_errors
     - ss_hot
     - at most 0 errors
     - 10 errors
     - n/a
     - -10
     - n/a
     - n/a
   * - prbs_errors
     - tt
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_bits
     - ff_cold
     - at least 254 bits
     - 254 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_bits
     - ff_hot
     - at least 254 bits
     - 254 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_bits
     - ss_cold
     - at least 254 bits
     - 254 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_bits
     - ss_hot
     - at least 254 bits
     - 254 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - prbs_bits
     - tt
     - at least 254 bits
     - 254 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - summer_eye_height
     - ss_cold
     - at least 35 mV
     - 173.87 mV
     - n/a
     - 138.87
     - n/a
     - n/a
   * - summer_eye_height
     - ss_hot
     - at least 35 mV
     - 129.491 mV
     - n/a
     - 94.491
     - n/a
     - n/a
   * - summer_eye_width
     - ss_cold
     - at least 0.45 UI
     - 0.913345 UI
     - n/a
     - 0.463345
     - n/a
     - n/a
   * - summer_eye_width
     - ss_hot
     - at least 0.45 UI
     - 0.888839 UI
     - n/a
     - 0.438839
     - n/a
     - n/a
   * - model_eye_agreement
     - ff_cold
     - at most 20 %
     - 7.06733 %
     - n/a
     - 12.9327
     - n/a
     - n/a
   * - model_eye_agreement
     - ff_hot
     - at most 20 %
     - 7.22088 %
     - n/a
     - 12.7791
     - n/a
     - n/a
   * - model_eye_agreement
     - ss_cold
     - at most 20 %
     - 11.0513 %
     - n/a
     - 8.9487
     - n/a
     - n/a
   * - model_eye_agreement
     - ss_hot
     - at most 20 %
     - 15.6436 %
     - n/a
     - 4.3564
     - n/a
     - n/a
   * - model_eye_agreement
     - tt
     - at most 20 %
     - 9.32937 %
     - n/a
     - 10.6706
     - n/a
     - n/a
   * - model_errors
     - ff_cold
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - model_errors
     - ff_hot
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - model_errors
     - ss_cold
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - model_errors
     - ss_hot
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - model_errors
     - tt
     - at most 0 errors
     - 0 errors
     - n/a
     - 0
     - n/a
     - n/a
   * - model_bits
     - ff_cold
     - at least 100000 bits
     - 100000 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - model_bits
     - ff_hot
     - at least 100000 bits
     - 100000 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - model_bits
     - ss_cold
     - at least 100000 bits
     - 100000 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - model_bits
     - ss_hot
     - at least 100000 bits
     - 100000 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - model_bits
     - tt
     - at least 100000 bits
     - 100000 bits
     - n/a
     - 0
     - n/a
     - n/a
   * - idle_exit
     - ff_cold
     - at most 64 word clocks
     - 3 word clocks
     - n/a
     - 61
     - n/a
     - n/a
   * - idle_exit
     - ff_hot
     - at most 64 word clocks
     - 2 word clocks
     - n/a
     - 62
     - n/a
     - n/a
   * - idle_exit
     - ss_cold
     - at most 64 word clocks
     - 2 word clocks
     - n/a
     - 62
     - n/a
     - n/a
   * - idle_exit
     - ss_hot
     - at most 64 word clocks
     - 2 word clocks
     - n/a
     - 62
     - n/a
     - n/a
   * - idle_exit
     - tt
     - at most 64 word clocks
     - 2 word clocks
     - n/a
     - 62
     - n/a
     - n/a
   * - ctle_boost_low
     - ss_cold
     - at most 1 dB
     - -0.0373035 dB
     - -0.274933 dB
     - 1.0373
     - 1.27493
     - -0.237629
   * - ctle_boost_low
     - ss_hot
     - at most 1 dB
     - 0.0546592 dB
     - -0.17379 dB
     - 0.945341
     - 1.17379
     - -0.228449
   * - ctle_boost_high
     - ss_cold
     - at least 6 dB
     - 8.19535 dB
     - 7.94802 dB
     - 2.19535
     - 1.94802
     - -0.24733
   * - ctle_boost_high
     - ss_hot
     - at least 6 dB
     - 7.72727 dB
     - 7.4874 dB
     - 1.72727
     - 1.4874
     - -0.23987
   * - ctle_boost_high_stretch
     - ss_cold
     - at least 8 dB
     - 8.19535 dB
     - 7.94802 dB
     - 0.19535
     - -0.05198
     - -0.24733
   * - ctle_boost_high_stretch
     - ss_hot
     - at least 8 dB
     - 7.72727 dB
     - 7.4874 dB
     - -0.27273
     - -0.5126
     - -0.23987
   * - ctle_boost_monotonic
     - ss_cold
     - at least 1 1 = monotonic
     - 1 1 = monotonic
     - 1 1 = monotonic
     - 0
     - 0
     - 0
   * - ctle_boost_monotonic
     - ss_hot
     - at least 1 1 = monotonic
     - 1 1 = monotonic
     - 1 1 = monotonic
     - 0
     - 0
     - 0
   * - ctle_boost_step
     - ss_cold
     - at most 1.5 dB
     - 1.02281 dB
     - 1.02058 dB
     - 0.47719
     - 0.47942
     - -0.00223
   * - ctle_boost_step
     - ss_hot
     - at most 1.5 dB
     - 0.901834 dB
     - 0.899447 dB
     - 0.598166
     - 0.600553
     - -0.002387
   * - ctle_compression
     - ff_cold
     - at most 1 dB
     - 0.111551 dB
     - 0.110719 dB
     - 0.888449
     - 0.889281
     - -0.000832
   * - ctle_compression
     - ff_hot
     - at most 1 dB
     - 0.157274 dB
     - 0.137544 dB
     - 0.842726
     - 0.862456
     - -0.01973
   * - ctle_compression
     - ss_cold
     - at most 1 dB
     - 0.393034 dB
     - 0.389814 dB
     - 0.606966
     - 0.610186
     - -0.00322
   * - ctle_compression
     - ss_hot
     - at most 1 dB
     - 0.501735 dB
     - 0.44095 dB
     - 0.498265
     - 0.55905
     - -0.060785
   * - ctle_compression
     - tt
     - at most 1 dB
     - 0.259397 dB
     - 0.257334 dB
     - 0.740603
     - 0.742666
     - -0.002063
   * - return_loss
     - ff_cold
     - at most -10 dB
     - -16.2396 dB
     - -16.153 dB
     - 6.2396
     - 6.153
     - 0.0866
   * - return_loss
     - ff_hot
     - at most -10 dB
     - -16.2517 dB
     - -16.165 dB
     - 6.2517
     - 6.165
     - 0.0867
   * - return_loss
     - ss_cold
     - at most -10 dB
     - -13.5098 dB
     - -13.3692 dB
     - 3.5098
     - 3.3692
     - 0.1406
   * - return_loss
     - ss_hot
     - at most -10 dB
     - -13.515 dB
     - -13.3736 dB
     - 3.515
     - 3.3736
     - 0.1414
   * - return_loss
     - tt
     - at most -10 dB
     - -16.5812 dB
     - -16.4058 dB
     - 6.5812
     - 6.4058
     - 0.1754
   * - data_slicer_offset
     - ff_cold
     - at most 4 mV
     - 2.5861 mV
     - 2.5823 mV
     - 1.4139
     - 1.4177
     - -0.0038
   * - data_slicer_offset
     - ff_hot
     - at most 4 mV
     - 2.8337 mV
     - 2.8368 mV
     - 1.1663
     - 1.1632
     - 0.0031
   * - data_slicer_offset
     - ss_cold
     - at most 4 mV
     - 2.3471 mV
     - 2.3463 mV
     - 1.6529
     - 1.6537
     - -0.0008
   * - data_slicer_offset
     - ss_hot
     - at most 4 mV
     - 1.3113 mV
     - 0.8127 mV
     - 2.6887
     - 3.1873
     - -0.4986
   * - data_slicer_offset
     - tt
     - at most 4 mV
     - 2.5059 mV
     - 2.4952 mV
     - 1.4941
     - 1.5048
     - -0.0107
   * - error_slicer_offset
     - ff_cold
     - at most 4 mV
     - 2.6766 mV
     - 2.6874 mV
     - 1.3234
     - 1.3126
     - 0.0108
   * - error_slicer_offset
     - ff_hot
     - at most 4 mV
     - 2.6921 mV
     - 2.6915 mV
     - 1.3079
     - 1.3085
     - -0.0006
   * - error_slicer_offset
     - ss_cold
     - at most 4 mV
     - 2.7094 mV
     - 2.654 mV
     - 1.2906
     - 1.346
     - -0.0554
   * - error_slicer_offset
     - ss_hot
     - at most 4 mV
     - 2.1625 mV
     - 1.6945 mV
     - 1.8375
     - 2.3055
     - -0.468
   * - error_slicer_offset
     - tt
     - at most 4 mV
     - 2.6511 mV
     - 2.653 mV
     - 1.3489
     - 1.347
     - 0.0019
   * - slicer_samples
     - ff_cold
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - slicer_samples
     - ff_hot
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - slicer_samples
     - ss_cold
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - slicer_samples
     - ss_hot
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - slicer_samples
     - tt
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - energy
     - tt
     - at most 0.85 pJ/bit
     - 0.35473 pJ/bit
     - 0.360507 pJ/bit
     - 0.49527
     - 0.489493
     - 0.005777
   * - idle_power_stretch
     - tt
     - at most 5 %
     - n/a
     - 1.27008 %
     - n/a
     - 3.72992
     - n/a
   * - logic_failures
     - tt
     - at most 0 failures
     - 0 failures
     - 0 failures
     - 0
     - 0
     - 0
   * - logic_cases
     - tt
     - at least 6 cases
     - 9 cases
     - 9 cases
     - 3
     - 3
     - 0
   * - logic_reset_unknowns
     - tt
     - at most 0 outputs
     - 0 outputs
     - 0 outputs
     - 0
     - 0
     - 0
   * - error_path_kickback
     - ff_cold
     - at most 0.5 mV
     - 0.182213 mV
     - 0.104836 mV
     - 0.317787
     - 0.395164
     - -0.077377
   * - error_path_kickback
     - ff_hot
     - at most 0.5 mV
     - 0.00272849 mV
     - 0.00109759 mV
     - 0.497272
     - 0.498902
     - -0.0016309
   * - error_path_kickback
     - ss_cold
     - at most 0.5 mV
     - 0.00085948 mV
     - 0.00267202 mV
     - 0.499141
     - 0.497328
     - 0.00181254
   * - error_path_kickback
     - ss_hot
     - at most 0.5 mV
     - 0.00149189 mV
     - 0.00262668 mV
     - 0.498508
     - 0.497373
     - 0.00113479
   * - error_path_kickback
     - tt
     - at most 0.5 mV
     - 0.00167879 mV
     - 0.0011779 mV
     - 0.498321
     - 0.498822
     - -0.00050089
   * - lane.tap_loop_ps
     - ff_cold
     - -
     - 28.9819 ps
     - 33.5946 ps
     - n/a
     - n/a
     - 4.6127
   * - lane.clock_skew_ps
     - ff_cold
     - -
     - -0.12219 ps
     - -1.12528 ps
     - n/a
     - n/a
     - -1.00309
   * - lane.clock_duty_p_pct
     - ff_cold
     - -
     - 50.0988 %
     - 50.1846 %
     - n/a
     - n/a
     - 0.0858
   * - lane.clock_duty_n_pct
     - ff_cold
     - -
     - 50.0712 %
     - 50.1371 %
     - n/a
     - n/a
     - 0.0659
   * - lane.slicer_latch_ps
     - ff_cold
     - -
     - 24.6018 ps
     - 29.0481 ps
     - n/a
     - n/a
     - 4.4463
   * - lane.clock_delay_p_ps
     - ff_cold
     - -
     - 24.9209 ps
     - 29.7825 ps
     - n/a
     - n/a
     - 4.8616
   * - lane.threshold_mv
     - ff_cold
     - -
     - 84.3178 mV
     - 84.2332 mV
     - n/a
     - n/a
     - -0.0846
   * - lane.eye_height_mv
     - ff_cold
     - -
     - 98.3362 mV
     - 97.4139 mV
     - n/a
     - n/a
     - -0.9223
   * - lane.eye_width_ui
     - ff_cold
     - -
     - 0.835071 UI
     - 0.83315 UI
     - n/a
     - n/a
     - -0.001921
   * - lane.tap_loop_ps
     - ff_hot
     - -
     - 31.0764 ps
     - 36.014 ps
     - n/a
     - n/a
     - 4.9376
   * - lane.clock_skew_ps
     - ff_hot
     - -
     - -0.107563 ps
     - -1.17994 ps
     - n/a
     - n/a
     - -1.07238
   * - lane.clock_duty_p_pct
     - ff_hot
     - -
     - 50.0642 %
     - 50.0783 %
     - n/a
     - n/a
     - 0.0141
   * - lane.clock_duty_n_pct
     - ff_hot
     - -
     - 50.0288 %
     - 50.0335 %
     - n/a
     - n/a
     - 0.0047
   * - lane.slicer_latch_ps
     - ff_hot
     - -
     - 26.8073 ps
     - 31.2588 ps
     - n/a
     - n/a
     - 4.4515
   * - lane.clock_delay_p_ps
     - ff_hot
     - -
     - 26.8468 ps
     - 32.1872 ps
     - n/a
     - n/a
     - 5.3404
   * - lane.threshold_mv
     - ff_hot
     - -
     - 63.1928 mV
     - 63.2111 mV
     - n/a
     - n/a
     - 0.0183
   * - lane.eye_height_mv
     - ff_hot
     - -
     - 77.5676 mV
     - 71.5235 mV
     - n/a
     - n/a
     - -6.0441
   * - lane.eye_width_ui
     - ff_hot
     - -
     - 0.82606 UI
     - 0.825022 UI
     - n/a
     - n/a
     - -0.001038
   * - lane.tap_loop_ps
     - ss_cold
     - -
     - 49.2459 ps
     - 64.8152 ps
     - n/a
     - n/a
     - 15.5693
   * - lane.clock_skew_ps
     - ss_cold
     - -
     - -0.411049 ps
     - -2.60161 ps
     - n/a
     - n/a
     - -2.19056
   * - lane.clock_duty_p_pct
     - ss_cold
     - -
     - 49.864 %
     - 49.3214 %
     - n/a
     - n/a
     - -0.5426
   * - lane.clock_duty_n_pct
     - ss_cold
     - -
     - 49.8442 %
     - 49.5352 %
     - n/a
     - n/a
     - -0.309
   * - lane.slicer_latch_ps
     - ss_cold
     - -
     - 42.5035 ps
     - 53.6829 ps
     - n/a
     - n/a
     - 11.1794
   * - lane.clock_delay_p_ps
     - ss_cold
     - -
     - 41.3727 ps
     - 53.6372 ps
     - n/a
     - n/a
     - 12.2645
   * - lane.threshold_mv
     - ss_cold
     - -
     - 141.149 mV
     - 138.514 mV
     - n/a
     - n/a
     - -2.635
   * - lane.eye_height_mv
     - ss_cold
     - -
     - 173.87 mV
     - 140.716 mV
     - n/a
     - n/a
     - -33.154
   * - lane.eye_width_ui
     - ss_cold
     - -
     - 0.913345 UI
     - 0.907956 UI
     - n/a
     - n/a
     - -0.005389
   * - lane.tap_loop_ps
     - ss_hot
     - -
     - 53.2982 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_skew_ps
     - ss_hot
     - -
     - -0.326888 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_duty_p_pct
     - ss_hot
     - -
     - 49.6476 %
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_duty_n_pct
     - ss_hot
     - -
     - 49.6195 %
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.slicer_latch_ps
     - ss_hot
     - -
     - 46.1508 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_delay_p_ps
     - ss_hot
     - -
     - 44.7294 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.threshold_mv
     - ss_hot
     - -
     - 115.026 mV
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.eye_height_mv
     - ss_hot
     - -
     - 129.491 mV
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.eye_width_ui
     - ss_hot
     - -
     - 0.888839 UI
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.tap_loop_ps
     - tt
     - -
     - 37.8097 ps
     - 45.8531 ps
     - n/a
     - n/a
     - 8.0434
   * - lane.clock_skew_ps
     - tt
     - -
     - -0.246995 ps
     - -1.87502 ps
     - n/a
     - n/a
     - -1.62802
   * - lane.clock_duty_p_pct
     - tt
     - -
     - 50.0113 %
     - 49.9304 %
     - n/a
     - n/a
     - -0.0809
   * - lane.clock_duty_n_pct
     - tt
     - -
     - 49.9616 %
     - 49.9223 %
     - n/a
     - n/a
     - -0.0393
   * - lane.slicer_latch_ps
     - tt
     - -
     - 32.6375 ps
     - 39.7636 ps
     - n/a
     - n/a
     - 7.1261
   * - lane.clock_delay_p_ps
     - tt
     - -
     - 32.3209 ps
     - 40.5701 ps
     - n/a
     - n/a
     - 8.2492
   * - lane.threshold_mv
     - tt
     - -
     - 110.802 mV
     - 100.184 mV
     - n/a
     - n/a
     - -10.618
   * - lane.eye_height_mv
     - tt
     - -
     - 128.006 mV
     - 117.08 mV
     - n/a
     - n/a
     - -10.926
   * - lane.eye_width_ui
     - tt
     - -
     - 0.867699 UI
     - 0.877092 UI
     - n/a
     - n/a
     - 0.009393
