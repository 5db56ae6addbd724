Crossed corners
===============

Made by ``make corners-extra`` (``benches/corners_extra.py``) on 2026-12-20 06:34 UTC, commit 94eb20c with analog/ edited, schematic, no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by ``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.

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
     - spacing_error_ps = 1.01
     - <= 35 ps
     - met
   * - ring
     - ff_hot
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.3
     - <= 35 ps
     - met
   * - ring
     - ss_bcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 1.02
     - <= 35 ps
     - met
   * - ring
     - ff_wcs
     - spacing_error (mismatch row, run without)
     - spacing_error_ps = 0.48
     - <= 35 ps
     - met
   * - push
     - ss_cold
     - ring_pushing
     - freq_shift_pct = 0.477
     - <= 1 %
     - met
   * - push
     - ff_hot
     - ring_pushing
     - freq_shift_pct = 0.469
     - <= 1 %
     - met
   * - push
     - ss_bcs
     - ring_pushing
     - freq_shift_pct = 0.263
     - <= 1 %
     - met
   * - push
     - ff_wcs
     - ring_pushing
     - freq_shift_pct = 0.095
     - <= 1 %
     - met
   * - delay
     - ss_cold
     - all
     - 
     - 
     - could not run: delay ss_cold: the command of bench delay exited with 1: delay bench failed: 7 of 28 qualified edges did not reach D2; see build/signoff/corners_extra/delay.ss_cold/spec/delay/ss_cold/command.log
   * - delay
     - ff_hot
     - all
     - 
     - 
     - could not run: delay ff_hot: the command of bench delay exited with 1: delay bench failed: no measured edge in gap class 6; see build/signoff/corners_extra/delay.ff_hot/spec/delay/ff_hot/command.log
   * - delay
     - ss_bcs
     - input_delay
     - input_delay_ps = 515.6
     - >= 700 and <= 800 ps
     - missed
   * - delay
     - ff_wcs
     - input_delay
     - input_delay_ps = 575.3
     - >= 700 and <= 800 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_edge_to_pump
     - edge_to_pump_ps = 82.42
     - <= 70 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_clear_width
     - clear_width_ps = 89.22
     - <= 80 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_zero
     - zero_abs_ps = 34.56
     - <= 10 ps
     - missed
   * - pfd
     - ss_cold
     - pfd_sign_range
     - sign_range_ui = 0.038
     - >= 0.35 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_monotonic_range
     - monotonic_range_ui = 0.245
     - >= 0.25 UI
     - missed
   * - pfd
     - ss_cold
     - pfd_orphan
     - orphan_ui = 0.816
     - <= 0.5 UI
     - missed
   * - pfd
     - ff_hot
     - pfd_edge_to_pump
     - edge_to_pump_ps = 70.94
     - <= 70 ps
     - missed
   * - pfd
     - ff_hot
     - pfd_clear_width
     - clear_width_ps = 62.02
     - <= 80 ps
     - met
   * - pfd
     - ff_hot
     - pfd_zero
     - zero_abs_ps = 10.31
     - <= 10 ps
     - missed
   * - pfd
     - ff_hot
     - pfd_sign_range
     - sign_range_ui = 0.447
     - >= 0.35 UI
     - met
   * - pfd
     - ff_hot
     - pfd_monotonic_range
     - monotonic_range_ui = 0.406
     - >= 0.25 UI
     - met
   * - pfd
     - ff_hot
     - pfd_orphan
     - orphan_ui = 0.447
     - <= 0.5 UI
     - met
   * - pfd
     - ss_bcs
     - all
     - 
     - 
     - could not run: pfd ss_bcs: the command of bench pfd exited with 1: pfd bench failed: timing: group 10: 1 UP and 0 DN pulses for a pair; see build/signoff/corners_extra/pfd.ss_bcs/spec/pfd/ss_bcs/command.log
   * - pfd
     - ff_wcs
     - pfd_edge_to_pump
     - edge_to_pump_ps = 54.62
     - <= 70 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_clear_width
     - clear_width_ps = 49.7
     - <= 80 ps
     - met
   * - pfd
     - ff_wcs
     - pfd_zero
     - zero_abs_ps = 18.56
     - <= 10 ps
     - missed
   * - pfd
     - ff_wcs
     - pfd_sign_range
     - sign_range_ui = 0.446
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
     - orphan_ui = 0.445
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

