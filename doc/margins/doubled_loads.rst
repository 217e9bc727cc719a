.. made by tekpeak.margins (make doubled) from the signoff runs named in the datasheet; estimated loads: sign-off run of .ci/run on a clean clone at commit 3febcca; doubled loads: make doubled at commit 8696609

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
     - 6 errors
     - -2
     - -6
     - 4
   * - prbs_errors
     - ff_hot
     - at most 0 errors
     - 0 errors
     - 2 errors
     - 0
     - -2
     - 2
   * - prbs_errors
     - ss_cold
     - at most 0 errors
     - 8 errors
     - 39 errors
     - -8
     - -39
     - 31
   * - prbs_errors
     - ss_hot
     - at most 0 errors
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
   * - prbs_errors
     - tt
     - at most 0 errors
     - 0 errors
     - 2 errors
     - 0
     - -2
     - 2
   * - prbs_bits
     - ff_cold
     - at least 254 bits
     - 254 bits
     - 254 bits
     - 0
     - 0
     - 0
   * - prbs_bits
     - ff_hot
     - at least 254 bits
     - 254 bits
     - 254 bits
     - 0
     - 0
     - 0
   * - prbs_bits
     - ss_cold
     - at least 254 bits
     - 254 bits
     - 254 bits
     - 0
     - 0
     - 0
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
     - 254 bits
     - 0
     - 0
     - 0
   * - summer_eye_height
     - ss_cold
     - at least 35 mV
     - 173.871 mV
     - 140.716 mV
     - 138.871
     - 105.716
     - -33.155
   * - summer_eye_height
     - ss_hot
     - at least 35 mV
     - 136.669 mV
     - n/a
     - 101.669
     - n/a
     - n/a
   * - summer_eye_width
     - ss_cold
     - at least 0.45 UI
     - 0.913345 UI
     - 0.907956 UI
     - 0.463345
     - 0.457956
     - -0.005389
   * - summer_eye_width
     - ss_hot
     - at least 0.45 UI
     - 0.902176 UI
     - n/a
     - 0.452176
     - n/a
     - n/a
   * - model_eye_agreement
     - ff_cold
     - at most 20 %
     - 6.89762 %
     - 8.88092 %
     - 13.1024
     - 11.1191
     - 1.9833
   * - model_eye_agreement
     - ff_hot
     - at most 20 %
     - 7.23598 %
     - 10.2592 %
     - 12.764
     - 9.7408
     - 3.02322
   * - model_eye_agreement
     - ss_cold
     - at most 20 %
     - 11.0505 %
     - 20.9193 %
     - 8.9495
     - -0.9193
     - 9.8688
   * - model_eye_agreement
     - ss_hot
     - at most 20 %
     - 13.7994 %
     - n/a
     - 6.2006
     - n/a
     - n/a
   * - model_eye_agreement
     - tt
     - at most 20 %
     - 9.36626 %
     - 12.7308 %
     - 10.6337
     - 7.2692
     - 3.36454
   * - model_errors
     - ff_cold
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - model_errors
     - ff_hot
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - model_errors
     - ss_cold
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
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
     - 0 errors
     - 0
     - 0
     - 0
   * - model_bits
     - ff_cold
     - at least 100000 bits
     - 100000 bits
     - 100000 bits
     - 0
     - 0
     - 0
   * - model_bits
     - ff_hot
     - at least 100000 bits
     - 100000 bits
     - 100000 bits
     - 0
     - 0
     - 0
   * - model_bits
     - ss_cold
     - at least 100000 bits
     - 100000 bits
     - 100000 bits
     - 0
     - 0
     - 0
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
     - 100000 bits
     - 0
     - 0
     - 0
   * - idle_exit
     - ff_cold
     - at most 64 word clocks
     - 2 word clocks
     - 2 word clocks
     - 62
     - 62
     - 0
   * - idle_exit
     - ff_hot
     - at most 64 word clocks
     - 2 word clocks
     - 2 word clocks
     - 62
     - 62
     - 0
   * - idle_exit
     - ss_cold
     - at most 64 word clocks
     - 2 word clocks
     - 2 word clocks
     - 62
     - 62
     - 0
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
     - 2 word clocks
     - 62
     - 62
     - 0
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
     - 0.354727 pJ/bit
     - 0.360507 pJ/bit
     - 0.495273
     - 0.489493
     - 0.00578
   * - idle_power_stretch
     - tt
     - at most 5 %
     - 1.03403 %
     - 1.27008 %
     - 3.96597
     - 3.72992
     - 0.23605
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
     - 0.18193 mV
     - 0.104836 mV
     - 0.31807
     - 0.395164
     - -0.077094
   * - error_path_kickback
     - ff_hot
     - at most 0.5 mV
     - 0.0026887 mV
     - 0.00109759 mV
     - 0.497311
     - 0.498902
     - -0.00159111
   * - error_path_kickback
     - ss_cold
     - at most 0.5 mV
     - 0.00100179 mV
     - 0.00267202 mV
     - 0.498998
     - 0.497328
     - 0.00167023
   * - error_path_kickback
     - ss_hot
     - at most 0.5 mV
     - 0.00107906 mV
     - 0.00262668 mV
     - 0.498921
     - 0.497373
     - 0.00154762
   * - error_path_kickback
     - tt
     - at most 0.5 mV
     - 0.0017023 mV
     - 0.0011779 mV
     - 0.498298
     - 0.498822
     - -0.0005244
   * - lane.tap_loop_ps
     - ff_cold
     - -
     - 28.9817 ps
     - 33.5946 ps
     - n/a
     - n/a
     - 4.6129
   * - lane.clock_skew_ps
     - ff_cold
     - -
     - -0.128417 ps
     - -1.12528 ps
     - n/a
     - n/a
     - -0.996863
   * - lane.clock_duty_p_pct
     - ff_cold
     - -
     - 50.1043 %
     - 50.1846 %
     - n/a
     - n/a
     - 0.0803
   * - lane.clock_duty_n_pct
     - ff_cold
     - -
     - 50.0773 %
     - 50.1371 %
     - n/a
     - n/a
     - 0.0598
   * - lane.slicer_latch_ps
     - ff_cold
     - -
     - 24.5926 ps
     - 29.0481 ps
     - n/a
     - n/a
     - 4.4555
   * - lane.clock_delay_p_ps
     - ff_cold
     - -
     - 24.9151 ps
     - 29.7825 ps
     - n/a
     - n/a
     - 4.8674
   * - lane.threshold_mv
     - ff_cold
     - -
     - 84.3209 mV
     - 84.2332 mV
     - n/a
     - n/a
     - -0.0877
   * - lane.eye_height_mv
     - ff_cold
     - -
     - 99.6939 mV
     - 97.4139 mV
     - n/a
     - n/a
     - -2.28
   * - lane.eye_width_ui
     - ff_cold
     - -
     - 0.83497 UI
     - 0.83315 UI
     - n/a
     - n/a
     - -0.00182
   * - lane.tap_loop_ps
     - ff_hot
     - -
     - 31.0756 ps
     - 36.014 ps
     - n/a
     - n/a
     - 4.9384
   * - lane.clock_skew_ps
     - ff_hot
     - -
     - -0.106924 ps
     - -1.17994 ps
     - n/a
     - n/a
     - -1.07302
   * - lane.clock_duty_p_pct
     - ff_hot
     - -
     - 50.064 %
     - 50.0783 %
     - n/a
     - n/a
     - 0.0143
   * - lane.clock_duty_n_pct
     - ff_hot
     - -
     - 50.0282 %
     - 50.0335 %
     - n/a
     - n/a
     - 0.0053
   * - lane.slicer_latch_ps
     - ff_hot
     - -
     - 26.794 ps
     - 31.2588 ps
     - n/a
     - n/a
     - 4.4648
   * - lane.clock_delay_p_ps
     - ff_hot
     - -
     - 26.8471 ps
     - 32.1872 ps
     - n/a
     - n/a
     - 5.3401
   * - lane.threshold_mv
     - ff_hot
     - -
     - 63.1926 mV
     - 63.2111 mV
     - n/a
     - n/a
     - 0.0185
   * - lane.eye_height_mv
     - ff_hot
     - -
     - 77.5493 mV
     - 71.5235 mV
     - n/a
     - n/a
     - -6.0258
   * - lane.eye_width_ui
     - ff_hot
     - -
     - 0.826055 UI
     - 0.825022 UI
     - n/a
     - n/a
     - -0.001033
   * - lane.tap_loop_ps
     - ss_cold
     - -
     - 49.2391 ps
     - 64.8152 ps
     - n/a
     - n/a
     - 15.5761
   * - lane.clock_skew_ps
     - ss_cold
     - -
     - -0.394836 ps
     - -2.60161 ps
     - n/a
     - n/a
     - -2.20677
   * - lane.clock_duty_p_pct
     - ss_cold
     - -
     - 49.8641 %
     - 49.3214 %
     - n/a
     - n/a
     - -0.5427
   * - lane.clock_duty_n_pct
     - ss_cold
     - -
     - 49.8427 %
     - 49.5352 %
     - n/a
     - n/a
     - -0.3075
   * - lane.slicer_latch_ps
     - ss_cold
     - -
     - 42.497 ps
     - 53.6829 ps
     - n/a
     - n/a
     - 11.1859
   * - lane.clock_delay_p_ps
     - ss_cold
     - -
     - 41.3734 ps
     - 53.6372 ps
     - n/a
     - n/a
     - 12.2638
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
     - 173.871 mV
     - 140.716 mV
     - n/a
     - n/a
     - -33.155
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
     - 53.2964 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_skew_ps
     - ss_hot
     - -
     - -0.326361 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_duty_p_pct
     - ss_hot
     - -
     - 49.6491 %
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_duty_n_pct
     - ss_hot
     - -
     - 49.6201 %
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.slicer_latch_ps
     - ss_hot
     - -
     - 46.4229 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.clock_delay_p_ps
     - ss_hot
     - -
     - 44.7282 ps
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.threshold_mv
     - ss_hot
     - -
     - 112.002 mV
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.eye_height_mv
     - ss_hot
     - -
     - 136.669 mV
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.eye_width_ui
     - ss_hot
     - -
     - 0.902176 UI
     - n/a
     - n/a
     - n/a
     - n/a
   * - lane.tap_loop_ps
     - tt
     - -
     - 37.8109 ps
     - 45.8531 ps
     - n/a
     - n/a
     - 8.0422
   * - lane.clock_skew_ps
     - tt
     - -
     - -0.245756 ps
     - -1.87502 ps
     - n/a
     - n/a
     - -1.62926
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
     - 49.9627 %
     - 49.9223 %
     - n/a
     - n/a
     - -0.0404
   * - lane.slicer_latch_ps
     - tt
     - -
     - 32.6321 ps
     - 39.7636 ps
     - n/a
     - n/a
     - 7.1315
   * - lane.clock_delay_p_ps
     - tt
     - -
     - 32.3205 ps
     - 40.5701 ps
     - n/a
     - n/a
     - 8.2496
   * - lane.threshold_mv
     - tt
     - -
     - 110.804 mV
     - 100.184 mV
     - n/a
     - n/a
     - -10.62
   * - lane.eye_height_mv
     - tt
     - -
     - 127.963 mV
     - 117.08 mV
     - n/a
     - n/a
     - -10.883
   * - lane.eye_width_ui
     - tt
     - -
     - 0.867699 UI
     - 0.877092 UI
     - n/a
     - n/a
     - 0.009393
