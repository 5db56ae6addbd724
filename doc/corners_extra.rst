Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-20 19:03 UTC, commit 1474085, schematic; the table was then re-read from that run's saved output with the parser fix that reads signoff sim's shortened figure lines (the run itself reported the four ``pfd`` runs as not run because of the shortened line), no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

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
     - edge_to_pump_ps = 92.15
     - <= 70 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_clear_width
     - clear_width_ps = 119.9
     - <= 80 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 24.65
     - <= 10 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_sign_range
     - sign_range_ui = 0.035
     - >= 0.35 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_monotonic_range
     - monotonic_range_ui = 0.349
     - >= 0.25 UI
     - met
   * - pfd
     - ss_cold
     - pfd_orphan
     - orphan_ui = 0.311
     - <= 0.5 UI
     - met
   * - pfd
     - ff_hot
     - pfd_edge_to_pump
     - edge_to_pump_ps = 59.94
     - <= 70 ps
     - met
   * - pfd
     - ff_hot
     - pfd_clear_width
     - clear_width_ps = 84.85
     - <= 80 ps
     - missed
   * - pfd
     - ff_hot
     - pfd_zero
     - zero_abs_ps = 9.08
     - <= 10 ps
     - met
   * - pfd
     - ff_hot
     - pfd_sign_range
     - sign_range_ui = 0.449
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
     - orphan_ui = 0.402
     - <= 0.5 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 95.64
     - <= 70 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_clear_width
     - clear_width_ps = 122.93
     - <= 80 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_zero
     - zero_abs_ps = 15.2
     - <= 10 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_sign_range
     - sign_range_ui = 0.403
     - >= 0.35 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.354
     - >= 0.25 UI
     - met
   * - pfd
     - ss_bcs
     - pfd_orphan
     - orphan_ui = 0.327
     - <= 0.5 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 68.91
     - <= 70 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_clear_width
     - clear_width_ps = 67.72
     - <= 80 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_zero
     - zero_abs_ps = 17.7
     - <= 10 ps
     - missed
   * - pfd
     - ff_wcs
     - pfd_sign_range
     - sign_range_ui = 0.349
     - >= 0.35 UI
     - missed
   * - pfd
     - ff_wcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.297
     - >= 0.25 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_orphan
     - orphan_ui = 0.38
     - <= 0.5 UI
     - met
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
- pfd at ss_cold: d1_delay_ps = 924.91, d2_calibration_skew_ps = -56.36, baseline_na = 10.331, zero_ps = 24.65, zero_abs_ps = 24.65, gain_ua = 23.464, sign_range_ui = 0.035, monotonic_range_ui = 0.349, wrong_sign_width_ui = 0.05, orphan_d1_ui = -0.253, orphan_d2_ui = 0.311, orphan_ui = 0.311, masked_centre_ui = 0.003, masked_early_ui = -0.005, masked_late_ui = 0.002, masked_ui = 0.005, leading_edges_without_output = 0, edge_to_up_ps = 92.15, edge_to_dn_ps = 70, edge_to_pump_ps = 92.15, reset_ps = 184.74, clear_width_ps = 119.9, clear_width_min_ps = 105.36, clear_release_ps = 22.45, clear_placement_ps = 54.79, edge_to_clear_min_ps = 119.1, ref_lead_charge_fc = 4.32, ref_lag_charge_fc = -2.251, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ff_hot: d1_delay_ps = 798.02, d2_calibration_skew_ps = -29.92, baseline_na = 2.428, zero_ps = -9.08, zero_abs_ps = 9.08, gain_ua = 44.602, sign_range_ui = 0.449, monotonic_range_ui = 0.352, wrong_sign_width_ui = 0.023, orphan_d1_ui = -0.382, orphan_d2_ui = 0.402, orphan_ui = 0.402, masked_centre_ui = 0.001, masked_early_ui = 0.001, masked_late_ui = 0, masked_ui = 0.001, leading_edges_without_output = 0, edge_to_up_ps = 59.94, edge_to_dn_ps = 46.09, edge_to_pump_ps = 59.94, reset_ps = 125.03, clear_width_ps = 84.85, clear_width_min_ps = 74.63, clear_release_ps = 22.33, clear_placement_ps = 36.33, edge_to_clear_min_ps = 174.85, ref_lead_charge_fc = 2.978, ref_lag_charge_fc = -10.056, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ss_bcs: d1_delay_ps = 1121.1, d2_calibration_skew_ps = -247.28, baseline_na = 17.324, zero_ps = 15.2, zero_abs_ps = 15.2, gain_ua = 45.595, sign_range_ui = 0.403, monotonic_range_ui = 0.354, wrong_sign_width_ui = 0.076, orphan_d1_ui = -0.262, orphan_d2_ui = 0.327, orphan_ui = 0.327, masked_centre_ui = 0.002, masked_early_ui = -0.003, masked_late_ui = -0.002, masked_ui = 0.003, leading_edges_without_output = 0, edge_to_up_ps = 95.64, edge_to_dn_ps = 73.22, edge_to_pump_ps = 95.64, reset_ps = 183.44, clear_width_ps = 122.93, clear_width_min_ps = 108.31, clear_release_ps = 26.42, clear_placement_ps = 55.12, edge_to_clear_min_ps = 112.33, ref_lead_charge_fc = 8.531, ref_lag_charge_fc = -4.791, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ff_wcs: d1_delay_ps = 545.4, d2_calibration_skew_ps = 179.95, baseline_na = -6.13, zero_ps = -17.7, zero_abs_ps = 17.7, gain_ua = 23.801, sign_range_ui = 0.349, monotonic_range_ui = 0.297, wrong_sign_width_ui = 0.103, orphan_d1_ui = -0.37, orphan_d2_ui = 0.38, orphan_ui = 0.38, masked_centre_ui = 0.001, masked_early_ui = 0.002, masked_late_ui = 0.001, masked_ui = 0.002, leading_edges_without_output = 1, edge_to_up_ps = 68.91, edge_to_dn_ps = 39.23, edge_to_pump_ps = 68.91, reset_ps = 96.97, clear_width_ps = 67.72, clear_width_min_ps = 58.71, clear_release_ps = 17.72, clear_placement_ps = 31.79, edge_to_clear_min_ps = 184.51, ref_lead_charge_fc = 1.161, ref_lag_charge_fc = -4.564, ref_up_pulses = 7, ref_dn_pulses = 7
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = 0.048828

Failed or could not run: push ss_cold: ring_pushing missed; push ss_bcs: ring_pushing missed; delay ss_cold: input_delay missed; delay ff_hot: could not run; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_clear_width missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_sign_range missed; pfd ff_hot: pfd_clear_width missed; pfd ss_bcs: pfd_edge_to_pump missed; pfd ss_bcs: pfd_clear_width missed; pfd ss_bcs: pfd_zero missed; pfd ff_wcs: pfd_zero missed; pfd ff_wcs: pfd_sign_range missed.
