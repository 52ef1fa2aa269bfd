| value | where computed (module::function) | test(s) on unequal inputs in both orders (file::test) |
|---|---|---|
| box TC: max - min of Vref over max - min of T | dovetail/measures.py::tc_box_ppm | tests/test_extremes.py::test_tc_box_is_max_minus_min (peak early/late, sweep rising/falling) |
| vref_tc_box: the steepest (corner, VDD) curve | blocks/core/characterize.py::op_rows, ::_worst_curve | tests/test_extremes.py::test_vref_tc_box_steepest_curve (first/last curve); also tests/test_worst_case.py::test_op_rows_all_pass_worst_named, ::test_tc_one_curve_too_steep (middle curve, one order) |
| line regulation, box method: max - min of Vref over max - min of VDD | dovetail/measures.py::line_regulation_mv_per_v (maxdelta) | tests/test_extremes.py::test_line_regulation_box_is_max_minus_min |
| vref_line_reg: the steepest (corner, T) curve, by magnitude | blocks/core/characterize.py::op_rows, ::_worst_curve | tests/test_extremes.py::test_vref_line_reg_largest_magnitude (falling curve first/last, rising ones beside); also tests/test_worst_case.py::test_line_regulation_one_curve_too_steep (both signs, middle) |
| core_current: greatest supply current | blocks/core/characterize.py::op_rows, ::_worst | tests/test_extremes.py::test_core_current_greatest; also tests/test_worst_case.py::test_core_current_one_point_too_high (middle) |
| the aggregation helper (min or max, with a pick) | blocks/core/characterize.py::_worst | tests/test_extremes.py::test_worst_helper_in_both_orders |
| psrr_dc, psrr_1meg: lowest over the ac grid | blocks/core/characterize.py::_ac_rows | tests/test_extremes.py::test_ac_rows_least; also tests/test_worst_case.py::test_ac_rows_all_pass_worst_named, ::test_ac_rows_one_point_past (middle) |
| pm_core: least phase margin (core and amp blocks) | blocks/core/characterize.py::_ac_rows (blocks/amp/characterize.py::measure takes it) | tests/test_extremes.py::test_ac_rows_least; also tests/test_worst_case.py::test_ac_rows_one_point_past (middle) |
| noise_1k: greatest among VDD 1.2 V at 27 and 125 C | blocks/core/characterize.py::_ac_rows | tests/test_extremes.py::test_noise_1k_greatest_among_its_points (higher figures outside the condition at the grid's ends); also tests/test_worst_case.py::test_ac_rows_all_pass_worst_named (middle) |
| lowest PSRR over 1 Hz..10 MHz of one curve, and its frequency | dovetail/measures.py::psrr_min_db | tests/test_extremes.py::test_psrr_min_takes_the_lowest_of_two_dips (deeper dip low/high in f); also tests/test_core_info.py::test_sweep_finds_the_peak_the_rows_miss, ::test_coarse_or_short_sweep_gives_no_figure (minimum at the range's top) |
| info_psrr_sweep: lowest PSRR over the grid, and each corner's lowest (table) | blocks/core/characterize.py::psrr_sweep | tests/test_extremes.py::test_psrr_sweep_lowest_point_and_per_corner_table; also tests/test_core_info.py::test_sweep_entry_names_the_worst_point_and_plots (middle) |
| vref_spread_3s: max(abs(mu +- 3 sigma - Vref(tt))), worst corner | blocks/core/characterize.py::_spread | tests/test_extremes.py::test_vref_spread_worst_corner_and_its_interval, ::test_vref_spread_failed_corner_wins (first/last corner); also tests/test_worst_case.py::test_spread_one_corner_past (mean below and above) |
| info_spread_interval: the 95 % interval of the spread at its worst corner | blocks/core/characterize.py::_spread, dovetail/measures.py::spread_interval_pct | tests/test_extremes.py::test_vref_spread_worst_corner_and_its_interval, ::test_spread_interval_on_either_side_of_vref; also tests/test_measures.py::test_spread_interval_from_the_sigma_chi_square (mean above only) |
| info_core_mc_yield (feeds mc_yield): samples passing | blocks/core/characterize.py::_yield | tests/test_extremes.py::test_core_mc_yield_counts_the_bad_sample_first_or_last; also tests/test_worst_case.py::test_yield_counts_one_bad_sample (sample 5) |
| harness yield: samples inside every limit | dovetail/harness.py::yield_of | tests/test_extremes.py::test_yield_counts_a_failed_sample_wherever_it_stands; also tests/test_harness.py::test_yield_of_limits (one order) |
| info_tc_tc1: largest box TC of the tc1 table | blocks/core/characterize.py::tc_tc1 | tests/test_extremes.py::test_tc_tc1_largest_of_the_table (first/last row); also tests/test_core_info.py::test_tc_tc1_table_and_worst (last row only) |
| tc1 table: box TC, Vref span (max - min), peak temperature (argmax) | blocks/core/characterize.py::tc1_table | tests/test_extremes.py::test_tc1_table_span_and_peak (rising/falling Vref, points in either order) |
| info_pnp_noise: greatest difference V_BE noise at 1x the core current | blocks/core/characterize.py::pnp_noise | tests/test_extremes.py::test_pnp_noise_greatest_at_the_core_current |
| info_core_sensitivity: devices listed largest Vref shift first (by magnitude) | blocks/core/characterize.py::sensitivity | tests/test_extremes.py::test_sensitivity_table_largest_first |
| the kept power-up state nearest in temperature | blocks/core/characterize.py::_state_at | tests/test_extremes.py::test_nearest_kept_state |
| amp_gain: least in-place gain | blocks/amp/characterize.py::measure (core::_worst, min) | tests/test_extremes.py::test_amp_gain_least; also tests/test_worst_case.py::test_amp_all_pass_worst_named, ::test_amp_gain_one_point_too_low (middle) |
| amp_offset_3s: abs(mean) + 3 sigma on the mean's side | blocks/amp/characterize.py::measure | tests/test_extremes.py::test_amp_offset_far_sample_first_or_last (first/last seed, both signs); also tests/test_worst_case.py::test_amp_offset_one_sample_far_out (both signs, seed 21) |
| info_amp_alone: lowest gain and bandwidth, highest low edges, lowest high edges, largest abs offset | blocks/amp/characterize.py::alone | tests/test_extremes.py::test_amp_alone_table_worst_cases |
| startup_time over the ramp grid: the slowest point; info_startup_table's figure | blocks/startup/characterize.py::ramp_rows | tests/test_extremes.py::test_startup_time_and_off_current_greatest; also tests/test_worst_case.py::test_ramp_all_pass_worst_named, ::test_ramp_one_point_past (middle) |
| startup_off_current: greatest off current | blocks/startup/characterize.py::ramp_rows | tests/test_extremes.py::test_startup_time_and_off_current_greatest; also tests/test_worst_case.py::test_ramp_all_pass_worst_named (middle) |
| startup_time: the slowest of the ramp grid, the brown-out and the 1 ms ramp | blocks/startup/characterize.py::combine_time | tests/test_startup.py::test_startup_time_takes_the_slowest_of_three_benches (the slowest first, second and third: fails with min, the first or the last element) |
| info_brownout, info_slow_ramp: slowest recovery / settling | blocks/startup/characterize.py::_info | tests/test_extremes.py::test_brownout_and_slow_ramp_slowest |
| step check: the three slowest ramp points run again | blocks/startup/characterize.py::step_check | tests/test_extremes.py::test_step_check_runs_the_slowest_points; also tests/test_bench_conditions.py::test_comparison_fails_on_a_planted_step_check_change (slowest in the middle of the grid) |
| step check's verdict: the slowest of each column, the largest change | blocks/startup/characterize.py::step_verdict | tests/test_extremes.py::test_step_verdict_slowest_of_each_column; also tests/test_startup.py::test_step_check_gate (a point without a figure in both orders) |
| info_startup_mc: the slowest sample | blocks/startup/characterize.py::mc_rows | tests/test_extremes.py::test_startup_mc_slowest_sample |
| info_startup_plot: the slowest point plotted and its figure | blocks/startup/characterize.py::plot_points | tests/test_extremes.py::test_startup_plot_names_the_slowest |
| a point's settling time: the last sample outside the band | blocks/startup/characterize.py::settle_time | tests/test_extremes.py::test_settle_time_counts_a_sample_that_is_not_a_number; also tests/test_startup.py::test_settle_time (late excursion) |
| a ramp's Vref peak, lowest PG and PB, largest PG-pin current, last release time | blocks/startup/characterize.py::diagnose | tests/test_extremes.py::test_diagnose_extremes_in_either_place; also tests/test_startup.py::test_diagnose (one order) |
| settling time of a wave: the last exit from the band | dovetail/measures.py::settling_time | tests/test_extremes.py::test_settling_time_is_the_last_exit; also tests/test_measures.py::test_settling_time_ramp |
| overshoot: the peak in the step's direction | dovetail/measures.py::overshoot | tests/test_extremes.py::test_overshoot_in_either_step_direction; also tests/test_measures.py::test_step_overshoot_and_damping (rising step) |
| a row's margin: the nearer of its two limits | dovetail/spec.py::Row.margin | tests/test_extremes.py::test_row_margin_is_the_nearer_limit; also tests/test_spec_gates.py::test_one_part_in_1e4_past_the_limit_fails (each side of every two-sided row) |
| trade-off study: noise_1k, the worse of 27 and 125 C | blocks/core/tradeoff.py::noise_tt | tests/test_extremes.py::test_tradeoff_noise_greatest_of_its_points |
| trade-off study: amplifier offset abs(mean) + 3 sigma | blocks/core/tradeoff.py::spread_tt | tests/test_extremes.py::test_tradeoff_offset_far_sample |
| CI stages: listed slowest first (slowest over the runs) | dovetail/cistages.py::section | tests/test_extremes.py::test_ci_stages_slowest_stage_first (runs in either order) |
| benchmark: usable parallelism, the largest k within 1.25 x alone | dovetail/benchmark.py::usable_parallelism | tests/test_extremes.py::test_usable_parallelism_largest_k (probe in either order) |
| area report: a class's three largest calls, largest first | dovetail/area.py::_class_line | tests/test_extremes.py::test_area_report_largest_examples_first |
| pnp array: ny the largest divisor of m not above sqrt(m) | dovetail/area.py::pnp_array | tests/test_extremes.py::test_pnp_array_largest_divisor |
| MOS fingers: the larger of the schematic's nf and ceil(W / 10 um) | dovetail/area.py::mos_fingers | tests/test_area.py::test_finger_rule (either one the larger) |
| floorplan: no extreme (every budget line held to its own budget, the lines' sum to the tile limit) | dovetail/floorplan.py::check | tests/test_floorplan.py::test_one_block_one_um2_past_its_line, ::test_mim_one_um2_past_its_share, ::test_layout_box_one_um2_past_its_line (the failing line at every position) |
| datasheet and block report: no extreme chosen (each row's entry as the block measured it; the first block in BLOCKS order that measured a row) | dovetail/characterize.py::main, ::block_report | none needed: the worst is chosen in the blocks' characterize.py (rows above) |
| headroom: tap-ratio window (highest low edge, lowest high edge), the widest pair, each margin's worst | dovetail/analysis/headroom.py::k_window, ::conclude | tests/test_extremes.py::test_headroom_window_and_worst_margins |
| first-stage load: worst low and high margins, lowest peak gain | dovetail/analysis/budgets.py::load_summary | tests/test_extremes.py::test_load_summary_worst_margins_and_gain |
| CM window: worst input margins, least mirror V_SD | dovetail/analysis/budgets.py::cm_margins | tests/test_extremes.py::test_cm_margins_least |
