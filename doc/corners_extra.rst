Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-24 18:24 UTC, commit 09ef8ee, the ring stage extracted from its layout in the benches that hold it (ring, push, delay) and every other block schematic, no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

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
     - spacing_error_ps = 0.62
     - <= 35 ps
     - met
   * - ring
     - ff_hot_low
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.58
     - <= 35 ps
     - met
   * - ring
     - ss_bcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.76
     - <= 35 ps
     - met
   * - ring
     - ff_wcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.9
     - <= 35 ps
     - met
   * - push
     - ss_cold
     - ring_pushing
     - freq_shift_pct = 1.38
     - <= 1 %
     - missed
   * - push
     - ff_hot_low
     - ring_pushing
     - freq_shift_pct = 0.13
     - <= 1 %
     - met
   * - push
     - ss_bcs
     - ring_pushing
     - freq_shift_pct = 1.057
     - <= 1 %
     - missed
   * - push
     - ff_wcs
     - ring_pushing
     - freq_shift_pct = 0.096
     - <= 1 %
     - met
   * - delay
     - ss_cold
     - input_delay
     - input_delay_ps = 703.4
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
     - input_delay_ps = 703.4
     - >= 725 and <= 775 ps
     - missed
   * - delay
     - ff_hot_low
     - input_delay
     - input_delay_ps = 694.4
     - >= 700 and <= 800 ps
     - missed
   * - delay
     - ff_hot_low
     - arm_margin
     - arm_margin_min_ui = 0.38
     - >= 0.3 UI
     - met
   * - delay
     - ff_hot_low
     - d2_edges
     - d2_edges_missing = 28
     - <= 0 edges
     - missed
   * - delay
     - ff_hot_low
     - one_bit_edges
     - one_bit_fired = 0
     - <= 0 edges
     - met
   * - delay
     - ff_hot_low
     - gap_classes
     - input_delay_ps = 694.4
     - >= 725 and <= 775 ps
     - missed
   * - delay
     - ss_bcs
     - input_delay
     - input_delay_ps = 735.6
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
     - input_delay_ps = 735.6
     - >= 725 and <= 775 ps
     - met
   * - delay
     - ff_wcs
     - input_delay
     - input_delay_ps = 740.8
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
     - input_delay_ps = 740.8
     - >= 725 and <= 775 ps
     - met
   * - pfd
     - ss_cold
     - pfd_edge_to_pump
     - edge_to_pump_ps = 90.71
     - <= 70 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 14.15
     - <= 10 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_sign_range
     - sign_range_ui = 0.397
     - >= 0.35 UI
     - met
   * - pfd
     - ss_cold
     - pfd_monotonic_range
     - monotonic_range_ui = 0.35
     - >= 0.25 UI
     - met
   * - pfd
     - ss_cold
     - pfd_limit
     - limit_ui = 0.82
     - >= 0.5 and <= 0.7 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_orphan_charge
     - orphan_charge_pct = 34.63
     - <= 10 %
     - missed
   * - pfd
     - ss_cold
     - pfd_latency_match
     - latency_mismatch_ps = 0.63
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
     - edge_to_pump_ps = 58.83
     - <= 70 ps
     - met
   * - pfd
     - ff_hot_low
     - pfd_zero
     - zero_abs_ps = 4.26
     - <= 10 ps
     - met
   * - pfd
     - ff_hot_low
     - pfd_sign_range
     - sign_range_ui = 0.452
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
     - limit_ui = 0.504
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ff_hot_low
     - pfd_orphan_charge
     - orphan_charge_pct = 5.88
     - <= 10 %
     - met
   * - pfd
     - ff_hot_low
     - pfd_latency_match
     - latency_mismatch_ps = 1.53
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
     - edge_to_pump_ps = 170.69
     - <= 70 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_zero
     - zero_abs_ps = 42.65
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
     - limit_ui = 0.681
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_orphan_charge
     - orphan_charge_pct = 29
     - <= 10 %
     - missed
   * - pfd
     - ss_bcs
     - pfd_latency_match
     - latency_mismatch_ps = 3.11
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
     - zero_abs_ps = 8.63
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
     - limit_ui = 0.617
     - >= 0.5 and <= 0.7 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_orphan_charge
     - orphan_charge_pct = 19.42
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

