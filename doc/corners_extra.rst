Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-26 16:25 UTC, commit 0991212, the ring stage extracted from its layout in the benches that hold it (ring, push, delay) and every other block schematic, no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

Corners: ss_cold (ss, 1.14 V, -40 C, wcs passives); ff_hot_low (ff, 1.14 V, 125 C, bcs passives); ss_bcs (ss, 1.14 V, 125 C, bcs passives); ff_wcs (ff, 1.26 V, -40 C, wcs passives).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Figure
     - Limit
     - Verdict
   * - ring
     - ss_cold
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 5.77
     - <= 35 ps
     - met
   * - ring
     - ff_hot_low
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.19
     - <= 35 ps
     - met
   * - ring
     - ss_bcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 2.75
     - <= 35 ps
     - met
   * - ring
     - ff_wcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.3
     - <= 35 ps
     - met
   * - push
     - ss_cold
     - ring_pushing
     - freq_shift_pct = 0.433
     - <= 1 %
     - met
   * - push
     - ff_hot_low
     - ring_pushing
     - freq_shift_pct = 0.507
     - <= 1 %
     - met
   * - push
     - ss_bcs
     - ring_pushing
     - freq_shift_pct = 2.437
     - <= 1 %
     - missed
   * - push
     - ff_wcs
     - ring_pushing
     - freq_shift_pct = 0.362
     - <= 1 %
     - met
   * - delay
     - ss_cold
     - input_delay
     - input_delay_ps = 789.1
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ss_cold
     - arm_margin
     - arm_margin_min_ui = 0.341
     - >= 0.3 UI
     - met
   * - delay
     - ss_cold
     - d2_edges
     - d2_edges_missing = 0
     - <= 0 edges
     - met
   * - delay
     - ss_cold
     - one_bit_edges
     - one_bit_fired = 0
     - <= 0 edges
     - met
   * - delay
     - ss_cold
     - gap_classes
     - input_delay_ps = 789.1
     - >= 725 and <= 775 ps
     - missed
   * - delay
     - ff_hot_low
     - input_delay
     - input_delay_ps = 722.6
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ff_hot_low
     - arm_margin
     - arm_margin_min_ui = 0.38
     - >= 0.3 UI
     - met
   * - delay
     - ff_hot_low
     - d2_edges
     - d2_edges_missing = 0
     - <= 0 edges
     - met
   * - delay
     - ff_hot_low
     - one_bit_edges
     - one_bit_fired = 0
     - <= 0 edges
     - met
   * - delay
     - ff_hot_low
     - gap_classes
     - input_delay_ps = 722.6
     - >= 725 and <= 775 ps
     - missed
   * - delay
     - ss_bcs
     - input_delay
     - input_delay_ps = 735.9
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ss_bcs
     - arm_margin
     - arm_margin_min_ui = 0.281
     - >= 0.3 UI
     - missed
   * - delay
     - ss_bcs
     - d2_edges
     - d2_edges_missing = 0
     - <= 0 edges
     - met
   * - delay
     - ss_bcs
     - one_bit_edges
     - one_bit_fired = 0
     - <= 0 edges
     - met
   * - delay
     - ss_bcs
     - gap_classes
     - input_delay_ps = 735.9
     - >= 725 and <= 775 ps
     - met
   * - delay
     - ff_wcs
     - input_delay
     - input_delay_ps = 741.7
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ff_wcs
     - arm_margin
     - arm_margin_min_ui = 0.337
     - >= 0.3 UI
     - met
   * - delay
     - ff_wcs
     - d2_edges
     - d2_edges_missing = 0
     - <= 0 edges
     - met
   * - delay
     - ff_wcs
     - one_bit_edges
     - one_bit_fired = 0
     - <= 0 edges
     - met
   * - delay
     - ff_wcs
     - gap_classes
     - input_delay_ps = 741.7
     - >= 725 and <= 775 ps
     - met
   * - pfd
     - ss_cold
     - pfd_edge_to_pump
     - edge_to_pump_ps = 90.29
     - <= 70 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 14.27
     - <= 10 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_sign_range
     - sign_range_ui = 0.35
     - >= 0.35 UI
     - met
   * - pfd
     - ss_cold
     - pfd_monotonic_range
     - monotonic_range_ui = 0.296
     - >= 0.25 UI
     - met
   * - pfd
     - ss_cold
     - pfd_limit
     - limit_ui = 0.778
     - >= 0.5 and <= 0.7 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_orphan_charge
     - orphan_charge_pct = 41.23
     - <= 10 %
     - missed
   * - pfd
     - ss_cold
     - pfd_latency_match
     - latency_mismatch_ps = 0.74
     - <= 5 ps
     - met
   * - pfd
     - ss_cold
     - pfd_counts
     - qualified_count_difference = 1
     - <= 1 edges
     - met
   * - pfd
     - ff_hot_low
     - pfd_edge_to_pump
     - edge_to_pump_ps = 59
     - <= 70 ps
     - met
   * - pfd
     - ff_hot_low
     - pfd_zero
     - zero_abs_ps = 4.06
     - <= 10 ps
     - met
   * - pfd
     - ff_hot_low
     - pfd_sign_range
     - sign_range_ui = 0.499
     - >= 0.35 UI
     - met
   * - pfd
     - ff_hot_low
     - pfd_monotonic_range
     - monotonic_range_ui = 0.249
     - >= 0.25 UI
     - missed
   * - pfd
     - ff_hot_low
     - pfd_limit
     - limit_ui = 0.548
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ff_hot_low
     - pfd_orphan_charge
     - orphan_charge_pct = 4.36
     - <= 10 %
     - met
   * - pfd
     - ff_hot_low
     - pfd_latency_match
     - latency_mismatch_ps = 1.52
     - <= 5 ps
     - met
   * - pfd
     - ff_hot_low
     - pfd_counts
     - qualified_count_difference = 1
     - <= 1 edges
     - met
   * - pfd
     - ss_bcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 178.41
     - <= 70 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_zero
     - zero_abs_ps = 51.11
     - <= 10 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_sign_range
     - sign_range_ui = 0.04
     - >= 0.35 UI
     - missed
   * - pfd
     - ss_bcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.252
     - >= 0.25 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_limit
     - limit_ui = 0.685
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_orphan_charge
     - orphan_charge_pct = 30.6
     - <= 10 %
     - missed
   * - pfd
     - ss_bcs
     - pfd_latency_match
     - latency_mismatch_ps = 3.14
     - <= 5 ps
     - met
   * - pfd
     - ss_bcs
     - pfd_counts
     - qualified_count_difference = 1
     - <= 1 edges
     - met
   * - pfd
     - ff_wcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 48.71
     - <= 70 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_zero
     - zero_abs_ps = 8.67
     - <= 10 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_sign_range
     - sign_range_ui = 0.456
     - >= 0.35 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.399
     - >= 0.25 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_limit
     - limit_ui = 0.615
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_orphan_charge
     - orphan_charge_pct = 19.63
     - <= 10 %
     - missed
   * - pfd
     - ff_wcs
     - pfd_latency_match
     - latency_mismatch_ps = 0.14
     - <= 5 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_counts
     - qualified_count_difference = 1
     - <= 1 edges
     - met
   * - offset
     - ss_cold
     - sampler_offset (mismatch row, run without)
     - offset_mv = 0.048828
     - <= 30 mV
     - met
   * - offset
     - ff_hot_low
     - sampler_offset (mismatch row, run without)
     - offset_mv = 0.048828
     - <= 30 mV
     - met
   * - offset
     - ss_bcs
     - sampler_offset (mismatch row, run without)
     - offset_mv = 0.048828
     - <= 30 mV
     - met
   * - offset
     - ff_wcs
     - sampler_offset (mismatch row, run without)
     - offset_mv = 0.048828
     - <= 30 mV
     - met