- ring at ss_cold: band = 25, vctrl_v = 0.5842, kvco_mhz_per_v = 168.4, search_runs = 5, frequency_mhz = 249.86, gap0_ps = 500.26, gap1_ps = 500.31, gap2_ps = 500.13, gap3_ps = 500.01, gap4_ps = 500.1, gap5_ps = 500.1, gap6_ps = 501.01, gap7_ps = 500.39, spacing_error_ps = 1.01
- ring at ff_hot: band = 11, vctrl_v = 0.5902, kvco_mhz_per_v = 138.9, search_runs = 4, frequency_mhz = 250, gap0_ps = 500.1, gap1_ps = 500, gap2_ps = 499.97, gap3_ps = 499.96, gap4_ps = 499.92, gap5_ps = 499.91, gap6_ps = 499.89, gap7_ps = 500.3, spacing_error_ps = 0.3
- ring at ss_bcs: band = 12, vctrl_v = 0.6009, kvco_mhz_per_v = 132.8, search_runs = 4, frequency_mhz = 249.87, gap0_ps = 500.2, gap1_ps = 500.09, gap2_ps = 499.89, gap3_ps = 500.04, gap4_ps = 500.03, gap5_ps = 501.02, gap6_ps = 500.51, gap7_ps = 500.25, spacing_error_ps = 1.02
- ring at ff_wcs: band = 21, vctrl_v = 0.6455, kvco_mhz_per_v = 168, search_runs = 5, frequency_mhz = 249.84, gap0_ps = 500.31, gap1_ps = 500.34, gap2_ps = 500.25, gap3_ps = 500.48, gap4_ps = 500.19, gap5_ps = 500.45, gap6_ps = 500.16, gap7_ps = 500.46, spacing_error_ps = 0.48
- push at ss_cold: band = 25, vctrl_v = 0.5842, kvco_mhz_per_v = 168.4, search_runs = 5, frequency_nominal_mhz = 249.88, frequency_up_mhz = 250.78, frequency_down_mhz = 248.69, shift_up_pct = 0.363, shift_down_pct = -0.477, freq_shift_pct = 0.477
- push at ff_hot: band = 11, vctrl_v = 0.5902, kvco_mhz_per_v = 138.9, search_runs = 4, frequency_nominal_mhz = 249.97, frequency_up_mhz = 248.95, frequency_down_mhz = 251.15, shift_up_pct = -0.409, shift_down_pct = 0.469, freq_shift_pct = 0.469
- push at ss_bcs: band = 12, vctrl_v = 0.6009, kvco_mhz_per_v = 132.8, search_runs = 4, frequency_nominal_mhz = 249.89, frequency_up_mhz = 249.7, frequency_down_mhz = 249.23, shift_up_pct = -0.074, shift_down_pct = -0.263, freq_shift_pct = 0.263
- push at ff_wcs: band = 21, vctrl_v = 0.6455, kvco_mhz_per_v = 168, search_runs = 5, frequency_nominal_mhz = 249.82, frequency_up_mhz = 249.59, frequency_down_mhz = 250.06, shift_up_pct = -0.092, shift_down_pct = 0.095, freq_shift_pct = 0.095
- delay at ss_cold: nothing
- delay at ff_hot: nothing
- delay at ss_bcs: band = 12, lock_vctrl_v = 0.6009, ring_mhz = 249.61, kvco_mhz_per_v = 132.81, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 515.6, delay_gap4_ps = 635.5, delay_gap5_ps = 687.4, delay_gap6_ps = 719.5, delay_gap7_ps = 740.8, input_delay_ps = 515.6, oneshot_step_ps = 820.5, oneshot_step_spread_ps = 12.7, stage1_step_ps = 175.5, stage1_step_spread_ps = 86, stage2_step_ps = 235.1, stage2_step_spread_ps = 85.8, stage3_step_ps = 228.5, stage3_step_spread_ps = 107.4, d2_step_ps = 473.3, d2_step_spread_ps = 28.3, chain_spread_ps = 278.8, d2_mean_ps = 1933, d2_spread_ps = 315.8
- delay at ff_wcs: band = 21, lock_vctrl_v = 0.6455, ring_mhz = 249.68, kvco_mhz_per_v = 167.99, qualified_edges = 28, d2_edges_missing = 0, delay_gap3_ps = 575.3, delay_gap4_ps = 659.8, delay_gap5_ps = 695.9, delay_gap6_ps = 715.8, delay_gap7_ps = 727.6, input_delay_ps = 575.3, oneshot_step_ps = 491, oneshot_step_spread_ps = 9.8, stage1_step_ps = 190.6, stage1_step_spread_ps = 51.5, stage2_step_ps = 234.9, stage2_step_spread_ps = 53, stage3_step_ps = 234.9, stage3_step_spread_ps = 61.4, d2_step_ps = 351.3, d2_step_spread_ps = 21, chain_spread_ps = 165.9, d2_mean_ps = 1502.8, d2_spread_ps = 185.6
- pfd at ss_cold: d1_delay_ps = 773.77, d2_calibration_skew_ps = -255.31, baseline_na = -1.191, zero_ps = 34.56, zero_abs_ps = 34.56, gain_ua = 24.044, sign_range_ui = 0.038, monotonic_range_ui = 0.245, wrong_sign_width_ui = 0.05, orphan_d1_ui = -0.592, orphan_d2_ui = -0.816, orphan_ui = 0.816, masked_ui = 0.006, leading_edges_without_output = 0, edge_to_up_ps = 82.42, edge_to_dn_ps = 68.92, edge_to_pump_ps = 82.42, reset_ps = 184.74, clear_width_ps = 89.22, clear_width_min_ps = 59.79, clear_release_ps = 30.97, clear_placement_ps = 75.56, edge_to_clear_min_ps = 125.32, ref_lead_charge_fc = 4.299, ref_lag_charge_fc = -2.337, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 22.143
- pfd at ff_hot: d1_delay_ps = 610.01, d2_calibration_skew_ps = -192.87, baseline_na = 4.319, zero_ps = -10.31, zero_abs_ps = 10.31, gain_ua = 44.292, sign_range_ui = 0.447, monotonic_range_ui = 0.406, wrong_sign_width_ui = 0, orphan_d1_ui = -0.439, orphan_d2_ui = 0.447, orphan_ui = 0.447, masked_ui = 0.001, leading_edges_without_output = 0, edge_to_up_ps = 70.94, edge_to_dn_ps = 50.56, edge_to_pump_ps = 70.94, reset_ps = 125.6, clear_width_ps = 62.02, clear_width_min_ps = 42.92, clear_release_ps = 34.54, clear_placement_ps = 59.95, edge_to_clear_min_ps = 159.99, ref_lead_charge_fc = 2.926, ref_lag_charge_fc = -10.149, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 43.694
- pfd at ss_bcs: nothing
- pfd at ff_wcs: d1_delay_ps = 440.38, d2_calibration_skew_ps = -66, baseline_na = -4.089, zero_ps = -18.56, zero_abs_ps = 18.56, gain_ua = 21.812, sign_range_ui = 0.446, monotonic_range_ui = 0.401, wrong_sign_width_ui = 0, orphan_d1_ui = -0.445, orphan_d2_ui = 0.403, orphan_ui = 0.445, masked_ui = 0.002, leading_edges_without_output = 0, edge_to_up_ps = 54.62, edge_to_dn_ps = 42.71, edge_to_pump_ps = 54.62, reset_ps = 99.45, clear_width_ps = 49.7, clear_width_min_ps = 30.46, clear_release_ps = 24.72, clear_placement_ps = 50.05, edge_to_clear_min_ps = 174.25, ref_lead_charge_fc = 1.068, ref_lag_charge_fc = -4.639, ref_up_pulses = 7, ref_dn_pulses = 7, ref_gain_ua = 22.384
- offset at ss_cold: offset_mv = 0.048828, offset_signed_mv = -0.048828
- offset at ff_hot: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ss_bcs: offset_mv = 0.048828, offset_signed_mv = 0.048828
- offset at ff_wcs: offset_mv = 0.048828, offset_signed_mv = 0.048828

Failed or could not run: delay ss_cold: could not run; delay ff_hot: could not run; delay ss_bcs: input_delay missed; delay ff_wcs: input_delay missed; pfd ss_cold: pfd_edge_to_pump missed; pfd ss_cold: pfd_clear_width missed; pfd ss_cold: pfd_zero missed; pfd ss_cold: pfd_sign_range missed; pfd ss_cold: pfd_monotonic_range missed; pfd ss_cold: pfd_orphan missed; pfd ff_hot: pfd_edge_to_pump missed; pfd ff_hot: pfd_zero missed; pfd ss_bcs: could not run; pfd ff_wcs: pfd_zero missed.
