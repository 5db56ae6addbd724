Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-21 21:12 UTC, commit 5762588, the ring stage extracted from its layout in the benches that hold it (ring, push, delay) and every other block schematic, no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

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
     - spacing_error_ps = 0.65
     - <= 35 ps
     - met
   * - ring
     - ff_hot
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.6
     - <= 35 ps
     - met
   * - ring
     - ss_bcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 1.19
     - <= 35 ps
     - met
   * - ring
     - ff_wcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 1.44
     - <= 35 ps
     - met
   * - push
     - ss_cold
     - ring_pushing
     - freq_shift_pct = 1.927
     - <= 1 %
     - missed
   * - push
     - ff_hot
     - ring_pushing
     - freq_shift_pct = 0.767
     - <= 1 %
     - met
   * - push
     - ss_bcs
     - ring_pushing
     - freq_shift_pct = 1.877
     - <= 1 %
     - missed
   * - push
     - ff_wcs
     - ring_pushing
     - freq_shift_pct = 0.651
     - <= 1 %
     - met
   * - delay
     - ss_cold
     - input_delay
     - input_delay_ps = 670.2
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
     - input_delay_ps = 730.5
     - >= 700 and <= 800 ps
     - met
   * - delay
     - ff_wcs
     - input_delay
     - input_delay_ps = 737.8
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
     - clear_width_ps = 119.76
     - <= 80 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 24.72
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
     - edge_to_pump_ps = 59.93
     - <= 70 ps
     - met
   * - pfd
     - ff_hot
     - pfd_clear_width
     - clear_width_ps = 84.84
     - <= 80 ps
     - missed
   * - pfd
     - ff_hot
     - pfd_zero
     - zero_abs_ps = 9.06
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
     - clear_width_ps = 122.01
     - <= 80 ps
     - missed
   * - pfd
     - ss_bcs
     - pfd_zero
     - zero_abs_ps = 15.13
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
     - edge_to_pump_ps = 66.78
     - <= 70 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_clear_width
     - clear_width_ps = 67.71
     - <= 80 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_zero
     - zero_abs_ps = 17.2
     - <= 10 ps
     - missed
   * - pfd
     - ff_wcs
     - pfd_sign_range
     - sign_range_ui = 0.348
     - >= 0.35 UI
     - missed
   * - pfd
     - ff_wcs
     - pfd_monotonic_range
     - monotonic_range_ui = 0.299
     - >= 0.25 UI
     - met
   * - pfd
     - ff_wcs
     - pfd_orphan
     - orphan_ui = 0.379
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

