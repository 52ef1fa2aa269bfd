# dovetail-bias

```
make characterize   # every view of every block (layouts signed off first), the spec table, the block reports, reports/datasheet.md
make test           # all tests (what .ci/run runs), ending with the one list of what is not met
```

Both commands set themselves up on a fresh machine: they create `.venv` from `pyproject.toml` (numpy,
scipy, spicelib, pytest, matplotlib, pinned to the versions tested) when it is missing, and check that
ngspice, xschem, magic, netgen, klayout and `$PDK_ROOT/sky130A` are there, stopping with a message that
names whatever is missing (`python -m dovetail.env`). `.ci/run` installs the Debian packages of the EDA tools
the machine lacks (the sky130A kit and Magic have none: it stops naming them), runs `make test` (it passes with an
empty HOME), and ends by printing the CPU work of the run (user + sys) beside its limit of 100
CPU-minutes (a failure past it) and the wall time; a pytest run that collects no tests fails.

How long, and what each needs (measured on clean clones with an empty HOME; stage times in
`reports/benchmark.md`, "CI stages", written by `python -m dovetail.cistages LABEL=CLONE ...`, which records each
run's label, commit, date, wall and CPU time and the size it left under `build/`; the block below is written from
the newest of them by `python -m dovetail.cistages --readme`, and `tests/test_cistages.py` fails when it differs):

<!-- cistages:begin -->
`make test` in the newest clean-clone run that `reports/benchmark.md` records ("CI stages"), "2 cores: taskset -c
0,1, DOVETAIL_WORKERS=2 (commit 30ef303)" (commit 30ef303; date 2026-12-18 05:49 UTC): 42.2 min wall and 61.7
CPU-minutes (user + sys), pytest "1359 passed in 2511.75s (0:41:51)", exit 0; it left 23.5 MB under `build/`; its
longest stages: tests/test_core_char.py 1179 s, sign-off of startup (session fixture) 542 s, tests/test_signoff.py
257 s. Written by `python -m dovetail.cistages --readme`.
<!-- cistages:end -->