- ring at ss_cold: band = 24, vctrl_v = 0.5951, kvco_mhz_per_v = 154.6, search_runs = 6, frequency_mhz = 249.929, gap0_ps = 500.01, gap1_ps = 500.26, gap2_ps = 499.48, gap3_ps = 500.01, gap4_ps = 500.62, gap5_ps = 500.11, gap6_ps = 500.44, gap7_ps = 500.2, spacing_error_ps = 0.62
- ring at ff_hot_low: band = 9, vctrl_v = 0.5943, kvco_mhz_per_v = 198.4, search_runs = 4, frequency_mhz = 249.823, gap0_ps = 500.12, gap1_ps = 500.44, gap2_ps = 500.58, gap3_ps = 500.37, gap4_ps = 500.4, gap5_ps = 500.58, gap6_ps = 500.22, gap7_ps = 500.13, spacing_error_ps = 0.58
- ring at ss_bcs: band = 16, vctrl_v = 0.5921, kvco_mhz_per_v = 170.4, search_runs = 4, frequency_mhz = 249.818, gap0_ps = 500.19, gap1_ps = 500.22, gap2_ps = 500.38, gap3_ps = 500.47, gap4_ps = 500.4, gap5_ps = 500.76, gap6_ps = 500.27, gap7_ps = 500.21, spacing_error_ps = 0.76
- ring at ff_wcs: band = 20, vctrl_v = 0.6407, kvco_mhz_per_v = 179.2, search_runs = 6, frequency_mhz = 250.036, gap0_ps = 499.1, gap1_ps = 500.79, gap2_ps = 500.04, gap3_ps = 500.05, gap4_ps = 499.78, gap5_ps = 499.45, gap6_ps = 500.37, gap7_ps = 499.84, spacing_error_ps = 0.9
- push at ss_cold: band = 24, vctrl_v = 0.5951, kvco_mhz_per_v = 154.6, search_runs = 6, frequency_nominal_mhz = 249.96, frequency_up_mhz = 248.762, frequency_down_mhz = 253.409, shift_up_pct = -0.479, shift_down_pct = 1.38, freq_shift_pct = 1.38
- push at ff_hot_low: band = 9, vctrl_v = 0.5943, kvco_mhz_per_v = 198.4, search_runs = 4, frequency_nominal_mhz = 249.841, frequency_up_mhz = 250.166, frequency_down_mhz = 249.862, shift_up_pct = 0.13, shift_down_pct = 0.008, freq_shift_pct = 0.13
- push at ss_bcs: band = 16, vctrl_v = 0.5921, kvco_mhz_per_v = 170.4, search_runs = 4, frequency_nominal_mhz = 249.796, frequency_up_mhz = 252.437, frequency_down_mhz = 252.195, shift_up_pct = 1.057, shift_down_pct = 0.961, freq_shift_pct = 1.057
- push at ff_wcs: band = 20, vctrl_v = 0.6407, kvco_mhz_per_v = 179.2, search_runs = 6, frequency_nominal_mhz = 250.005, frequency_up_mhz = 249.903, frequency_down_mhz = 250.244, shift_up_pct = -0.041, shift_down_pct = 0.096, freq_shift_pct = 0.096
- delay at ss_cold: band = 24, lock_vctrl_v = 0.5951, ring_mhz = 249.941, kvco_mhz_per_v = 154.6, eye_centre_bit0_ns = 5.4881, clock_pair_delay_ps = 120.7, bench_clock_lag_ps = 4.2, arm_edges = 52, arm_before_min_ui = 0.341, arm_after_min_ui = 0.448, arm_margin_min_ui = 0.341, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 703.4, delay_gap4_ps = 770.2, delay_gap5_ps = 770.8, delay_gap6_ps = 769.7, delay_gap7_ps = 770.6, input_delay_ps = 703.4, lim_step_ps = 156.2, lim_step_spread_ps = 9.2, x_step_ps = 321.3, x_step_spread_ps = 1.9, oneshot_step_ps = 350.4, oneshot_step_spread_ps = 19, stage1_step_ps = 254.2, stage1_step_spread_ps = 37.6, stage2_step_ps = 245.7, stage2_step_spread_ps = 30.6, stage3_step_ps = 251.3, stage3_step_spread_ps = 30.4, d2_step_ps = 364.4, d2_step_spread_ps = 4, chain_spread_ps = 92.6, d2_mean_ps = 1943.5, d2_spread_ps = 107.5
- delay at ff_hot_low: band = 9, lock_vctrl_v = 0.5943, ring_mhz = 249.804, kvco_mhz_per_v = 198.37, eye_centre_bit0_ns = 5.4826, clock_pair_delay_ps = 85.3, bench_clock_lag_ps = 3.4, arm_edges = 52, arm_before_min_ui = 0.454, arm_after_min_ui = 0.38, arm_margin_min_ui = 0.38, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 28, delay_gap3_ps = 694.4, delay_gap4_ps = 743, delay_gap5_ps = 745.9, delay_gap6_ps = 749, delay_gap7_ps = 751.4, input_delay_ps = 694.4, lim_step_ps = 135.8, lim_step_spread_ps = 13.8, x_step_ps = 285.8, x_step_spread_ps = 0.8, oneshot_step_ps = 236.6, oneshot_step_spread_ps = 1.7, stage1_step_ps = 227.6, stage1_step_spread_ps = 21.8, stage2_step_ps = 242.9, stage2_step_spread_ps = 25.1, stage3_step_ps = 261.5, stage3_step_spread_ps = 31.5, chain_spread_ps = 76.8
- delay at ss_bcs: band = 16, lock_vctrl_v = 0.5921, ring_mhz = 249.772, kvco_mhz_per_v = 170.45, eye_centre_bit0_ns = 5.4819, clock_pair_delay_ps = 127.2, bench_clock_lag_ps = 5.1, arm_edges = 52, arm_before_min_ui = 0.281, arm_after_min_ui = 0.492, arm_margin_min_ui = 0.281, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 735.6, delay_gap4_ps = 740.8, delay_gap5_ps = 742.4, delay_gap6_ps = 749.6, delay_gap7_ps = 751.3, input_delay_ps = 735.6, lim_step_ps = 130.7, lim_step_spread_ps = 13.4, x_step_ps = 398, x_step_spread_ps = 1.8, oneshot_step_ps = 362.3, oneshot_step_spread_ps = 25.7, stage1_step_ps = 242.6, stage1_step_spread_ps = 7.7, stage2_step_ps = 248.1, stage2_step_spread_ps = 6.5, stage3_step_ps = 252, stage3_step_spread_ps = 7.9, d2_step_ps = 514.6, d2_step_spread_ps = 26.9, chain_spread_ps = 21.3, d2_mean_ps = 2148.3, d2_spread_ps = 59.5
- delay at ff_wcs: band = 20, lock_vctrl_v = 0.6407, ring_mhz = 250.011, kvco_mhz_per_v = 179.23, eye_centre_bit0_ns = 5.4803, clock_pair_delay_ps = 69.7, bench_clock_lag_ps = 2.3, arm_edges = 52, arm_before_min_ui = 0.536, arm_after_min_ui = 0.337, arm_margin_min_ui = 0.337, one_bit_edges = 23, one_bit_fired = 0, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 740.8, delay_gap4_ps = 754.3, delay_gap5_ps = 754.6, delay_gap6_ps = 753.8, delay_gap7_ps = 753.8, input_delay_ps = 740.8, lim_step_ps = 149, lim_step_spread_ps = 8.4, x_step_ps = 186, x_step_spread_ps = 1.8, oneshot_step_ps = 184.5, oneshot_step_spread_ps = 2.2, stage1_step_ps = 247, stage1_step_spread_ps = 9.5, stage2_step_ps = 246.6, stage2_step_spread_ps = 7.1, stage3_step_ps = 256.7, stage3_step_spread_ps = 3.1, d2_step_ps = 248.8, d2_step_spread_ps = 2.5, chain_spread_ps = 19.1, d2_mean_ps = 1518.6, d2_spread_ps = 26.4
- pfd at ss_cold: band = 24, lock_vctrl_v = 0.5951, ring_mhz = 249.941, q_delay_ps = 240.9, d1_delay_ps = 917.62, d2_calibration_skew_ps = -49.09, baseline_na = 6.458, zero_ps = 14.15, zero_abs_ps = 14.15, gain_ua = 18.517, sign_range_ui = 0.397, monotonic_range_ui = 0.35, wrong_sign_width_ui = 0.121, orphan_d1_lone_ui = 0.82, orphan_d1_doublet_ui = 0.644, orphan_d1_doublet_gap_ps = 220, orphan_d1_net_fc = 2.3219, orphan_d1_charge_pct = 30.58, orphan_d2_lone_ui = 0.768, orphan_d2_doublet_ui = 0.627, orphan_d2_doublet_gap_ps = 222.6, orphan_d2_net_fc = 2.4612, orphan_d2_charge_pct = 34.63, limit_ui = 0.82, orphan_charge_pct = 34.63, masked_ui = 0.001, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 90.71, edge_to_dn_ps = 89.01, edge_to_pump_ps = 90.71, latency_mismatch_ps = 0.63, reset_ps = 185.48, longest_pulse_ui = 0.82
- pfd at ff_hot_low: band = 9, lock_vctrl_v = 0.5943, ring_mhz = 249.804, q_delay_ps = 158.4, d1_delay_ps = 792.82, d2_calibration_skew_ps = -24.73, baseline_na = -1.393, zero_ps = -4.26, zero_abs_ps = 4.26, gain_ua = 48.63, sign_range_ui = 0.452, monotonic_range_ui = 0.249, wrong_sign_width_ui = 0.146, orphan_d1_lone_ui = 0.525, orphan_d1_doublet_ui = 0.485, orphan_d1_doublet_gap_ps = 138.7, orphan_d1_net_fc = -0.7495, orphan_d1_charge_pct = 5.88, orphan_d2_lone_ui = 0.504, orphan_d2_doublet_ui = 0.468, orphan_d2_doublet_gap_ps = 139.2, orphan_d2_net_fc = -0.3882, orphan_d2_charge_pct = 3.17, limit_ui = 0.504, orphan_charge_pct = 5.88, masked_ui = 0.003, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 58.83, edge_to_dn_ps = 57.84, edge_to_pump_ps = 58.83, latency_mismatch_ps = 1.53, reset_ps = 122.84, longest_pulse_ui = 0.875, ref_lead_charge_fc = 3.26, ref_lag_charge_fc = -10.736, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 46.792
- pfd at ss_bcs: band = 16, lock_vctrl_v = 0.5921, ring_mhz = 249.772, q_delay_ps = 242.6, d1_delay_ps = 1113.42, d2_calibration_skew_ps = -239.65, baseline_na = -487.178, zero_ps = 42.65, zero_abs_ps = 42.65, gain_ua = 50.272, sign_range_ui = 0.04, monotonic_range_ui = 0.252, wrong_sign_width_ui = 0.275, orphan_d1_lone_ui = 0.681, orphan_d1_doublet_ui = 0.601, orphan_d1_doublet_gap_ps = 218.2, orphan_d1_net_fc = 3.0026, orphan_d1_charge_pct = 17.55, orphan_d2_lone_ui = 0.617, orphan_d2_doublet_ui = 0.57, orphan_d2_doublet_gap_ps = 221.7, orphan_d2_net_fc = 4.5008, orphan_d2_charge_pct = 29, limit_ui = 0.681, orphan_charge_pct = 29, masked_ui = 0.039, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 170.69, edge_to_dn_ps = 91.18, edge_to_pump_ps = 170.69, latency_mismatch_ps = 3.11, reset_ps = 182.33, longest_pulse_ui = 1.109, ref_lead_charge_fc = 9.66, ref_lag_charge_fc = -3.912, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 45.161
- pfd at ff_wcs: band = 20, lock_vctrl_v = 0.6407, ring_mhz = 250.011, q_delay_ps = 124, d1_delay_ps = 541.65, d2_calibration_skew_ps = 183.26, baseline_na = -9.123, zero_ps = -8.63, zero_abs_ps = 8.63, gain_ua = 17.839, sign_range_ui = 0.456, monotonic_range_ui = 0.399, wrong_sign_width_ui = 0.049, orphan_d1_lone_ui = 0.617, orphan_d1_doublet_ui = 0.502, orphan_d1_doublet_gap_ps = 114.2, orphan_d1_net_fc = -1.0687, orphan_d1_charge_pct = 19.42, orphan_d2_lone_ui = 0.605, orphan_d2_doublet_ui = 0.493, orphan_d2_doublet_gap_ps = 113.6, orphan_d2_net_fc = -0.6794, orphan_d2_charge_pct = 12.6, limit_ui = 0.617, orphan_charge_pct = 19.42, masked_ui = 0.004, qualified_d1_edges = 23, qualified_d2_edges = 22, qualified_count_difference = 1, leading_edges_without_output = 0, edge_to_up_ps = 48.71, edge_to_dn_ps = 48.12, edge_to_pump_ps = 48.71, latency_mismatch_ps = 0.14, reset_ps = 97.48, longest_pulse_ui = 0.96, ref_lead_charge_fc = 0.931, ref_lag_charge_fc = -4.479, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 21.433
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot_low: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = -0.048828

Failed or could not run: push ss_cold: ring_pushing missed; push ss_bcs: ring_pushing missed; delay ss_cold: gap_classes missed; delay ff_hot_low: input_delay missed; delay ff_hot_low: d2_edges missed; delay ff_hot_low: gap_classes missed; delay ss_bcs: arm_margin missed; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_limit missed; pfd ss_cold: pfd_orphan_charge missed; pfd ff_hot_low: pfd_monotonic_range missed; pfd ss_bcs: pfd_edge_to_pump missed; pfd ss_bcs: pfd_zero missed; pfd ss_bcs: pfd_sign_range missed; pfd ss_bcs: pfd_orphan_charge missed; pfd ff_wcs: pfd_orphan_charge missed.