Everything each bench printed:

- ring at ss_cold: band = 28, vctrl_v = 0.5809, kvco_mhz_per_v = 145.3, search_runs = 6, frequency_mhz = 249.628, gap0_ps = 499.46, gap1_ps = 499.97, gap2_ps = 499.97, gap3_ps = 505.77, gap4_ps = 501.25, gap5_ps = 499.3, gap6_ps = 500.19, gap7_ps = 500.03, spacing_error_ps = 5.77
- ring at ff_hot_low: band = 6, vctrl_v = 0.5717, kvco_mhz_per_v = 228.1, search_runs = 4, frequency_mhz = 250.002, gap0_ps = 499.98, gap1_ps = 499.87, gap2_ps = 499.99, gap3_ps = 500.18, gap4_ps = 499.96, gap5_ps = 500.15, gap6_ps = 499.81, gap7_ps = 500.02, spacing_error_ps = 0.19
- ring at ss_bcs: band = 15, vctrl_v = 0.607, kvco_mhz_per_v = 172.2, search_runs = 4, frequency_mhz = 249.944, gap0_ps = 497.25, gap1_ps = 500.78, gap2_ps = 500.79, gap3_ps = 500.68, gap4_ps = 500.56, gap5_ps = 500.12, gap6_ps = 500.39, gap7_ps = 500.33, spacing_error_ps = 2.75
- ring at ff_wcs: band = 20, vctrl_v = 0.6442, kvco_mhz_per_v = 178.5, search_runs = 6, frequency_mhz = 249.982, gap0_ps = 500.03, gap1_ps = 499.79, gap2_ps = 500.3, gap3_ps = 500.08, gap4_ps = 499.8, gap5_ps = 500.24, gap6_ps = 499.85, gap7_ps = 500.19, spacing_error_ps = 0.3
- push at ss_cold: band = 28, vctrl_v = 0.5809, kvco_mhz_per_v = 145.3, search_runs = 6, frequency_nominal_mhz = 249.968, frequency_up_mhz = 249.974, frequency_down_mhz = 251.051, shift_up_pct = 0.002, shift_down_pct = 0.433, freq_shift_pct = 0.433
- push at ff_hot_low: band = 6, vctrl_v = 0.5717, kvco_mhz_per_v = 228.1, search_runs = 4, frequency_nominal_mhz = 249.967, frequency_up_mhz = 251.234, frequency_down_mhz = 248.926, shift_up_pct = 0.507, shift_down_pct = -0.416, freq_shift_pct = 0.507
- push at ss_bcs: band = 15, vctrl_v = 0.607, kvco_mhz_per_v = 172.2, search_runs = 4, frequency_nominal_mhz = 249.728, frequency_up_mhz = 255.814, frequency_down_mhz = 244.662, shift_up_pct = 2.437, shift_down_pct = -2.029, freq_shift_pct = 2.437
- push at ff_wcs: band = 20, vctrl_v = 0.6442, kvco_mhz_per_v = 178.5, search_runs = 6, frequency_nominal_mhz = 249.979, frequency_up_mhz = 250.884, frequency_down_mhz = 249.181, shift_up_pct = 0.362, shift_down_pct = -0.319, freq_shift_pct = 0.362
- delay at ss_cold: band = 28, lock_vctrl_v = 0.5809, ring_mhz = 249.65, kvco_mhz_per_v = 145.27, eye_centre_bit0_ns = 5.4881, clock_pair_delay_ps = 120.7, bench_clock_lag_ps = 4.2, arm_edges = 52, arm_before_min_ui = 0.341, arm_after_min_ui = 0.448, arm_margin_min_ui = 0.341, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 766.1, delay_gap4_ps = 782.3, delay_gap5_ps = 789.1, delay_gap6_ps = 789, delay_gap7_ps = 786.9, input_delay_ps = 789.1, lim_step_ps = 156.2, lim_step_spread_ps = 9.2, x_step_ps = 321.3, x_step_spread_ps = 1.9, oneshot_step_ps = 350.6, oneshot_step_spread_ps = 18.9, stage1_step_ps = 270.9, stage1_step_spread_ps = 13.6, stage2_step_ps = 248.2, stage2_step_spread_ps = 11.4, stage3_step_ps = 260.9, stage3_step_spread_ps = 9.2, d2_step_ps = 382, d2_step_spread_ps = 5.3, chain_spread_ps = 32.8, d2_mean_ps = 1990.1, d2_spread_ps = 48
- delay at ff_hot_low: band = 6, lock_vctrl_v = 0.5717, ring_mhz = 249.964, kvco_mhz_per_v = 228.13, eye_centre_bit0_ns = 5.4826, clock_pair_delay_ps = 85.3, bench_clock_lag_ps = 3.4, arm_edges = 52, arm_before_min_ui = 0.454, arm_after_min_ui = 0.38, arm_margin_min_ui = 0.38, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 722.6, delay_gap4_ps = 730.4, delay_gap5_ps = 730.6, delay_gap6_ps = 731.8, delay_gap7_ps = 732.7, input_delay_ps = 722.6, lim_step_ps = 135.8, lim_step_spread_ps = 13.8, x_step_ps = 285.8, x_step_spread_ps = 0.8, oneshot_step_ps = 236.5, oneshot_step_spread_ps = 1.7, stage1_step_ps = 229.6, stage1_step_spread_ps = 5, stage2_step_ps = 248.2, stage2_step_spread_ps = 5.1, stage3_step_ps = 251, stage3_step_spread_ps = 4, d2_step_ps = 357.6, d2_step_spread_ps = 4.3, chain_spread_ps = 13.8, d2_mean_ps = 1744.6, d2_spread_ps = 25.5
- delay at ss_bcs: band = 15, lock_vctrl_v = 0.607, ring_mhz = 249.909, kvco_mhz_per_v = 172.23, eye_centre_bit0_ns = 5.4819, clock_pair_delay_ps = 127.2, bench_clock_lag_ps = 5.1, arm_edges = 52, arm_before_min_ui = 0.281, arm_after_min_ui = 0.492, arm_margin_min_ui = 0.281, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 735.9, delay_gap4_ps = 742, delay_gap5_ps = 744.1, delay_gap6_ps = 750.8, delay_gap7_ps = 752.2, input_delay_ps = 735.9, lim_step_ps = 130.7, lim_step_spread_ps = 13.4, x_step_ps = 398, x_step_spread_ps = 1.8, oneshot_step_ps = 362.3, oneshot_step_spread_ps = 25.7, stage1_step_ps = 243.4, stage1_step_spread_ps = 7.8, stage2_step_ps = 247.9, stage2_step_spread_ps = 6.4, stage3_step_ps = 252.4, stage3_step_spread_ps = 8, d2_step_ps = 499.7, d2_step_spread_ps = 20.2, chain_spread_ps = 22, d2_mean_ps = 2134.2, d2_spread_ps = 56.1
- delay at ff_wcs: band = 20, lock_vctrl_v = 0.6442, ring_mhz = 249.983, kvco_mhz_per_v = 178.52, eye_centre_bit0_ns = 5.4803, clock_pair_delay_ps = 69.7, bench_clock_lag_ps = 2.3, arm_edges = 52, arm_before_min_ui = 0.536, arm_after_min_ui = 0.337, arm_margin_min_ui = 0.337, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 741.7, delay_gap4_ps = 754.5, delay_gap5_ps = 754.9, delay_gap6_ps = 754.1, delay_gap7_ps = 754.1, input_delay_ps = 741.7, lim_step_ps = 149, lim_step_spread_ps = 8.4, x_step_ps = 186, x_step_spread_ps = 1.8, oneshot_step_ps = 184.5, oneshot_step_spread_ps = 2.2, stage1_step_ps = 247.2, stage1_step_spread_ps = 9.2, stage2_step_ps = 246.7, stage2_step_spread_ps = 6.7, stage3_step_ps = 256.8, stage3_step_spread_ps = 3, d2_step_ps = 248.6, d2_step_spread_ps = 2.5, chain_spread_ps = 18.3, d2_mean_ps = 1518.8, d2_spread_ps = 25.2
- pfd at ss_cold: band = 28, lock_vctrl_v = 0.5809, ring_mhz = 249.65, q_delay_ps = 240.9, d1_delay_ps = 917.62, d2_calibration_skew_ps = -49.09, baseline_na = 5.95, zero_ps = 14.27, zero_abs_ps = 14.27, gain_ua = 18.427, sign_range_ui = 0.35, monotonic_range_ui = 0.296, wrong_sign_width_ui = 0.171, orphan_d1_lone_ui = 0.778, orphan_d1_doublet_ui = 0.616, orphan_d1_doublet_gap_ps = 221.1, orphan_d1_net_fc = 2.2359, orphan_d1_charge_pct = 31.21, orphan_d2_lone_ui = 0.73, orphan_d2_doublet_ui = 0.584, orphan_d2_doublet_gap_ps = 223.4, orphan_d2_net_fc = 2.7748, orphan_d2_charge_pct = 41.23, limit_ui = 0.778, orphan_charge_pct = 41.23, masked_ui = 0.001, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 1, edge_to_up_ps = 90.29, edge_to_dn_ps = 89.94, edge_to_pump_ps = 90.29, latency_mismatch_ps = 0.74, reset_ps = 185.54, longest_pulse_ui = 1.246, ref_lead_charge_fc = 5.048, ref_lag_charge_fc = -1.011, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 20.218
- pfd at ff_hot_low: band = 6, lock_vctrl_v = 0.5717, ring_mhz = 249.964, q_delay_ps = 158.4, d1_delay_ps = 792.82, d2_calibration_skew_ps = -24.73, baseline_na = -4.363, zero_ps = -4.06, zero_abs_ps = 4.06, gain_ua = 48.528, sign_range_ui = 0.499, monotonic_range_ui = 0.249, wrong_sign_width_ui = 0.046, orphan_d1_lone_ui = 0.569, orphan_d1_doublet_ui = 0.519, orphan_d1_doublet_gap_ps = 138.7, orphan_d1_net_fc = -0.6015, orphan_d1_charge_pct = 4.36, orphan_d2_lone_ui = 0.548, orphan_d2_doublet_ui = 0.502, orphan_d2_doublet_gap_ps = 140.3, orphan_d2_net_fc = -0.3097, orphan_d2_charge_pct = 2.33, limit_ui = 0.548, orphan_charge_pct = 4.36, masked_ui = 0.004, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 59, edge_to_dn_ps = 57.43, edge_to_pump_ps = 59, latency_mismatch_ps = 1.52, reset_ps = 122.78, longest_pulse_ui = 1.166, ref_lead_charge_fc = 3.265, ref_lag_charge_fc = -10.741, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 46.826
- pfd at ss_bcs: band = 15, lock_vctrl_v = 0.607, ring_mhz = 249.909, q_delay_ps = 242.6, d1_delay_ps = 1113.42, d2_calibration_skew_ps = -239.65, baseline_na = -639.883, zero_ps = 51.11, zero_abs_ps = 51.11, gain_ua = 50.387, sign_range_ui = 0.04, monotonic_range_ui = 0.252, wrong_sign_width_ui = 0.275, orphan_d1_lone_ui = 0.685, orphan_d1_doublet_ui = 0.605, orphan_d1_doublet_gap_ps = 218.2, orphan_d1_net_fc = 3.3309, orphan_d1_charge_pct = 19.31, orphan_d2_lone_ui = 0.622, orphan_d2_doublet_ui = 0.573, orphan_d2_doublet_gap_ps = 221.6, orphan_d2_net_fc = 4.7925, orphan_d2_charge_pct = 30.6, limit_ui = 0.685, orphan_charge_pct = 30.6, masked_ui = 0.051, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 178.41, edge_to_dn_ps = 91.15, edge_to_pump_ps = 178.41, latency_mismatch_ps = 3.14, reset_ps = 182.32, longest_pulse_ui = 1.138, ref_lead_charge_fc = 9.661, ref_lag_charge_fc = -3.916, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 45.178
- pfd at ff_wcs: band = 20, lock_vctrl_v = 0.6442, ring_mhz = 249.983, q_delay_ps = 124, d1_delay_ps = 541.65, d2_calibration_skew_ps = 183.26, baseline_na = -8.881, zero_ps = -8.67, zero_abs_ps = 8.67, gain_ua = 17.836, sign_range_ui = 0.456, monotonic_range_ui = 0.399, wrong_sign_width_ui = 0.049, orphan_d1_lone_ui = 0.615, orphan_d1_doublet_ui = 0.501, orphan_d1_doublet_gap_ps = 114.3, orphan_d1_net_fc = -1.0769, orphan_d1_charge_pct = 19.63, orphan_d2_lone_ui = 0.603, orphan_d2_doublet_ui = 0.492, orphan_d2_doublet_gap_ps = 113.4, orphan_d2_net_fc = -0.6647, orphan_d2_charge_pct = 12.36, limit_ui = 0.615, orphan_charge_pct = 19.63, masked_ui = 0.004, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 48.71, edge_to_dn_ps = 48.12, edge_to_pump_ps = 48.71, latency_mismatch_ps = 0.14, reset_ps = 97.48, longest_pulse_ui = 0.956, ref_lead_charge_fc = 0.931, ref_lag_charge_fc = -4.479, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 21.432
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot_low: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = -0.048828

Failed or could not run: push ss_bcs: ring_pushing missed; delay ss_cold: gap_classes missed; delay ff_hot_low: gap_classes missed; delay ss_bcs: arm_margin missed; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_limit missed; pfd ss_cold: pfd_orphan_charge missed; pfd ff_hot_low: pfd_monotonic_range missed; pfd ss_bcs: pfd_edge_to_pump missed; pfd ss_bcs: pfd_zero missed; pfd ss_bcs: pfd_sign_range missed; pfd ss_bcs: pfd_orphan_charge missed; pfd ff_wcs: pfd_orphan_charge missed.
