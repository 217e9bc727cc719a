.. made by tekpeak.margins (make doubled) from the signoff runs named in the datasheet; estimated loads: sign-off run of .ci/run on a clean clone at commit 2fea545; doubled loads: make doubled at commit ea61393, whose circuits and benches are those of 2fea545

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
   * - flow_violations
     - tt
     - at most 0 violations
     - 0 violations
     - 0 violations
     - 0
     - 0
     - 0
   * - flow_setup_slack
     - tt
     - at least 0 ns
     - 0.0107 ns
     - 0.0107 ns
     - 0.0107
     - 0.0107
     - 0
   * - flow_hold_slack
     - tt
     - at least 0 ns
     - 0.0161 ns
     - 0.0161 ns
     - 0.0161
     - 0.0161
     - 0
   * - flow_derate
     - tt
     - at least 5 %
     - 5 %
     - 5 %
     - 0
     - 0
     - 0
   * - prbs_errors_typical
     - tt
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - prbs_errors
     - ff_cold
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - prbs_errors
     - ff_hot
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - prbs_errors
     - ss_cold
     - at most 0 errors
     - 0 errors
     - 2 errors
     - 0
     - -2
     - 2
   * - prbs_errors
     - ss_hot
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - prbs_errors
     - tt
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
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
     - 254 bits
     - 0
     - 0
     - 0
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
     - 173.764 mV
     - 156.388 mV
     - 138.764
     - 121.388
     - -17.376
   * - summer_eye_height
     - ss_hot
     - at least 35 mV
     - 127.872 mV
     - 119.572 mV
     - 92.872
     - 84.572
     - -8.3
   * - summer_eye_width
     - ss_cold
     - at least 0.45 UI
     - 0.908822 UI
     - 0.857557 UI
     - 0.458822
     - 0.407557
     - -0.051265
   * - summer_eye_width
     - ss_hot
     - at least 0.45 UI
     - 0.889787 UI
     - 0.828624 UI
     - 0.439787
     - 0.378624
     - -0.061163
   * - data_slicer_offset
     - ff_cold
     - at most 4 mV
     - 2.4656 mV
     - 2.4723 mV
     - 1.5344
     - 1.5277
     - 0.0067
   * - data_slicer_offset
     - ff_hot
     - at most 4 mV
     - 2.7174 mV
     - 2.7241 mV
     - 1.2826
     - 1.2759
     - 0.0067
   * - data_slicer_offset
     - ss_cold
     - at most 4 mV
     - 2.2582 mV
     - n/a
     - 1.7418
     - n/a
     - n/a
   * - data_slicer_offset
     - ss_hot
     - at most 4 mV
     - 2.4315 mV
     - n/a
     - 1.5685
     - n/a
     - n/a
   * - data_slicer_offset
     - tt
     - at most 4 mV
     - 2.3843 mV
     - 2.4029 mV
     - 1.6157
     - 1.5971
     - 0.0186
   * - error_slicer_offset
     - ff_cold
     - at most 4 mV
     - 3.3279 mV
     - 3.3762 mV
     - 0.6721
     - 0.6238
     - 0.0483
   * - error_slicer_offset
     - ff_hot
     - at most 4 mV
     - 3.4813 mV
     - 3.4994 mV
     - 0.5187
     - 0.5006
     - 0.0181
   * - error_slicer_offset
     - ss_cold
     - at most 4 mV
     - 3.1899 mV
     - n/a
     - 0.8101
     - n/a
     - n/a
   * - error_slicer_offset
     - ss_hot
     - at most 4 mV
     - 3.2169 mV
     - n/a
     - 0.7831
     - n/a
     - n/a
   * - error_slicer_offset
     - tt
     - at most 4 mV
     - 3.283 mV
     - 3.3052 mV
     - 0.717
     - 0.6948
     - 0.0222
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
     - n/a
     - 0
     - n/a
     - n/a
   * - slicer_samples
     - ss_hot
     - at least 50 seeds
     - 50 seeds
     - n/a
     - 0
     - n/a
     - n/a
   * - slicer_samples
     - tt
     - at least 50 seeds
     - 50 seeds
     - 50 seeds
     - 0
     - 0
     - 0
   * - model_eye_agreement
     - ff_cold
     - at most 20 %
     - 6.03608 %
     - 6.80334 %
     - 13.9639
     - 13.1967
     - 0.76726
   * - model_eye_agreement
     - ff_hot
     - at most 20 %
     - 8.18316 %
     - 8.08434 %
     - 11.8168
     - 11.9157
     - -0.09882
   * - model_eye_agreement
     - ss_cold
     - at most 20 %
     - 9.86475 %
     - 12.8379 %
     - 10.1352
     - 7.1621
     - 2.97315
   * - model_eye_agreement
     - ss_hot
     - at most 20 %
     - 14.656 %
     - 16.4717 %
     - 5.344
     - 3.5283
     - 1.8157
   * - model_eye_agreement
     - tt
     - at most 20 %
     - 8.90359 %
     - 8.73703 %
     - 11.0964
     - 11.263
     - -0.16656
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
     - 0 errors
     - 0
     - 0
     - 0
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
     - 100000 bits
     - 0
     - 0
     - 0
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
     - 2 word clocks
     - 62
     - 62
     - 0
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
     - -0.635399 dB
     - -1.27997 dB
     - 1.6354
     - 2.27997
     - -0.644571
   * - ctle_boost_low
     - ss_hot
     - at most 1 dB
     - -0.504968 dB
     - -1.13262 dB
     - 1.50497
     - 2.13262
     - -0.627652
   * - ctle_boost_high
     - ss_cold
     - at least 6 dB
     - 7.59186 dB
     - 6.93543 dB
     - 1.59186
     - 0.93543
     - -0.65643
   * - ctle_boost_high
     - ss_hot
     - at least 6 dB
     - 7.16235 dB
     - 6.52116 dB
     - 1.16235
     - 0.52116
     - -0.64119
   * - ctle_boost_high_stretch
     - ss_cold
     - at least 8 dB
     - 7.59186 dB
     - 6.93543 dB
     - -0.40814
     - -1.06457
     - -0.65643
   * - ctle_boost_high_stretch
     - ss_hot
     - at least 8 dB
     - 7.16235 dB
     - 6.52116 dB
     - -0.83765
     - -1.47884
     - -0.64119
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
     - 1.02214 dB
     - 1.01967 dB
     - 0.47786
     - 0.48033
     - -0.00247
   * - ctle_boost_step
     - ss_hot
     - at most 1.5 dB
     - 0.90118 dB
     - 0.898588 dB
     - 0.59882
     - 0.601412
     - -0.002592
   * - ctle_compression
     - ff_cold
     - at most 1 dB
     - 0.0886065 dB
     - 0.0803784 dB
     - 0.911393
     - 0.919622
     - -0.0082281
   * - ctle_compression
     - ff_hot
     - at most 1 dB
     - 0.128752 dB
     - 0.126437 dB
     - 0.871248
     - 0.873563
     - -0.002315
   * - ctle_compression
     - ss_cold
     - at most 1 dB
     - 0.32312 dB
     - 0.294594 dB
     - 0.67688
     - 0.705406
     - -0.028526
   * - ctle_compression
     - ss_hot
     - at most 1 dB
     - 0.439753 dB
     - 0.34919 dB
     - 0.560247
     - 0.65081
     - -0.090563
   * - ctle_compression
     - tt
     - at most 1 dB
     - 0.21224 dB
     - 0.186983 dB
     - 0.78776
     - 0.813017
     - -0.025257
   * - return_loss
     - ff_cold
     - at most -10 dB
     - -16.1263 dB
     - -15.9293 dB
     - 6.1263
     - 5.9293
     - 0.197
   * - return_loss
     - ff_hot
     - at most -10 dB
     - -16.138 dB
     - -15.9407 dB
     - 6.138
     - 5.9407
     - 0.1973
   * - return_loss
     - ss_cold
     - at most -10 dB
     - -13.3283 dB
     - -13.0196 dB
     - 3.3283
     - 3.0196
     - 0.3087
   * - return_loss
     - ss_hot
     - at most -10 dB
     - -13.3325 dB
     - -13.0226 dB
     - 3.3325
     - 3.0226
     - 0.3099
   * - return_loss
     - tt
     - at most -10 dB
     - -16.3543 dB
     - -15.9714 dB
     - 6.3543
     - 5.9714
     - 0.3829
   * - energy
     - tt
     - at most 0.85 pJ/bit
     - 0.375511 pJ/bit
     - 0.387656 pJ/bit
     - 0.474489
     - 0.462344
     - 0.012145
   * - idle_power_stretch
     - tt
     - at most 5 %
     - 0.892256 %
     - 1.29778 %
     - 4.10774
     - 3.70222
     - 0.405524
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
     - 0.172599 mV
     - 0.122569 mV
     - 0.327401
     - 0.377431
     - -0.05003
   * - error_path_kickback
     - ff_hot
     - at most 0.5 mV
     - 0.135821 mV
     - 0.124358 mV
     - 0.364179
     - 0.375642
     - -0.011463
   * - error_path_kickback
     - ss_cold
     - at most 0.5 mV
     - 0.0437447 mV
     - 0.109833 mV
     - 0.456255
     - 0.390167
     - 0.0660883
   * - error_path_kickback
     - ss_hot
     - at most 0.5 mV
     - 0.0197833 mV
     - 0.0361366 mV
     - 0.480217
     - 0.463863
     - 0.0163533
   * - error_path_kickback
     - tt
     - at most 0.5 mV
     - 0.11257 mV
     - 0.0789554 mV
     - 0.38743
     - 0.421045
     - -0.0336146
   * - error_tracking
     - ff_cold
     - at most 1 LSB
     - 1.6545 LSB
     - 1.42113 LSB
     - -0.6545
     - -0.42113
     - -0.23337
   * - error_tracking
     - ff_hot
     - at most 1 LSB
     - 1.1278 LSB
     - 1.12387 LSB
     - -0.1278
     - -0.12387
     - -0.00393
   * - error_tracking
     - ss_cold
     - at most 1 LSB
     - 2.37216 LSB
     - 2.72614 LSB
     - -1.37216
     - -1.72614
     - 0.35398
   * - error_tracking
     - ss_hot
     - at most 1 LSB
     - 1.79385 LSB
     - 2.5682 LSB
     - -0.79385
     - -1.5682
     - 0.77435
   * - error_tracking
     - tt
     - at most 1 LSB
     - 1.78977 LSB
     - 1.73453 LSB
     - -0.78977
     - -0.73453
     - -0.05524
   * - model_errors_ss_hot
     - ss_hot
     - at most 0 errors
     - 0 errors
     - 0 errors
     - 0
     - 0
     - 0
   * - slicer_memory
     - ff_cold
     - at most 1 mV
     - 0.0194 mV
     - 0.0824 mV
     - 0.9806
     - 0.9176
     - 0.063
   * - slicer_memory
     - ff_hot
     - at most 1 mV
     - 0.0369 mV
     - 0.1652 mV
     - 0.9631
     - 0.8348
     - 0.1283
   * - slicer_memory
     - ss_cold
     - at most 1 mV
     - 0.1412 mV
     - 0.2836 mV
     - 0.8588
     - 0.7164
     - 0.1424
   * - slicer_memory
     - ss_hot
     - at most 1 mV
     - 0.0623 mV
     - n/a
     - 0.9377
     - n/a
     - n/a
   * - slicer_memory
     - tt
     - at most 1 mV
     - 0.0173 mV
     - 0.0499 mV
     - 0.9827
     - 0.9501
     - 0.0326
   * - slicer_alternating
     - ff_cold
     - at most 0 decisions
     - 0 decisions
     - 0 decisions
     - 0
     - 0
     - 0
   * - slicer_alternating
     - ff_hot
     - at most 0 decisions
     - 0 decisions
     - 0 decisions
     - 0
     - 0
     - 0
   * - slicer_alternating
     - ss_cold
     - at most 0 decisions
     - 0 decisions
     - 0 decisions
     - 0
     - 0
     - 0
   * - slicer_alternating
     - ss_hot
     - at most 0 decisions
     - 0 decisions
     - 0 decisions
     - 0
     - 0
     - 0
   * - slicer_alternating
     - tt
     - at most 0 decisions
     - 0 decisions
     - 0 decisions
     - 0
     - 0
     - 0
   * - lane.tap_loop_ps
     - ff_cold
     - -
     - 31.7309 ps
     - 38.725 ps
     - n/a
     - n/a
     - 6.9941
   * - lane.clock_skew_ps
     - ff_cold
     - -
     - -0.0497824 ps
     - -0.054937 ps
     - n/a
     - n/a
     - -0.0051546
   * - lane.clock_duty_p_pct
     - ff_cold
     - -
     - 49.6788 %
     - 49.7275 %
     - n/a
     - n/a
     - 0.0487
   * - lane.clock_duty_n_pct
     - ff_cold
     - -
     - 49.6874 %
     - 49.7375 %
     - n/a
     - n/a
     - 0.0501
   * - lane.slicer_latch_ps
     - ff_cold
     - -
     - 26.5397 ps
     - 32.1083 ps
     - n/a
     - n/a
     - 5.5686
   * - lane.clock_delay_p_ps
     - ff_cold
     - -
     - 26.0571 ps
     - 28.4676 ps
     - n/a
     - n/a
     - 2.4105
   * - lane.threshold_mv
     - ff_cold
     - -
     - 78.7052 mV
     - 76.1682 mV
     - n/a
     - n/a
     - -2.537
   * - lane.eye_height_mv
     - ff_cold
     - -
     - 96.7899 mV
     - 91.3867 mV
     - n/a
     - n/a
     - -5.4032
   * - lane.eye_width_ui
     - ff_cold
     - -
     - 0.842769 UI
     - 0.837237 UI
     - n/a
     - n/a
     - -0.005532
   * - lane.tap_loop_ps
     - ff_hot
     - -
     - 34.2416 ps
     - 42.1398 ps
     - n/a
     - n/a
     - 7.8982
   * - lane.clock_skew_ps
     - ff_hot
     - -
     - -0.0299405 ps
     - -0.0666001 ps
     - n/a
     - n/a
     - -0.0366596
   * - lane.clock_duty_p_pct
     - ff_hot
     - -
     - 49.7411 %
     - 49.7749 %
     - n/a
     - n/a
     - 0.0338
   * - lane.clock_duty_n_pct
     - ff_hot
     - -
     - 49.7545 %
     - 49.7903 %
     - n/a
     - n/a
     - 0.0358
   * - lane.slicer_latch_ps
     - ff_hot
     - -
     - 29.6449 ps
     - 35.1454 ps
     - n/a
     - n/a
     - 5.5005
   * - lane.clock_delay_p_ps
     - ff_hot
     - -
     - 27.9285 ps
     - 30.5503 ps
     - n/a
     - n/a
     - 2.6218
   * - lane.threshold_mv
     - ff_hot
     - -
     - 64.3214 mV
     - 64.3593 mV
     - n/a
     - n/a
     - 0.0379
   * - lane.eye_height_mv
     - ff_hot
     - -
     - 69.9419 mV
     - 74.6181 mV
     - n/a
     - n/a
     - 4.6762
   * - lane.eye_width_ui
     - ff_hot
     - -
     - 0.824991 UI
     - 0.819351 UI
     - n/a
     - n/a
     - -0.00564
   * - lane.tap_loop_ps
     - ss_cold
     - -
     - 55.0057 ps
     - 75.8655 ps
     - n/a
     - n/a
     - 20.8598
   * - lane.clock_skew_ps
     - ss_cold
     - -
     - -0.0532025 ps
     - -0.0993119 ps
     - n/a
     - n/a
     - -0.0461094
   * - lane.clock_duty_p_pct
     - ss_cold
     - -
     - 49.7965 %
     - 49.7993 %
     - n/a
     - n/a
     - 0.0028
   * - lane.clock_duty_n_pct
     - ss_cold
     - -
     - 49.8121 %
     - 49.8252 %
     - n/a
     - n/a
     - 0.0131
   * - lane.slicer_latch_ps
     - ss_cold
     - -
     - 45.7212 ps
     - 55.9599 ps
     - n/a
     - n/a
     - 10.2387
   * - lane.clock_delay_p_ps
     - ss_cold
     - -
     - 39.0299 ps
     - 45.297 ps
     - n/a
     - n/a
     - 6.2671
   * - lane.threshold_mv
     - ss_cold
     - -
     - 131.581 mV
     - 130.009 mV
     - n/a
     - n/a
     - -1.572
   * - lane.eye_height_mv
     - ss_cold
     - -
     - 173.764 mV
     - 156.388 mV
     - n/a
     - n/a
     - -17.376
   * - lane.eye_width_ui
     - ss_cold
     - -
     - 0.908822 UI
     - 0.857557 UI
     - n/a
     - n/a
     - -0.051265
   * - lane.tap_loop_ps
     - ss_hot
     - -
     - 60.7931 ps
     - 89.5588 ps
     - n/a
     - n/a
     - 28.7657
   * - lane.clock_skew_ps
     - ss_hot
     - -
     - -0.061967 ps
     - -0.102085 ps
     - n/a
     - n/a
     - -0.040118
   * - lane.clock_duty_p_pct
     - ss_hot
     - -
     - 49.9874 %
     - 49.9123 %
     - n/a
     - n/a
     - -0.0751
   * - lane.clock_duty_n_pct
     - ss_hot
     - -
     - 50.0248 %
     - 49.9477 %
     - n/a
     - n/a
     - -0.0771
   * - lane.slicer_latch_ps
     - ss_hot
     - -
     - 50.4957 ps
     - 61.246 ps
     - n/a
     - n/a
     - 10.7503
   * - lane.clock_delay_p_ps
     - ss_hot
     - -
     - 41.85 ps
     - 48.6512 ps
     - n/a
     - n/a
     - 6.8012
   * - lane.threshold_mv
     - ss_hot
     - -
     - 107.411 mV
     - 102.864 mV
     - n/a
     - n/a
     - -4.547
   * - lane.eye_height_mv
     - ss_hot
     - -
     - 127.872 mV
     - 119.572 mV
     - n/a
     - n/a
     - -8.3
   * - lane.eye_width_ui
     - ss_hot
     - -
     - 0.889787 UI
     - 0.828624 UI
     - n/a
     - n/a
     - -0.061163
   * - lane.tap_loop_ps
     - tt
     - -
     - 42.1146 ps
     - 54.7998 ps
     - n/a
     - n/a
     - 12.6852
   * - lane.clock_skew_ps
     - tt
     - -
     - -0.0459363 ps
     - -0.074132 ps
     - n/a
     - n/a
     - -0.0281957
   * - lane.clock_duty_p_pct
     - tt
     - -
     - 49.7818 %
     - 49.816 %
     - n/a
     - n/a
     - 0.0342
   * - lane.clock_duty_n_pct
     - tt
     - -
     - 49.793 %
     - 49.8299 %
     - n/a
     - n/a
     - 0.0369
   * - lane.slicer_latch_ps
     - tt
     - -
     - 34.2695 ps
     - 41.9939 ps
     - n/a
     - n/a
     - 7.7244
   * - lane.clock_delay_p_ps
     - tt
     - -
     - 31.9662 ps
     - 36.0429 ps
     - n/a
     - n/a
     - 4.0767
   * - lane.threshold_mv
     - tt
     - -
     - 104.19 mV
     - 96.4078 mV
     - n/a
     - n/a
     - -7.7822
   * - lane.eye_height_mv
     - tt
     - -
     - 124.414 mV
     - 121.096 mV
     - n/a
     - n/a
     - -3.318
   * - lane.eye_width_ui
     - tt
     - -
     - 0.867091 UI
     - 0.86475 UI
     - n/a
     - n/a
     - -0.002341
