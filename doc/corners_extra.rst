Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-20 08:44 UTC, commit 4fcf87d, schematic, no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

Corners: ss_cold (ss, 1.14 V, -40 C, wcs passives); ff_hot (ff, 1.14 V, 125 C, bcs passives); ss_bcs (ss, 1.14 V, 125 C, bcs passives); ff_wcs (ff, 1.26 V, -40 C, wcs passives).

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
     - spacing_error_ps = 0.42
     - <= 35 ps
     - met
   * - ring
     - ff_hot
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.31
     - <= 35 ps
     - met
   * - ring
     - ss_bcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.31
     - <= 35 ps
     - met
   * - ring
     - ff_wcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.47
     - <= 35 ps
     - met
   * - push
     - ss_cold
     - ring_pushing
     - freq_shift_pct = 1.905
     - <= 1 %
     - missed
   * - push
     - ff_hot
     - ring_pushing
     - freq_shift_pct = 0.744
     - <= 1 %
     - met
   * - push
     - ss_bcs
     - ring_pushing
     - freq_shift_pct = 2.071
     - <= 1 %
     - missed
   * - push
     - ff_wcs
     - ring_pushing
     - freq_shift_pct = 0.708
     - <= 1 %
     - met
   * - delay
     - ss_cold
     - input_delay
     - input_delay_ps = 668.7
     - >= 700 and <= 800 ps
     - missed
   * - delay
     - ff_hot
     - all
     - 
     - 
     - could not run: delay ff_hot: the command of bench delay exited with 1: delay bench failed: 28 of 28 qualified edges did not reach D2; see build/signoff/corners_extra/delay.ff_hot/spec/delay/ff_hot/command.log
   * - delay
     - ss_bcs
     - input_delay
     - input_delay_ps = 730.3
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ff_wcs
     - input_delay
     - input_delay_ps = 741.7
     - >= 700 and <= 800 ps
     - met
   * - pfd
     - ss_cold
     - pfd_edge_to_pump
     - edge_to_pump_ps = 78.86
     - <= 70 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_clear_width
     - clear_width_ps = 88.66
     - <= 80 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 32.4
     - <= 10 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_sign_range
     - sign_range_ui = 0.034
     - >= 0.35 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_monotonic_range
     - monotonic_range_ui = 0.249
     - >= 0.25 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_orphan
     - orphan_ui = 0.869
     - <= 0.5 UI
     - missed
   * - pfd
     - ff_hot
     - pfd_edge_to_pump
     - edge_to_pump_ps = 56.4
     - <= 70 ps
     - met
   * - pfd
     - ff_hot
     - pfd_clear_width
     - clear_width_ps = 68.86
     - <= 80 ps
     - met
   * - pfd
     - ff_hot
     - pfd_zero
     - zero_abs_ps = 7.41
     - <= 10 ps
     - met
   * - pfd
     - ff_hot
     - pfd_sign_range
     - sign_range_ui = 0.403
     - >= 0.35 UI
     - met
   * - pfd
     - ff_hot
     - pfd_monotonic_range
     - monotonic_range_ui = 0.352
     - >= 0.25 UI
     - met
   * - pfd
     - ff_hot
     - pfd_orphan
     - orphan_ui = 0.474
     - <= 0.5 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 81.41
     - <= 70 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_clear_width
     - clear_width_ps = 88.52
     - <= 80 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_zero
     - zero_abs_ps = 14.63
     - <= 10 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_sign_range
     - sign_range_ui = 0.402
     - >= 0.35 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.251
     - >= 0.25 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_orphan
     - orphan_ui = 0.597
     - <= 0.5 UI
     - missed
   * - pfd
     - ff_wcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 44.97
     - <= 70 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_clear_width
     - clear_width_ps = 52.16
     - <= 80 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_zero
     - zero_abs_ps = 10.57
     - <= 10 ps
     - missed
   * - pfd
     - ff_wcs
     - pfd_sign_range
     - sign_range_ui = 0.449
     - >= 0.35 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.401
     - >= 0.25 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_orphan
     - orphan_ui = 0.966
     - <= 0.5 UI
     - missed
   * - offset
     - ss_cold
     - sampler_offset (mismatch row, run without)
     - offset_mv = 0.048828
     - <= 30 mV
     - met
   * - offset
     - ff_hot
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