- ring at ss_cold: band = 25, vctrl_v = 0.5952, kvco_mhz_per_v = 163.5, search_runs = 6, frequency_mhz = 250.03, gap0_ps = 500.22, gap1_ps = 499.35, gap2_ps = 499.87, gap3_ps = 500.2, gap4_ps = 499.98, gap5_ps = 499.96, gap6_ps = 499.99, gap7_ps = 499.95, spacing_error_ps = 0.65
- ring at ff_hot: band = 11, vctrl_v = 0.5931, kvco_mhz_per_v = 210.1, search_runs = 5, frequency_mhz = 249.82, gap0_ps = 500.25, gap1_ps = 500.28, gap2_ps = 500.6, gap3_ps = 500.24, gap4_ps = 500.16, gap5_ps = 500.23, gap6_ps = 500.59, gap7_ps = 500.51, spacing_error_ps = 0.6
- ring at ss_bcs: band = 16, vctrl_v = 0.5714, kvco_mhz_per_v = 178.5, search_runs = 4, frequency_mhz = 250.03, gap0_ps = 500.04, gap1_ps = 498.81, gap2_ps = 499.95, gap3_ps = 500.12, gap4_ps = 500.13, gap5_ps = 500.14, gap6_ps = 500.22, gap7_ps = 500.06, spacing_error_ps = 1.19
- ring at ff_wcs: band = 22, vctrl_v = 0.632, kvco_mhz_per_v = 189.9, search_runs = 6, frequency_mhz = 250.05, gap0_ps = 499.55, gap1_ps = 498.56, gap2_ps = 499.97, gap3_ps = 501.27, gap4_ps = 500.15, gap5_ps = 499.81, gap6_ps = 500.28, gap7_ps = 499.64, spacing_error_ps = 1.44
- push at ss_cold: band = 25, vctrl_v = 0.5952, kvco_mhz_per_v = 163.5, search_runs = 6, frequency_nominal_mhz = 250.02, frequency_up_mhz = 247.65, frequency_down_mhz = 254.84, shift_up_pct = -0.952, shift_down_pct = 1.927, freq_shift_pct = 1.927
- push at ff_hot: band = 11, vctrl_v = 0.5931, kvco_mhz_per_v = 210.1, search_runs = 5, frequency_nominal_mhz = 249.81, frequency_up_mhz = 248.66, frequency_down_mhz = 251.73, shift_up_pct = -0.461, shift_down_pct = 0.767, freq_shift_pct = 0.767
- push at ss_bcs: band = 16, vctrl_v = 0.5714, kvco_mhz_per_v = 178.5, search_runs = 4, frequency_nominal_mhz = 249.9, frequency_up_mhz = 248.21, frequency_down_mhz = 254.59, shift_up_pct = -0.679, shift_down_pct = 1.877, freq_shift_pct = 1.877
- push at ff_wcs: band = 22, vctrl_v = 0.632, kvco_mhz_per_v = 189.9, search_runs = 6, frequency_nominal_mhz = 250.02, frequency_up_mhz = 248.48, frequency_down_mhz = 251.65, shift_up_pct = -0.616, shift_down_pct = 0.651, freq_shift_pct = 0.651
- delay at ss_cold: band = 25, lock_vctrl_v = 0.5952, ring_mhz = 250.03, kvco_mhz_per_v = 163.46, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 670.2, delay_gap4_ps = 751.7, delay_gap5_ps = 756, delay_gap6_ps = 757.5, delay_gap7_ps = 756.8, input_delay_ps = 670.2, oneshot_step_ps = 793.7, oneshot_step_spread_ps = 11.2, stage1_step_ps = 244.7, stage1_step_spread_ps = 37.8, stage2_step_ps = 242.8, stage2_step_spread_ps = 31.4, stage3_step_ps = 243, stage3_step_spread_ps = 39.6, d2_step_ps = 361.5, d2_step_spread_ps = 7.2, chain_spread_ps = 107.2, d2_mean_ps = 1885.7, d2_spread_ps = 119.7
- delay at ff_hot: nothing
- delay at ss_bcs: band = 16, lock_vctrl_v = 0.5714, ring_mhz = 249.98, kvco_mhz_per_v = 178.48, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 730.5, delay_gap4_ps = 745.1, delay_gap5_ps = 745.8, delay_gap6_ps = 746.6, delay_gap7_ps = 746.4, input_delay_ps = 730.5, oneshot_step_ps = 857.9, oneshot_step_spread_ps = 11.5, stage1_step_ps = 242.6, stage1_step_spread_ps = 7.1, stage2_step_ps = 248.9, stage2_step_spread_ps = 10.1, stage3_step_ps = 250, stage3_step_spread_ps = 8.7, d2_step_ps = 476.3, d2_step_spread_ps = 5.8, chain_spread_ps = 25.8, d2_mean_ps = 2075.7, d2_spread_ps = 38.4
- delay at ff_wcs: band = 22, lock_vctrl_v = 0.632, ring_mhz = 250.01, kvco_mhz_per_v = 189.93, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 737.8, delay_gap4_ps = 748.9, delay_gap5_ps = 749.1, delay_gap6_ps = 749.1, delay_gap7_ps = 749.3, input_delay_ps = 737.8, oneshot_step_ps = 502.5, oneshot_step_spread_ps = 9.1, stage1_step_ps = 247, stage1_step_spread_ps = 6.5, stage2_step_ps = 248.1, stage2_step_spread_ps = 7.5, stage3_step_ps = 250.7, stage3_step_spread_ps = 6.1, d2_step_ps = 248.2, d2_step_spread_ps = 3.5, chain_spread_ps = 20, d2_mean_ps = 1496.5, d2_spread_ps = 27.4
- pfd at ss_cold: d1_delay_ps = 924.91, d2_calibration_skew_ps = -56.36, baseline_na = 10.411, zero_ps = 24.72, zero_abs_ps = 24.72, gain_ua = 23.467, sign_range_ui = 0.035, monotonic_range_ui = 0.349, wrong_sign_width_ui = 0.05, orphan_d1_ui = -0.252, orphan_d2_ui = 0.311, orphan_ui = 0.311, masked_centre_ui = 0.003, masked_early_ui = -0.005, masked_late_ui = 0.002, masked_ui = 0.005, leading_edges_without_output = 0, edge_to_up_ps = 92.15, edge_to_dn_ps = 70.09, edge_to_pump_ps = 92.15, reset_ps = 184.74, clear_width_ps = 119.76, clear_width_min_ps = 105.36, clear_release_ps = 22.45, clear_placement_ps = 54.78, edge_to_clear_min_ps = 119.09, ref_lead_charge_fc = 4.321, ref_lag_charge_fc = -2.251, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ff_hot: d1_delay_ps = 798.02, d2_calibration_skew_ps = -29.92, baseline_na = 2.424, zero_ps = -9.06, zero_abs_ps = 9.06, gain_ua = 44.601, sign_range_ui = 0.449, monotonic_range_ui = 0.352, wrong_sign_width_ui = 0.023, orphan_d1_ui = -0.382, orphan_d2_ui = 0.402, orphan_ui = 0.402, masked_centre_ui = 0.001, masked_early_ui = 0.001, masked_late_ui = 0, masked_ui = 0.001, leading_edges_without_output = 0, edge_to_up_ps = 59.93, edge_to_dn_ps = 46.09, edge_to_pump_ps = 59.93, reset_ps = 125.03, clear_width_ps = 84.84, clear_width_min_ps = 74.63, clear_release_ps = 22.38, clear_placement_ps = 36.33, edge_to_clear_min_ps = 174.87, ref_lead_charge_fc = 2.979, ref_lag_charge_fc = -10.056, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ss_bcs: d1_delay_ps = 1121.1, d2_calibration_skew_ps = -247.28, baseline_na = 17.938, zero_ps = 15.13, zero_abs_ps = 15.13, gain_ua = 45.546, sign_range_ui = 0.403, monotonic_range_ui = 0.354, wrong_sign_width_ui = 0.076, orphan_d1_ui = -0.259, orphan_d2_ui = 0.327, orphan_ui = 0.327, masked_centre_ui = 0.002, masked_early_ui = -0.003, masked_late_ui = -0.002, masked_ui = 0.003, leading_edges_without_output = 0, edge_to_up_ps = 95.64, edge_to_dn_ps = 73.27, edge_to_pump_ps = 95.64, reset_ps = 182.74, clear_width_ps = 122.01, clear_width_min_ps = 108.3, clear_release_ps = 26.26, clear_placement_ps = 55.11, edge_to_clear_min_ps = 112.32, ref_lead_charge_fc = 8.532, ref_lag_charge_fc = -4.792, ref_up_pulses = 7, ref_dn_pulses = 7
- pfd at ff_wcs: d1_delay_ps = 544.47, d2_calibration_skew_ps = 180.43, baseline_na = -7.487, zero_ps = -17.2, zero_abs_ps = 17.2, gain_ua = 23.906, sign_range_ui = 0.348, monotonic_range_ui = 0.299, wrong_sign_width_ui = 0.103, orphan_d1_ui = -0.369, orphan_d2_ui = 0.379, orphan_ui = 0.379, masked_centre_ui = 0.001, masked_early_ui = 0.002, masked_late_ui = 0.001, masked_ui = 0.002, leading_edges_without_output = 1, edge_to_up_ps = 66.78, edge_to_dn_ps = 39.07, edge_to_pump_ps = 66.78, reset_ps = 96.93, clear_width_ps = 67.71, clear_width_min_ps = 58.78, clear_release_ps = 17.7, clear_placement_ps = 31.77, edge_to_clear_min_ps = 184.63, ref_lead_charge_fc = 1.16, ref_lag_charge_fc = -4.563, ref_up_pulses = 7, ref_dn_pulses = 7
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = -0.048828

Failed or could not run: push ss_cold: ring_pushing missed; push ss_bcs: ring_pushing missed; delay ss_cold: input_delay missed; delay ff_hot: could not run; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_clear_width missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_sign_range missed; pfd ff_hot: pfd_clear_width missed; pfd ss_bcs: pfd_edge_to_pump missed; pfd ss_bcs: pfd_clear_width missed; pfd ss_bcs: pfd_zero missed; pfd ff_wcs: pfd_zero missed; pfd ff_wcs: pfd_sign_range missed.