Earlier runs (before the preset start-up, before the core's re-sizing) stand in the history of
`reports/benchmark.md`. During `make test` pytest prints one line per bench and corner as it finishes (bench,
block, corner, view, points or samples, seconds; `dovetail.harness.progress_line`) and the sign-off's step lines,
and it ends with the 15 slowest tests. Besides the tools and the kit it needs the Python packages of
`pyproject.toml` (from PyPI).
`make characterize` is the main job: every block with a layout is signed off first (layout, DRC, LVS, PEX; a
sign-off whose verdicts all stand and whose judged files are unchanged is reused), then every view of every block
is characterised in the full mode (all five corners, supplies and temperatures, the 40-sample Monte Carlo, the
start-up's degenerate-state bench, the start-up's extracted view), one line says which views ran, the spec table is
printed, and the block reports (`blocks/<b>/report.md` with `report.json`: every figure with the run that made it,
command, commit and date) and `reports/datasheet.md` with its plots are written. Only a complete run publishes a
block report: a cheaper one (`make spec FAST=1`, `make signoff`'s extracted benches, a run whose sign-off failed)
writes under `build/reports/` and says so, so a committed report never loses a section. `make datasheet` builds
the datasheet again from the published reports (a block run that publishes its report does it too);
`tests/test_datasheet.py` holds every datasheet figure equal to the block report it names. How long each block's
run took stands beside its run in the datasheet's list of runs (`report.json`'s `seconds`, measured by the run).
`make test` leaves the working
tree as it found it (everything lands under `build/`; it fails if a tracked file changed).

## Runs bounded by counts, not seconds

Every ngspice deck (`dovetail.sim.bound_deck`) states ngspice's iteration limits (`.options itl1=100 itl2=50
itl4=10`, its defaults written out; gmin and source stepping keep their default dynamic schemes) and a count of accepted points per analysis
(`stop after N` at the top of the control script and again after each `reset`: transient time points, dc
and ac sweep points). A run that hits its count is an error naming the bench, corner, supply, temperature
and seed of the point that hit it (the harness marks each point in the log). Benches state their own count
from what a normal run takes (the core's power-up about 3,100 points: 10000; the start-up's ramps, at a 0.1 us step and reltol
1e-4, about 2,600 and up to 7,000 for the brown-out and the 1 ms ramp: 20000; the core's ac bench, whose longest sweeps take 161 points: 1000; the default 20000; ngspice stops when
an analysis reaches the count itself, so a count must exceed the points). ngspice runs one thread each (`set num_threads=1`; the binary links OpenMP and
would spin a second one), one run folder per deck, fixed seeds. The only limit in seconds is a hang guard of
one hour per ngspice process, far above any normal deck. What made CI cheap without cutting a corner,
supply, temperature or sample: the ac bench's operating points start from the op grid's settled states (a
`.nodeset` of every node, kept by the op bench's `state` line), which converge in a few Newton iterations
where the op from a few guessed nodes took minutes and could land in the zero state; the xhigh_po heads
stay linear resistors (see "Resistor temperature coefficient"); the gate sensitivities are DC ops from the
settled state instead of one long transient. A grid point whose figures are absurd (the core's
`physical()` check) runs once more, alone, by a second method (the power-up with a 4x smaller time step);
both runs are recorded in the results, and only if both fail is the point an error, whose message names
both.

A bias tile for low-speed photoreceiver test front ends on SKY130, modelled on Appendix B and Section 4.3
of the thesis "Broadband Circuits for High-Speed Short Reach Optical Transceivers": a current-mode (Banba) sub-1 V bandgap core (Vref ~0.5 V),
a two-stage Miller op-amp, a start-up circuit, eight 10 uA degenerated mirror outputs and a DC
photocurrent sink, from a 1.2 V rail (spec over VDD 1.0-1.3 V, -40 to 125 C, corners tt ss ff sf fs).

## Other targets

| command | what it does |
|---|---|
| `make layout\|drc\|lvs\|pex\|signoff BLOCK=b` | the sign-off flow (see "Layout and sign-off"); each step exits non-zero with a one-line reason when it misses; `signoff` runs them all, then the extracted benches |
| `make spec BLOCK=core` | one line per spec row of the block: parameter, condition, measured, limit, target (the specification's own figure), margin, PASS/FAIL; writes `build/spec/<block>.json`; exits non-zero when any row fails **or has no measurement** |
| `make analysis` | hand analysis as code (runs its own small benches) and writes `reports/analysis.md` |
| `make bench` | harness speed benchmark (serial vs parallel grid and 200-sample MC) -> `reports/benchmark.md` |
| `make mc` | characterisation with the 500-sample mismatch Monte Carlo |
| `make corners` | characterisation over all corners x temperatures x supplies |
| `make area` | device footprints per block from the kit's Magic generators (every device of the schematic netlists drawn alone, GDS bounding box), beside the bare W x L bodies, the layout's bounding box where one exists, and the tile sum against `tile_area`; then the tile's floorplan budget (`blocks/tile/floorplan.toml`, `blocks/tile/README.md`): each block's line against 1.4 x its footprints and its MIM against 0.8 x the line, the planned mirrors and sink from their device lists; exits non-zero when a block is over its line or the lines exceed `tile_area` -> `reports/area.md` (one Magic run for the blocks and the planned lists, cached: about 6 s cold, under 2 s warm) |
| `make tradeoff` / `make tradeoff-area` | core: area vs spread and line regulation / placed area vs Vref spread, amplifier offset and noise -> `blocks/core/tradeoff*.md` |
| `make schematics` | writes `blocks/core/core.sch` and `blocks/amp/amp.sch` (+ the parameter list of `amp.sym`) from the size tables in `core_sch.py` and `amp_sch.py` (a test holds the committed files equal to their output) |

Parallel runs use `nproc` workers by default; `DOVETAIL_WORKERS=N` overrides.

## Layout

| path | content |
|---|---|
| `spec/spec.toml` | the specification table: every row of the specification (`spec_row`: its numbered row), its target figure (`target`), the limit in force, conditions, blocks, at most one revision (milestone 1) |
| `blocks/<block>/` | one folder per block (`core`, `amp`, `startup`, `mirrors`, `sink`, `tile`): schematic, symbol, benches, layout script, `characterize.py` |
| `dovetail/kit.py` | kit paths, corner names, the model header of every deck (with the xhigh_po TC treatment below) |
| `dovetail/sim.py` | run one ngspice deck through spicelib, read the figures it prints |
| `dovetail/harness.py` | benches over corner x VDD x temperature grids and mismatch Monte Carlo, in parallel, results under `build/results/` |
| `dovetail/measures.py` | box TC, line regulation, PSRR, noise density, loop gain/PM (Tian probe), settling, overshoot/damping, mirror error, supply current |
| `dovetail/netlist.py` | netlists from xschem schematics by command |
| `dovetail/spec.py` | the spec table loader and checker (`make spec`) |
| `dovetail/characterize.py` | `make characterize`: signs off each block with a layout (or reuses its sign-off), runs each block's `characterize.py` on every view, prints the table, writes the block reports (published only by a complete run) |
| `dovetail/datasheet.py` | `make datasheet`: `reports/datasheet.md` and its plots (`reports/datasheet/`) from the published block reports |
| `dovetail/typical.py` | the typical figure (tt, 1.2 V, 27 C) the blocks put beside each row's worst one |
| `dovetail/flow.py`, `flow/` | the sign-off flow (layout, DRC, LVS, extraction, planted faults) for every block; Magic Tcl and the shared layout procs |
| `dovetail/unmet.py`, `spec/faults.toml` | the one list of what is not met, and the planted faults of the specification |
| `dovetail/area.py` | `make area`: generator footprints per block |
| `dovetail/floorplan.py`, `blocks/tile/floorplan.toml` | the tile's floorplan budget: a line per block, the placement factor, the planned device lists of the blocks without a schematic |
| `dovetail/analysis/` | hand analysis (`make analysis`): thesis check, Banba equations and sizes, headroom, budgets, kit-model checks |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `build/` | everything generated (netlists, runs, results, GDS, extraction): ignored by git |

## Layout and sign-off

One flow serves every block (`dovetail/flow.py`, Tcl in `flow/`); everything it writes lies under `build/`
and nothing under `$PDK_ROOT` (every step compares the kit's files before and after, and fails if one changed).

| step | what runs | clean means |
|---|---|---|
| `make layout BLOCK=b` | `blocks/<b>/<b>.tcl` sourced by Magic (batch) inside a guard (`flow/magic_layout.tcl`), drawing from the kit's generators with the procs of `flow/layout_lib.tcl`; writes `build/layout/<b>/` (`.mag`, `.gds`, `<b>.marks`) | both files written fresh, the guard's "done" printed (an uncaught Tcl error fails: Magic exits 0 on one), no read error or warning of Magic |
| `make drc BLOCK=b` | Magic `drc(full)` (`drc list count total`) on the GDS read by a fresh Magic, and the kit's KLayout deck `sky130A_mr.drc` with feol, beol and offgrid on, in separate processes; the view check: Magic loads the `.mag` and writes it as GDS, which `flow/gds_compare.py` (KLayout) compares with the block's GDS layer by layer and label by label | 0 in both decks; the KLayout report declares every rule of the deck's feol, beol and offgrid groups (a run with a switch off is no check); the `.mag` equals the GDS; no read error or warning of Magic or KLayout; a deck that did not run or cannot be read fails |
| `make lvs BLOCK=b` | Magic extraction of the GDS (a fresh Magic reads it; `extract path` into `build/`) against the xschem `lvs_netlist 1` netlist, netgen with the kit's setup | the port order agrees (the symbol's pin order, the netlist's `.subckt` line, every positional instance in `blocks/*/tb_*.spice`: netgen matches pins by name and passes two ports swapped); "Circuits match uniquely.", neither "Property errors were found." nor a property line in the report, pins matched, no netgen error, no black box of our own cells; a missing report fails (netgen exits 0 on every failure) |
| `make pex BLOCK=b` | C-only, and R+C on a flattened copy, of the GDS; both wrapped as `.subckt <b>` in the schematic's port order (substrate tied to VSS) into `build/extract/<b>/`; both loaded in ngspice | the two agree on devices and connectivity, their `.subckt` lines follow the symbol, and they load in ngspice |
| `make signoff BLOCK=b` | the four steps, then the extracted benches (`characterize --block b --ci --view extracted`) | every step clean |

The `extracted` view of a bench (`dovetail.blockbench`) is `build/extract/<b>/<b>.spice` (R+C); blocks the bench
is joined with stay at their schematic (the start-up's ramp bench: the extracted start-up beside the core's
schematic). Block reports show the schematic and extracted figures side by side. Verdicts are written to
`build/flow/<b>/<step>.json` and step times to `build/flow/<b>/times.json`. Each verdict records the SHA-256 of
the files it judged (the GDS and `.mag` files, the netlists, the layout script and the layout procs it sources,
the schematics and symbols, the benches whose instances were checked); the unmet list takes a verdict whose
inputs changed or are gone for no verdict ("stale").

The file handed over is the GDS, and the sign-off reads it: DRC (both decks), LVS and the extractions read the
GDS in fresh tool processes; the `.mag` is held to it by the DRC step's view check, which also reads every `.mag`
(a cell that couldn't be read, a file with a format error fails there). Every Magic and KLayout run's messages
are read: an error or warning fails its step, except the few harmless lines a normal run prints
(`MAGIC_HARMLESS`, `KLAYOUT_HARMLESS` in `dovetail/flow.py`: the open-file limit note, the GDS reader's "not
undoable" note, the kit generator's `snap` note, the DRC's "No errors found.", the deck's Ruby notes on its
switches).

The layout script also writes `<b>.marks`: the pins' metal, and the places where the planted faults go (a gate
cut, a pin-to-pin short, a net's metal). `tests/test_signoff.py` plants each fault on a copy of the
layout of every block signed off (`tests/conftest.py` `SIGNED_OFF`: the start-up and the clock cell; each block's marks
and key devices in the test's `FAULTS` and `KEY_DEVICES`) (`dovetail.flow.plant`, `flow/magic_fault.tcl`) and asserts the check that catches it: a net opened
and two pins shorted fail LVS, a pin label moved to another net fails LVS's pin matching, a device's W and
(another device's) L changed by 1.5 % are LVS property errors while 0.5 % passes (the kit's setup compares W and
L to 1 %), and two met1 shapes 0.005 um closer than the met1 spacing rule fail both DRC decks on that rule alone,
while at the rule they pass both. Damaged inputs, each a deliberate test bug on a copy, fail the step named: two
ports swapped in the schematic netlist's `.subckt` line (LVS, port order; netgen alone still matches), a gate
opened or two pins shorted in the GDS only (LVS, and DRC's view check), a device cell's `.mag` removed or the top
`.mag` cut to 40 % (DRC: Magic's read error), clean verdicts beside a newer layout (the unmet list: stale),
netgen's report cut after its final result with the console lost (LVS's reader: the property line), the KLayout
deck run with feol=0 (DRC: rules missing), an uncaught Tcl error in the layout script or a flow script (layout,
LVS, DRC). In CI the sign-off of every block with a layout runs once per session, before the
characterisation (`tests/conftest.py`), so that the extracted view is characterised in the same run.

### Gates and the tests that hold them

Every gate has a test that removes or garbles its input and must fail (a missing tool or file, a crash, a hang or
an undecided result is never a pass, a zero or a skip), and a case just past its limit on each side where it has
one. `GI` = `tests/test_gate_inputs.py`, `SO` = `tests/test_signoff.py` (on copies of each signed-off block's layout: the start-up's and the clock's, one case per block), `FL`
= `tests/test_flow.py` (on committed tool outputs), `UN` = `tests/test_unmet.py`.

| gate | input removed | input garbled or cut short | just past its limit / the case named |
|---|---|---|---|
| layout step (`flow.layout`) | `SO::test_fault_layout_files_missing` (what the later steps then say) | `SO::test_fault_uncaught_tcl_error_in_the_layout_script`; `FL::test_read_problems_each_message_fails` | the script's files written, then an uncaught error: fails |
| DRC, Magic deck (GDS) | `SO::test_fault_layout_files_missing[.gds, all]`; `FL::test_magic_drc_unreadable[empty]` | `SO::test_fault_gds_cut_short`; `SO::test_fault_uncaught_tcl_error_in_a_flow_script[magic_drc]`; `FL::test_magic_drc_unreadable` | `SO::test_fault_met1_spacing` (0.135 fails, 0.14 passes); `FL::test_magic_drc_one_error_without_rule_text_fails` |
| DRC, KLayout deck (GDS) | `SO::test_fault_layout_files_missing`; `FL::test_lyrdb_missing_or_unreadable` | `SO::test_fault_gds_cut_short`; `FL::test_lyrdb_truncated`; `SO::test_fault_klayout_deck_with_feol_off`; `FL::test_report_with_one_group_switched_off_fails[FEOL, BEOL, OFFGRID]`; `FL::test_report_with_one_rule_missing_fails`; `FL::test_lyrdb_without_rules_is_not_a_pass` | `FL::test_lyrdb_one_item_fails_zero_passes`; `FL::test_lyrdb_met1_spacing_only_rule_of_many`; `SO::test_fault_met1_spacing` |
| DRC, view check (.mag = GDS) | `SO::test_fault_layout_files_missing[.mag]`; `SO::test_fault_mag_unreadable[cell_missing]` | `SO::test_fault_mag_unreadable[top_cut]`; `SO::test_fault_in_the_gds_only`; `FL::test_gds_compare_unreadable_is_no_match` | `FL::test_gds_compare_verdict` (one polygon, one label, one layer alone) |
| DRC verdict (all three) | `FL::test_drc_verdict_needs_both_decks_and_the_views` (a deck or the views not run) | as above | `FL::test_drc_verdict_needs_both_decks_and_the_views` |
| tool messages (`read_problems`) | | `FL::test_read_problems_each_message_fails` (each message Magic printed on a damaged layout, alone); `FL::test_klayout_read_problems` | `FL::test_read_problems_of_a_clean_run_are_none` |
| LVS (netgen's report) | `FL::test_netgen_missing_or_empty_report_fails`; `SO::test_fault_layout_files_missing` | `SO::test_fault_netgen_report_cut_after_final_result`; `FL::test_netgen_report_cut_after_its_final_result_fails`; `FL::test_netgen_report_without_final_result_fails`; `FL::test_netgen_error_in_console_fails`; `SO::test_fault_schematic_netlist_cut`; `SO::test_fault_uncaught_tcl_error_in_a_flow_script[magic_extract]` | `SO::test_fault_width_past_tolerance`, `SO::test_fault_length_past_tolerance` (1.5 % fails, 0.5 % passes); `FL::test_netgen_one_property_line_more_fails`; `FL::test_netgen_within_tolerance_passes` |
| LVS, port order | `FL::test_port_order_unreadable_inputs_fail` (no symbol, no pin, no `.subckt` line) | `FL::test_port_order_instance_with_a_node_missing_or_extra_fails` | `SO::test_fault_ports_swapped_in_the_subckt_line`; `FL::test_port_order_two_ports_swapped_fails` (schematic, extracted view, bench; each alone) |
| PEX load check | `GI::test_load_check_without_ngspice_on_path`; `GI::test_load_check_of_a_missing_netlist_is_a_flow_error`; `FL::test_wrap_rejects[no_top, missing_pin]` | `GI::test_load_check_of_a_cut_off_netlist_fails`; `GI::test_load_check_on_a_garbled_ngspice_output_fails`; `GI::test_load_check_on_a_figure_that_does_not_read_fails`; `GI::test_pex_step_on_a_cut_off_or_garbled_extraction_fails`; `GI::test_census_of_a_line_cut_short_is_a_flow_error`; `SO::test_fault_gds_cut_short` | `FL::test_topology_rc_equals_c_only` (one resistor dropped); `FL::test_device_census_rejects` |
| verdict inputs (stale verdicts) | `FL::test_verdict_inputs_and_staleness` (a file gone); `UN::test_stale_verdict_is_no_verdict[removed]` | `UN::test_verdict_without_inputs_or_unreadable_is_listed`; `GI::test_unmet_flow_verdict_without_ok_or_cut_off_is_listed` | `SO::test_fault_stale_verdict`; `UN::test_stale_verdict_is_no_verdict` (GDS or script changed, one verdict alone) |
| spec row checker (`make spec`) | `GI::test_spec_table_missing_is_an_error`; `GI::test_make_spec_fails_without_a_measured_file`; `tests/test_spec_gates.py::test_no_file_is_no_measurement` | `GI::test_spec_table_cut_off_or_garbled_is_an_error`; `GI::test_make_spec_exit_2_on_a_garbled_measured_file`; `tests/test_spec_gates.py::test_unreadable_file_is_an_error`; `GI::test_an_entry_that_is_not_a_table_is_no_measurement` | `tests/test_spec_gates.py::test_one_part_in_1e4_past_the_limit_fails` / `..._inside_the_limit_passes` (every row, each side) |
| ring check (the core's pnp guard ring) | not built: the core has no layout yet; its faults stand on the unmet list | | |
| area budget (`make area`) | `GI::test_floorplan_missing_is_an_error`; `GI::test_area_without_magic_on_path`; `GI::test_area_without_klayout` | `GI::test_floorplan_cut_off_or_garbled_is_an_error`; `GI::test_area_magic_table_cut_off_or_garbled`; `GI::test_a_cut_off_footprint_table_does_not_read`; `GI::test_make_area_exit_2_on_a_cut_off_floorplan_and_no_verdict_left` | `tests/test_floorplan.py::test_one_block_one_um2_past_its_line`, `::test_mim_one_um2_past_its_share`, `::test_layout_box_one_um2_past_its_line`, `::test_budget_sum_at_and_one_past_the_limit` |
| CI CPU budget (`.ci/run`, `dovetail.cibudget`) | `GI::test_ci_budget_on_times_that_are_not_a_run` | `GI::test_ci_run_times_line_cut_off_or_garbled_fails` | `tests/test_cibudget.py::test_cpu_gate_just_past` (user and sys) |
| CI stage table (`dovetail.cistages`) | `GI::test_ci_stage_table_on_a_missing_or_cut_off_run`; `GI::test_ci_stage_cli_exit_2` | `GI::test_ci_stage_table_on_a_cut_off_signoff_times`; `tests/test_cistages.py::test_exit_from_time_when_no_exit_line` | reports only (no limit) |
| README run times (`python -m dovetail.cistages --readme`) | `tests/test_cistages.py::test_readme_command_rewrites_only_its_block` (no CI stages section, no markers: exit 2, nothing written) | `::test_readme_from_runs_recorded_before_the_new_columns` (a table cut in its columns; columns not recorded said so) | `::test_readme_block_is_what_the_command_writes` (a hand edit differs); `::test_readme_names_the_newest_run` (either order) |
| clean tree (`dovetail.cleantree`) | `GI::test_clean_tree_without_git_on_path`; `tests/test_clean_tree.py::test_main_check_exit_codes` | `GI::test_clean_tree_with_a_garbled_git_index`; `GI::test_clean_tree_snapshot_cut_off_or_garbled` | `tests/test_clean_tree.py::test_planted_change_fails` |
| harness (counts, absurd points, crashes) | `GI::test_harness_without_ngspice_on_path`; `GI::test_ngspice_past_the_hang_guard` | `GI::test_grid_log_cut_inside_its_last_figure_fails`; `GI::test_grid_figure_line_that_does_not_read_fails`; `GI::test_mc_log_cut_inside_its_last_figure_fails`; `tests/test_harness.py::test_failed_point_names_context_and_keeps_good_results` | `tests/test_counts.py::test_deck_count_just_above_and_below`; `::test_absurd_both_ways_stays_absurd` |
| the unmet list | `GI::test_unmet_flow_verdict_removed_is_listed`; `UN::test_outcomes_missing_or_of_the_wrong_shape_leave_faults_not_run`; `UN::test_one_view_missing_is_listed`; `UN::test_later_cell_missing_is_listed_alone` | `GI::test_unmet_outcomes_cut_off_or_garbled`; `GI::test_unmet_measured_file_cut_off_or_garbled`; `GI::test_unmet_recorded_note_cut_off_or_garbled`; `GI::test_unmet_faults_file_cut_off_garbled_or_missing`; `UN::test_faults_file_cut_off_is_listed`; `UN::test_floorplan_verdict_garbled_is_listed` | `UN::test_row_just_past_its_limit_is_listed` (lo, hi); `UN::test_block_over_its_floorplan_line_is_listed` |
| the datasheet (`make datasheet`) and its figures | `tests/test_datasheet.py::test_missing_or_garbled_reports` (a report missing: its rows NO MEASUREMENT); `::test_plots_say_when_their_data_is_missing` | `tests/test_datasheet.py::test_missing_or_garbled_reports` (a report cut off, one of another block) | `tests/test_datasheet.py::test_one_changed_figure_is_found` (one figure's last digit, each of two rows alone); `::test_every_datasheet_figure_equals_its_block_report` |
| publishing a block report | `tests/test_datasheet.py::test_publish_copies_the_report_and_its_plots` (a plot the report shows not written) | | `tests/test_datasheet.py::test_only_a_complete_run_is_published` (each missing condition alone: not full, the CI form, a view not run, an error); `::test_a_test_run_is_never_published` |
| sign-off reuse (`make characterize`) | `tests/test_datasheet.py::test_signoff_is_reused_only_when_every_verdict_stands` (a verdict or the extraction missing) | `::test_signoff_is_reused_only_when_every_verdict_stands` (a verdict of another flow) | `::test_signoff_is_reused_only_when_every_verdict_stands` (a judged file changed, a step not clean) |
| amp_gain's DC reading (flat to 0.1 dB) | `tests/test_amp_gain.py::test_flatness_rejects_one_point` (a droop that is not a number) | `tests/test_amp_gain.py::test_10hz_reading_is_caught` | `tests/test_amp_gain.py::test_flatness_rejects_one_point` (0.2 dB, either sign, one point) against `::test_flat_within_the_limit_passes` (0.09 dB) |
| psrr_min_band's reading (the lowest in-band PSRR of each ac point, the least over the grid) | `tests/test_worst_case.py::test_psrr_min_band_no_figure_at_one_point` (one point's figure not recorded) | `tests/test_worst_case.py::test_psrr_min_band_no_figure_at_one_point` (NaN, inf at one point); `tests/test_core_info.py::test_band_row_through_the_bench_post_processing` (one point's PSRR run at 10 points per decade: an error naming it) | `tests/test_worst_case.py::test_psrr_min_band_just_past_and_inside_at_one_point` (1e-4 dB below 0 dB at one point alone fails, 1e-4 dB above passes); `tests/test_worst_case.py::test_ac_rows_one_point_past` |

Every worst, least or greatest value that is judged or reported has a test on unequal inputs in both orders (the
extreme first and last), which fails when min and max change places or the first or last element stands in for
the extreme; most live in `tests/test_extremes.py` (`EX`), on planted figures run through the product's own
aggregation:

| value | computed in | test |
|---|---|---|
| box TC (max - min over the range), the steepest curve of `vref_tc_box` | `measures.tc_box_ppm`, `core/characterize._worst_curve` | `EX::test_tc_box_is_max_minus_min`, `EX::test_vref_tc_box_steepest_curve` |
| line regulation (box), the steepest curve by magnitude | `measures.line_regulation_mv_per_v`, `core/characterize.op_rows` | `EX::test_line_regulation_box_is_max_minus_min`, `EX::test_vref_line_reg_largest_magnitude` |
| worst corner of each core row (`core_current` greatest; `psrr_dc`, `psrr_1meg`, `psrr_min_band`, `pm_core` least; `noise_1k` greatest) | `core/characterize._worst`, `_ac_rows`, `_psrr_band_row` | `EX::test_worst_helper_in_both_orders`, `EX::test_core_current_greatest`, `EX::test_ac_rows_least`, `EX::test_psrr_min_band_least_with_its_frequency`, `EX::test_noise_1k_greatest_among_its_points` |
| the lowest PSRR between the rows' frequencies, per curve and over the grid | `measures.psrr_min_db`, `core/characterize.psrr_sweep` | `EX::test_psrr_min_takes_the_lowest_of_two_dips`, `EX::test_psrr_sweep_lowest_point_and_per_corner_table` |
| Monte Carlo: spread at its worst corner, its 95 % interval, yield counts | `core/characterize._spread`, `_yield`, `harness.yield_of`, `measures.spread_interval_pct` | `EX::test_vref_spread_worst_corner_and_its_interval`, `EX::test_vref_spread_failed_corner_wins`, `EX::test_spread_interval_on_either_side_of_vref`, `EX::test_core_mc_yield_counts_the_bad_sample_first_or_last`, `EX::test_yield_counts_a_failed_sample_wherever_it_stands` |
| core information (tc1 table and its worst, pnp noise, sensitivity order, nearest kept state) | `core/characterize.tc_tc1`, `tc1_table`, `pnp_noise`, `sensitivity`, `_state_at` | `EX::test_tc_tc1_largest_of_the_table`, `EX::test_tc1_table_span_and_peak`, `EX::test_pnp_noise_greatest_at_the_core_current`, `EX::test_sensitivity_table_largest_first`, `EX::test_nearest_kept_state` |
| amplifier: least gain, offset (the far sample), the amplifier-alone table | `amp/characterize.measure`, `alone` | `EX::test_amp_gain_least`, `EX::test_amp_offset_far_sample_first_or_last`, `EX::test_amp_alone_table_worst_cases` |
| start-up: the slowest ramp point, greatest off current | `startup/characterize.ramp_rows` | `EX::test_startup_time_and_off_current_greatest` |
| start-up: the slowest of the ramp grid, brown-out and 1 ms ramp | `startup/characterize.combine_time` | `tests/test_startup.py::test_startup_time_takes_the_slowest_of_three_benches` |
| start-up: brown-out and slow-ramp figures, the step check's slowest points and verdict, the MC's slowest sample, the plotted point | `startup/characterize._info`, `step_check`, `step_verdict`, `mc_rows`, `plot_points` | `EX::test_brownout_and_slow_ramp_slowest`, `EX::test_step_check_runs_the_slowest_points`, `EX::test_step_verdict_slowest_of_each_column`, `EX::test_startup_mc_slowest_sample`, `EX::test_startup_plot_names_the_slowest` |
| a wave's settling time (the last exit from the band; a sample that is not a number counts outside), overshoot, release and peaks | `startup/characterize.settle_time`, `diagnose`, `measures.settling_time`, `overshoot` | `EX::test_settle_time_counts_a_sample_that_is_not_a_number`, `EX::test_diagnose_extremes_in_either_place`, `EX::test_settling_time_is_the_last_exit`, `EX::test_overshoot_in_either_step_direction` |
| a row's margin (the nearer limit) | `spec.Row.margin` | `EX::test_row_margin_is_the_nearer_limit` |
| trade-off study: noise (the worse point), offset (the far sample) | `core/tradeoff.noise_tt`, `spread_tt` | `EX::test_tradeoff_noise_greatest_of_its_points`, `EX::test_tradeoff_offset_far_sample` |
| CI stages (slowest first), usable parallelism, area report's largest calls, pnp array shape, fingers | `cistages.section`, `benchmark.usable_parallelism`, `area._class_line`, `area.pnp_array`, `area.mos_fingers` | `EX::test_ci_stages_slowest_stage_first`, `EX::test_usable_parallelism_largest_k`, `EX::test_area_report_largest_examples_first`, `EX::test_pnp_array_largest_divisor`, `tests/test_area.py::test_finger_rule` |
| hand analysis: headroom window and worst margins, first-stage load, CM window | `analysis/headroom.k_window`, `conclude`, `analysis/budgets.load_summary`, `cm_margins` | `EX::test_headroom_window_and_worst_margins`, `EX::test_load_summary_worst_margins_and_gain`, `EX::test_cm_margins_least` |

Not held this way: the extremes picked inside the milestone-1 analyses that run ngspice in the same function
(`analysis/budgets.verdicts`, `analysis/sizing`, `analysis/headroom.margins`, `analysis/banba`'s box TC), which
would need those functions split first.

### Every reported figure held against a second method

Each figure kind the blocks report is computed again in CI by another method at one point at least, with a
tolerance that catches a factor of 2, a swapped edge or sign, and min reported for max; each check has a planted
case that must fail. `XC` = `tests/test_crosscheck_op.py`, `XA` = `tests/test_crosscheck_ac.py`, `XN` = `tests/test_crosscheck_noise_pm.py`,
`XS` = `tests/test_crosscheck_startup_mc.py`.

| figure | second method (point) | test | planted case that fails |
|---|---|---|---|
| `vref_nom`, `core_current` | the power-up transient from zero against the DC op from the settled state (tt, 1.2 V; the current at the row's own point), 5 uV and 0.5 % | `XC::test_vref_nom_and_core_current_are_the_power_up`; `tests/test_core_dc.py::test_dc_op_equals_settled_power_up` | `XC::test_wrong_unit_is_caught`; `tests/test_core_dc.py::test_loose_reltol_is_caught` |
| `vref_tc_box` | power-up transients at the curve's end points and its extreme: Vref within 5 uV, the box within 1 % | `XC::test_tc_box_is_the_power_up_box`; the box over the range, not the end points: `tests/test_extremes.py::test_tc_box_is_max_minus_min` | `XC::test_wrong_box_is_caught` |
| `vref_line_reg`, `psrr_dc` | DC sweeps of VDD from the 1.2 V state against the op grid (1 %), and the small-signal slope at 1.2 V against the ac figure at 1 Hz (0.5 dB) | `XC::test_line_reg_and_psrr_dc_are_the_dc_sweep` | `XC::test_line_reg_in_v_per_v_is_caught`, `XC::test_psrr_at_ac_2_is_caught` |
| the op under every ac figure (`psrr_dc`, `psrr_1meg`, `noise_1k`, `pm_core`, `amp_gain`) | checked whole: every node within the rails, every ac and noise analysis at the checked op (`keepopinfo`), the loop settled, the amplifier's and the loop's gain within 40..160 dB; R2 25 % long, whose ac op from the guess passed the old check, is an error where a fresh op is another point | `XA::test_clean_grid_and_range_edges_pass`, `XA::test_node_list_is_the_ops_own`, `XA::test_r2_fault_fresh_op_is_another_point` | `XA::test_each_term_alone_fails_the_point`, `XA::test_r2_fault_point_is_an_error` |
| `psrr_1meg` | a transient with a 1 mV, 1 MHz sine on VDD from the ac bench's op: the ripple ratio within 1 dB (tt, 1.2 V, 27 C) | `XA::test_psrr_1meg_is_the_transients` | `XA::test_peak_to_peak_reading_is_caught` |
| `noise_1k` | the noise analysis's per-device contributions summed in power at 1 kHz (every device, and the dominant ones within 2 %); every strip's thermal-noise twin present and non-zero | `XN::test_noise_1k_is_the_sum_of_the_device_contributions`, `XN::test_every_strip_carries_its_thermal_noise` | `XN::test_sum_without_the_strips_falls_short`, `XN::test_deck_without_the_twins_is_caught` |
| `pm_core` | the loop broken at the amplifier's output (1e15 H break, 1 F injection, a replica load), 2 deg and 10 % of the unity-gain frequency; the sink loop has no bench yet (`XN::test_sink_loop_has_no_bench_yet` fails when it gets one) | `XN::test_broken_loop_matches_the_tian_probe` | `XN::test_unterminated_break_is_caught`, `XN::test_flipped_sign_is_caught`, `XN::test_break_at_1e9_henry_is_caught` |
| `amp_gain` | a DC sweep with the loop held against the 0.01 Hz reading, 0.5 dB (tt, and fs 1.0 V 125 C) | `tests/test_amp_gain.py::test_bench_gain_is_the_dc_transfer` | `tests/test_amp_gain.py::test_10hz_reading_is_caught` |
| `startup_time` | a plain scan for the last crossing of the +-1 % band on the same wave (tt, 1.2 V, 27 C), and planted waves whose answer is known; the halved-step rule just past 5 % | `XS::test_startup_time_real_ramp_against_a_scan`, `XS::test_scan_finds_the_hand_answer`, `XS::test_settle_time_planted_waves`, `XS::test_step_check_just_past` | `XS::test_settle_time_planted_fault_fails`, `XS::test_step_check_planted_fault_fails` |
| `vref_spread_3s`, its 95 % interval | the row recomputed from the raw Monte Carlo samples; mu +- 3 sigma against the sample quantiles of 200,000 normal draws; the interval against simulated sample sigmas | `XS::test_spread_real_mc_recomputed`, `XS::test_spread_against_sample_quantiles`, `XS::test_spread_interval_against_simulated_sigma` | `XS::test_spread_planted_fault_fails`, `XS::test_spread_interval_planted_fault_fails` |
| Monte Carlo yield | a count of failing samples made in the test | `XS::test_yield_planted_three_of_forty`, `XS::test_yield_real_samples` | `XS::test_yield_planted_fault_fails` |
| mirror error and compliance, sink hold, damping and settling | not built: those blocks have no schematic yet (they stand on the unmet list) | | |

MIM over devices: rule capm.10 (the MIM outline must not straddle n-well, diffusion, tap, poly, li or met1
edges) is checked by neither deck; layout scripts keep it by construction (`ll::rect` and `ll::mim_keepout` in
`flow/layout_lib.tcl` refuse a shape that is neither wholly inside the MIM outline shrunk by a keep-out band
nor wholly outside it grown by the band; nets leave from under the MIM on met2).

## One list of what is not met

`make test` ends by printing one list (`python -m dovetail.unmet`, also written to `build/unmet.md`): every
spec row that fails or has no measurement, per block and view, with its best figure and where; every block or
view not built yet (schematic, symbol, layout, DRC, LVS, extracted; the tile adds LEF, Verilog-A and the
datasheet); the specification's later cells until they are built (`dovetail.unmet.LATER_CELLS`: the core's 4-bit
resistor trim with its trim-search script, `blocks/trim/trim.sch` and `trim_search.py`; the reference-good flag,
`blocks/refgood/refgood.sch`; the SG13G2 Brokaw cell, the thesis's bandgap on the IHP SG13G2 kit on the same spec
table, `blocks/brokaw_sg13g2/brokaw_sg13g2.sch`); every planted fault of `spec/faults.toml` that is not built, whose test failed or did not run in
the session; what a test measured but could not yet count as met (`build/unmet/`, e.g. the start-up's
open-gate fault, which the core survives); and every block over its line of the floorplan budget, with its figure
(`build/area/budget.json`, written by `make area` and the area tests). It is empty only when all of these are built and met. Nothing is
skipped or xfailed in the tests.

## Model library: trimmed per section

Every bench loads the kit through `dovetail.kit.model_header(corner, mismatch)`, which by default points at
a **trimmed library** that `dovetail.kit.trimmed_lib(section)` writes at run time into
`~/.cache/dovetail-bias/models/trimmed/<section>.lib.spice` (beside the xhigh_po TC copy; outside the
repository). It is built from the kit's own section text in `libs.tech/combined/sky130.lib.spice`, for
tt ss ff sf fs, their `_mm` forms, ll hh hl lh (and `_mm`) and `mc`: the section's `.param` switches and
parameter files verbatim, and of its model files only those that define a device in `dovetail.kit.DEVICES`
(the kit devices the tile draws) or something such a device references (a closure over `.subckt`/`.model`
names). The legacy discrete includes (`corners/*`, `specialized_cells`, `rescap/res_*` parameter blocks)
are dropped; a `rescap/*` file is followed only to the model file it includes (the xhigh_po width
wrappers). A cache key (sizes and mtimes of the kit files, the device list, the generator version)
regenerates the file when the kit changes. A deck that instantiates a `sky130_fd_pr__*` device the trimmed
library lacks stops with a `KitError` naming the device and the section (checked in `dovetail.sim.run_deck`).

`DOVETAIL_FULL_LIB=1` switches every bench back to the kit's full `.lib` (cross-check).
`tests/test_trimmed_lib.py` runs `tests/cases/all_devices.cir` (nfet/pfet_01v8_lvt, nfet_03v3_nvt,
pnp_05v5, xhigh_po of all five widths, cap_mim_m3_1; op, a temperature sweep, an ac point) through both
libraries on the five corners and on tt_mm with a fixed seed and requires equal figures to 1e-6.
Load time and speed-ups: `make bench` (`reports/benchmark.md`; `--ci` adds the test-suite time), all
figures from one run. Its scaling probe shows how many cores the host really gives (`nproc` may say more);
set `DOVETAIL_WORKERS` to that count.

Kit fact measured here: `nfet_03v3_nvt` has model bins only for L = 0.5 .. 0.908 um ("could not find a
valid modelname" at L = 1 um).

## Blocks, benches and views

Each block folder holds its schematic and symbol (`<block>.sch`, `<block>.sym`, xschem), its benches
(`tb_<name>.spice` with `.include {DUT}` where the device under test goes, and one or more ngspice control
files `tb_<name>.ctl`), `characterize.py` (which benches run where and which rows they feed) and a generated
`report.md` with `report.json` (every row: typical figure, worst figure, where it was measured, limit, margin; the run
that made them; published by `make characterize` only from a complete run). `dovetail.blockbench` turns a
bench's files into a harness bench: `{DUT}` is the xschem netlist of the schematic made by command (view
`schematic`) or the extracted netlist (view `extracted`, from the block's layout); the bench text is the
same for every view and corner. A loop probe is declared in the bench file (`*@tian core XAMP out`): the
harness inserts the Tian probe at that pin on a copy of the netlist, so the block itself carries no probe.
`make spec BLOCK=core` characterises the block (all five corners; `FAST=1`: tt, ss, ff, the short form CI runs) and checks its rows.
A check scans block netlists for anything but kit devices and our own cells (`tests/test_blocks.py`).

## Resistor temperature coefficient (res_xhigh_po)

In the kit's combined library (`libs.tech/combined`, whose sections every bench uses, trimmed as above) the body of `sky130_fd_pr__res_xhigh_po` is a behavioural resistor (`r={...v()...}`), and
ngspice 45 drops the `tc1`/`tc2` of its `.model resbody` card: a strip then shows almost no temperature
coefficient, where the card says tc1 = -1.47e-3 - 5e-7 * R_sheet (about -2.5e-3/K) and tc2 = 2.7e-6/K^2.
Silently inheriting a TC-free resistor would make every absolute current (branch currents, the eight
10 uA outputs, the sink's set point) and the curvature optimum of the core wrong by tens of percent over
-40..125 C, while Vref itself (a resistor ratio) would look unchanged.

Treatment: `dovetail.kit.model_header()` puts, before the kit's `.lib`, a copy of the kit's own xhigh_po
subcircuit generated at run time into `~/.cache/dovetail-bias/models/xhigh_po_tc.spice` (or `$DOVETAIL_MODEL_DIR`; outside the repository, and nothing of the kit is committed).
In that copy the body resistance is multiplied by `1 + tc1 (T-25) + tc2 (T-25)^2`, with tc1/tc2 read from
the kit's body card, through ngspice's `temper`, and that card is neutralised so nothing is counted twice.
The heads stay the kit's linear resistors (`r = {rhead}`, a constant once parsed), whose card's tc1/tc2
ngspice applies itself: measured on a 0.35 x 0.5 um strip at -40, 27 and 125 C, equal to 12 digits to
the heads' tc written through `temper`, and a linear resistor costs far less per Newton iteration than a
behavioural one (the strips' loads are most of every core bench's run time). Mismatch, voltage coefficients and parasitic capacitances stay the kit's,
with one guard: the body's field factor `1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)` (bp2 < 0) turns negative
a few hundred volts across a strip (a 28 um x 0.35 um strip: positive at 300 V, -72 kohm at 400 V, measured by
`kitchecks.res_field`), and a Newton step of a power-up transient once landed there and stayed: the start-up's
Monte Carlo sample 24 (ss, 1.0 V, -40 C) ended with a strip of R0 at -4.6e8 V, Vref 0.93 V and 470 uA. The copy
holds the factor at or above `FIELD_FLOOR` (0.5), which it reaches only past about 160 V across such a strip:
a strip's resistance at 0.5 V, 1.3 V and 100 V is the kit's to the printed digits, and the sample starts
(Vref 0.487 V, 5.1 uA); `tests/test_kit_models.py` holds both. ngspice keeps the
first definition of a subcircuit name, so the copy (and the width wrappers `_0p35` ... `_5p73` that point
to it) replace the kit's. The kit-model tests check that the measured R(T) of a strip follows the card's
tc1/tc2 and fail if the treatment is not in effect. Note: `libs.tech/ngspice` gives a different slope
(about -1100 ppm/K, see `../shared/notes/flow-facts.md`); we follow the combined library's own card,
which is the model the rest of each bench uses.

How much the TC rests on that card: `model_header(..., tc1_scale=k)` (a bench's `res_tc1_scale`) loads a copy
whose body tc1 is the kit's own expression times k (`xhigh_po_tc_tc1x<k>.spice` beside the others, generated
the same way; k = 1 is the ordinary copy, byte for byte). Only the core's information entry `info_tc_tc1` uses
it (0.75x and 1.25x, its own run names); no figure of the specification does. `tests/test_core_info.py` checks
the scaled expression in the copy and a strip's R(T) against the scaled card.

Two facts measured here differ from `../shared/notes/flow-facts.md` (the tests in
`tests/test_kit_models.py` hold our figures): the raw combined kit gives an essentially flat strip
(about -1 ppm/K at 0.1 V across a 30 um strip, not +65 ppm/K), and `m=` on `res_xhigh_po_0p35` stops
ngspice ("Undefined parameter [m]") under our header instead of being silently ignored. Draw parallel
or series strips as separate instances.

Thermal noise: ngspice gives a resistor whose value is an expression (of `v()`, or of `temper` alone)
no noise at all; measured here, a 20.7 kohm strip showed 0 nV/rtHz where 18.5 nV/rtHz is due, so every
noise figure before this fix left out every strip (the core's R1, R2, R3 and all degeneration strips).
A second TC copy (`xhigh_po_tc_noise.spice`, loaded by benches that declare `noise=True`: the core's ac
bench, the pnp-noise bench, the device-noise budget) therefore gives each strip's body a noise-only twin: a
plain resistor of the body's value (the body's tc1/tc2 as instance coefficients) shorted by a 0 V source
whose short-circuit noise current a unity current-controlled source copies across the body; the linear
heads carry their own noise. No DC current flows in the twin; the kit-model tests check that a strip's
noise density is 4kTR. The transient and
DC benches keep the plain copy: with the twins in every deck, one power-up transient (ff, 1.2 V, -25 C)
and one Monte Carlo sample ended in an absurd solution (38 mA) that they never reached without them.

## Hand analysis and the spec table (milestone 1)

`make analysis` writes `reports/analysis.md`: (a) the thesis's equation (B.1) recomputed with the numbers
of Appendix B.1.2, read from the seed file; (b) the Banba core solved from V_BE(T) and dV_BE/dT measured
on the kit's pnp_05v5 and checked against an ngspice operating point with an ideal amplifier; (c) headroom
at 1.0 V and -40 C on every corner; (d) budgets, a sizing search and (d3) the final verdict per spec row;
(e) kit-model checks. Section (d3) decides revisions: no row of the specification was shown impossible for a
reasonable design within 0.04 mm2 and 10 uA, so **no limit is revised**; rows it marks "at risk" (Vref
spread, line regulation, noise, area) are design work on the blocks, not reasons to loosen a
limit. Rows added at milestone 1 (amplifier gain and offset, start-up off current, sink settling, output
current over temperature) carry their reason in `spec/spec.toml`. `tests/cases/spec_limits_m1.json`
pins every row's id and limits by value, and `tests/test_spec.py` the table's global conditions (`[meta]`) and
the limits of the rows added after milestone 1 (`PINNED_ADDED`: `psrr_min_band`, the lowest PSRR from 1 Hz to
10 MHz, at least 0 dB; `vref_ripple`, the clocked core's ripple at the clock and its harmonics, at most 1 mV):
after milestone 1 a changed limit, a dropped row or a changed condition fails the tests; a reworded
description does not. `tests/test_spec_gates.py` gates every row one part in 10^4 past and inside each of its limits
and checks each kind of verdict that is not a pass; `tests/test_worst_case.py` feeds the blocks' aggregation
over corners, supplies, temperatures and Monte Carlo samples planted result sets with one bad point;
`tests/test_bench_conditions.py` holds the corners, supplies, temperatures, sample counts and seed that the
characterisation runs against the table.

## Status

- The specification table and the harness are in place; the trimmed model library (see "Model library" and
  `reports/benchmark.md`).
- Start-up: the preset start-up (`blocks/startup/README.md`) sits beside the core in every core bench; it
  presets the core's slow nodes (PG held by an OTA at the working point, X, PB and GC) during the ramp and lets
  go once Vref is up. `startup_time` and `startup_off_current` pass at all 45 points, schematic and extracted, with
  the step halved, after a brown-out and on a 1 ms ramp, and on the 40-sample Monte Carlo (figures and points in
  `blocks/startup/report.md` and the datasheet, with the run that made them). Its ramp, brown-out, slow-ramp, step-check, Monte Carlo
  and DC benches are in place; the open-gate fault (the kick MKZ) is caught in the schematic, in LVS and in the
  extracted view. The cell's layout (`blocks/startup/startup.tcl`, 96.7 x 41.6 um) is signed off in CI: DRC 0 in
  both decks, LVS clean with sizes, extracted and re-simulated beside the core's schematic.
- Core and amplifier: clocked at schematic level (not laid out yet): the amplifier chopped and the mirror as three
  rotated units, clocked by the clock cell `blocks/clk` (held by the start-up's new EN port), with the release
  device MXR against the false high-current state (`tests/test_false_high.py`). The DC benches average one op per
  clock phase; the clocked spot check (`tb_core_clk`, lines timed as the cell drives them, and in the full form the
  cell itself in place) gives `vref_ripple` and holds the average to the phases'. In the published report (its run
  named there): `vref_spread_3s` 1.92 % and `amp_offset_3s` 0.48 mV now pass; `psrr_min_band` (-4.5 dB near 85 kHz
  at 1.0 V, 125 C) and `vref_ripple` (1.51 mV with mismatch) do not; the reasons, the recorded attempts and two
  entries of that report that the code has since corrected (`pm_core`, `startup_time`) are in
  `blocks/core/README.md`, "Where the clocked core stands". `make spec BLOCK=core` (FAST=1 for tt/ss/ff) or
  `make characterize` regenerates the figures.
  - pnp units: 16 x pnp_05v5_W0p68L0p68 each (the kit gives the small device a larger flicker exponent AF:
    `noise_1k`). The power-up benches start from zero: `tests/test_benches.py` fails if a `uic` bench's circuit
    sets an initial state (ngspice starts a `tran ... uic` from .nodeset values).
  - Area: `make area` (`reports/area.md`) draws every device of each block's netlist with the kit's Magic
    generator and sums the bounding boxes per class, beside the bare bodies and the layout's bounding box
    where one exists, and holds each block to its line of the floorplan budget (`blocks/tile/README.md`): the core
    with its amplifier needs 1.4 x 11,611 = 16,256 um2 of its 17,500 um2 line (38,948 um2 of footprints before the
    re-sizing); the start-up's layout box (4,025 um2) fits its 4,100 um2 line, as do its 1.4 x footprints and its
    MIM, and the planned mirrors and sink fit theirs; a drawn block's layout box is held to its line too. `make tradeoff-area` scales the matched devices of the core and its amplifier and measures the
    spread, amplifier offset and noise each area gives.
  - The strips' thermal noise is in every noise figure (see "Resistor temperature coefficient").
- Until the rows pass, `make spec BLOCK=core` exits non-zero. CI (`make test`) runs the short
  characterisation (tt, ss, ff; `make characterize` and `make spec` run all five corners) and requires a
  measured figure, or a stated failure condition, for every row.