- ring at ss_cold: band = 24, vctrl_v = 0.5755, kvco_mhz_per_v = 168.9, search_runs = 4, frequency_mhz = 250.12, gap0_ps = 499.89, gap1_ps = 499.58, gap2_ps = 499.73, gap3_ps = 499.65, gap4_ps = 499.89, gap5_ps = 499.65, gap6_ps = 499.89, gap7_ps = 499.76, spacing_error_ps = 0.42
- ring at ff_hot: band = 10, vctrl_v = 0.5951, kvco_mhz_per_v = 214.5, search_runs = 4, frequency_mhz = 249.91, gap0_ps = 500.31, gap1_ps = 500.04, gap2_ps = 500.24, gap3_ps = 499.99, gap4_ps = 500.21, gap5_ps = 500.1, gap6_ps = 500.18, gap7_ps = 500.31, spacing_error_ps = 0.31
- ring at ss_bcs: band = 14, vctrl_v = 0.6044, kvco_mhz_per_v = 186.2, search_runs = 4, frequency_mhz = 249.89, gap0_ps = 500.28, gap1_ps = 500.31, gap2_ps = 500.25, gap3_ps = 500.26, gap4_ps = 499.79, gap5_ps = 500.23, gap6_ps = 500.3, gap7_ps = 500.3, spacing_error_ps = 0.31
- ring at ff_wcs: band = 20, vctrl_v = 0.6477, kvco_mhz_per_v = 195.7, search_runs = 4, frequency_mhz = 250.07, gap0_ps = 499.67, gap1_ps = 499.81, gap2_ps = 499.87, gap3_ps = 499.75, gap4_ps = 500.28, gap5_ps = 499.53, gap6_ps = 499.98, gap7_ps = 499.91, spacing_error_ps = 0.47
- push at ss_cold: band = 24, vctrl_v = 0.5755, kvco_mhz_per_v = 168.9, search_runs = 4, frequency_nominal_mhz = 250.13, frequency_up_mhz = 247.71, frequency_down_mhz = 254.89, shift_up_pct = -0.966, shift_down_pct = 1.905, freq_shift_pct = 1.905
- push at ff_hot: band = 10, vctrl_v = 0.5951, kvco_mhz_per_v = 214.5, search_runs = 4, frequency_nominal_mhz = 249.84, frequency_up_mhz = 249.19, frequency_down_mhz = 251.7, shift_up_pct = -0.262, shift_down_pct = 0.744, freq_shift_pct = 0.744
- push at ss_bcs: band = 14, vctrl_v = 0.6044, kvco_mhz_per_v = 186.2, search_runs = 4, frequency_nominal_mhz = 249.82, frequency_up_mhz = 247.93, frequency_down_mhz = 254.99, shift_up_pct = -0.758, shift_down_pct = 2.071, freq_shift_pct = 2.071
- push at ff_wcs: band = 20, vctrl_v = 0.6477, kvco_mhz_per_v = 195.7, search_runs = 4, frequency_nominal_mhz = 250.06, frequency_up_mhz = 248.39, frequency_down_mhz = 251.83, shift_up_pct = -0.669, shift_down_pct = 0.708, freq_shift_pct = 0.708
- delay at ss_cold: band = 24, lock_vctrl_v = 0.5755, ring_mhz = 250.14, kvco_mhz_per_v = 168.85, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 668.7, delay_gap4_ps = 754.2, delay_gap5_ps = 758.6, delay_gap6_ps = 760.5, delay_gap7_ps = 759.8, input_delay_ps = 668.7, oneshot_step_ps = 794, oneshot_step_spread_ps = 11.4, stage1_step_ps = 248, stage1_step_spread_ps = 40.2, stage2_step_ps = 242, stage2_step_spread_ps = 31.1, stage3_step_ps = 242.1, stage3_step_spread_ps = 38.7, d2_step_ps = 362, d2_step_spread_ps = 7.1, chain_spread_ps = 106.1, d2_mean_ps = 1888.1, d2_spread_ps = 118.4
- delay at ff_hot: nothing
- delay at ss_bcs: band = 14, lock_vctrl_v = 0.6044, ring_mhz = 249.89, kvco_mhz_per_v = 186.23, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 730.3, delay_gap4_ps = 747.5, delay_gap5_ps = 748.4, delay_gap6_ps = 749.2, delay_gap7_ps = 749.1, input_delay_ps = 730.3, oneshot_step_ps = 858.5, oneshot_step_spread_ps = 11.5, stage1_step_ps = 245, stage1_step_spread_ps = 8.3, stage2_step_ps = 248.9, stage2_step_spread_ps = 12.1, stage3_step_ps = 249.3, stage3_step_spread_ps = 10, d2_step_ps = 478, d2_step_spread_ps = 5.8, chain_spread_ps = 30.3, d2_mean_ps = 2079.7, d2_spread_ps = 42.4
- delay at ff_wcs: band = 20, lock_vctrl_v = 0.6477, ring_mhz = 250.05, kvco_mhz_per_v = 195.69, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 741.7, delay_gap4_ps = 754.5, delay_gap5_ps = 754.7, delay_gap6_ps = 754.6, delay_gap7_ps = 754.9, input_delay_ps = 741.7, oneshot_step_ps = 502.6, oneshot_step_spread_ps = 9.1, stage1_step_ps = 252.8, stage1_step_spread_ps = 7.7, stage2_step_ps = 247.8, stage2_step_spread_ps = 8.9, stage3_step_ps = 250.3, stage3_step_spread_ps = 7, d2_step_ps = 246.9, d2_step_spread_ps = 3.4, chain_spread_ps = 23.6, d2_mean_ps = 1500.5, d2_spread_ps = 29.8
- pfd at ss_cold: d1_delay_ps = 906.09, d2_calibration_skew_ps = -37.48, baseline_na = -1.208, zero_ps = 32.4, zero_abs_ps = 32.4, gain_ua = 24.586, sign_range_ui = 0.034, monotonic_range_ui = 0.249, wrong_sign_width_ui = 0.099, orphan_d1_ui = -0.583, orphan_d2_ui = -0.869, orphan_ui = 0.869, masked_ui = 0.005, leading_edges_without_output = 0, edge_to_up_ps = 78.86, edge_to_dn_ps = 69.48, edge_to_pump_ps = 78.86, reset_ps = 185.53, clear_width_ps = 88.66, clear_width_min_ps = 56.97, clear_release_ps = 30.64, clear_placement_ps = 69.11, edge_to_clear_min_ps = 127.77, ref_lead_charge_fc = 4.299, ref_lag_charge_fc = -2.337, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 22.144
- pfd at ff_hot: d1_delay_ps = 785.89, d2_calibration_skew_ps = -17.79, baseline_na = -59.691, zero_ps = -7.41, zero_abs_ps = 7.41, gain_ua = 44.645, sign_range_ui = 0.403, monotonic_range_ui = 0.352, wrong_sign_width_ui = 0.074, orphan_d1_ui = -0.439, orphan_d2_ui = 0.474, orphan_ui = 0.474, masked_ui = 0.026, leading_edges_without_output = 0, edge_to_up_ps = 56.4, edge_to_dn_ps = 45.54, edge_to_pump_ps = 56.4, reset_ps = 123.72, clear_width_ps = 68.86, clear_width_min_ps = 53.31, clear_release_ps = 31.74, clear_placement_ps = 50.89, edge_to_clear_min_ps = 166.59, ref_lead_charge_fc = 2.973, ref_lag_charge_fc = -10.056, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 43.561
- pfd at ss_bcs: d1_delay_ps = 1102, d2_calibration_skew_ps = -228.21, baseline_na = -5.224, zero_ps = 14.63, zero_abs_ps = 14.63, gain_ua = 48.019, sign_range_ui = 0.402, monotonic_range_ui = 0.251, wrong_sign_width_ui = 0.075, orphan_d1_ui = -0.597, orphan_d2_ui = 0.526, orphan_ui = 0.597, masked_ui = 1.685, leading_edges_without_output = 0, edge_to_up_ps = 81.41, edge_to_dn_ps = 72.04, edge_to_pump_ps = 81.41, reset_ps = 187.8, clear_width_ps = 88.52, clear_width_min_ps = 33.88, clear_release_ps = 38.15, clear_placement_ps = 58.17, edge_to_clear_min_ps = 135.47, ref_lead_charge_fc = 8.505, ref_lag_charge_fc = -4.861, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 44.472
- pfd at ff_wcs: d1_delay_ps = 534.78, d2_calibration_skew_ps = 190.17, baseline_na = -54.929, zero_ps = -10.57, zero_abs_ps = 10.57, gain_ua = 23.977, sign_range_ui = 0.449, monotonic_range_ui = 0.401, wrong_sign_width_ui = 0.025, orphan_d1_ui = -0.771, orphan_d2_ui = 0.966, orphan_ui = 0.966, masked_ui = 0.023, leading_edges_without_output = 0, edge_to_up_ps = 44.97, edge_to_dn_ps = 38.03, edge_to_pump_ps = 44.97, reset_ps = 96.84, clear_width_ps = 52.16, clear_width_min_ps = 39.15, clear_release_ps = 21.97, clear_placement_ps = 43.23, edge_to_clear_min_ps = 181.58, ref_lead_charge_fc = 1.152, ref_lag_charge_fc = -4.55, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 22.205
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = 0.048828

Failed or could not run: push ss_cold: ring_pushing missed; push ss_bcs: ring_pushing missed; delay ss_cold: input_delay missed; delay ff_hot: could not run; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_clear_width missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_sign_range missed; pfd ss_cold: pfd_monotonic_range missed; pfd ss_cold: pfd_orphan missed; pfd ss_bcs: pfd_edge_to_pump missed; pfd ss_bcs: pfd_clear_width missed; pfd ss_bcs: pfd_zero missed; pfd ss_bcs: pfd_orphan missed; pfd ff_wcs: pfd_zero missed; pfd ff_wcs: pfd_orphan missed.
