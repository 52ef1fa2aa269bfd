# Harness benchmark

Written by `python -m dovetail.benchmark --ci` on 2026-12-16 04:50, all figures from this one run.
Machine: x86_64, 8 cores (os.cpu_count); ngspice-45 : Circuit level simulation program.

## Kit load: full combined library vs trimmed per-section library

An empty deck with the tt header (xhigh_po TC copy + library section), median of 3 ngspice starts.

| library | load (s) |
| --- | --- |
| full `libs.tech/combined/sky130.lib.spice` tt (DOVETAIL_FULL_LIB=1) | 4.28 |
| trimmed (`dovetail.kit.trimmed_lib`, default) | 0.12 |
| **speed-up** | **36.4x** |

## Grid and Monte Carlo

Test case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror into 20k||1p; per point: op, `dc temp` -40..125 C (34 points), ac 10 Hz..1 GHz. Grid = 5 corner decks x 3 VDD x 3 T (one ngspice process per corner). MC = tt_mm, each sample at 3 VDD x 3 T; 1 worker = one ngspice process for all seeds; W workers = one chunk of seeds per worker. Speed-up is against 1 worker with the same library.

| run | library | workers | time (s) | speed-up | speed-up / workers | vs full, same workers |
| --- | --- | --- | --- | --- | --- | --- |
| grid (45 points) | full | 1 | 21.06 | 1.00 | 1.00 |  |
| grid (45 points) | full | 8 | 4.80 | 4.39 | 0.55 |  |
| MC 200 samples x 9 points | full | 1 | 23.46 | 1.00 | 1.00 |  |
| MC 200 samples x 9 points | full | 8 | 23.59 | 0.99 | 0.12 |  |
| grid (45 points) | trimmed | 1 | 1.10 | 1.00 | 1.00 | 19.1x |
| grid (45 points) | trimmed | 2 | 0.67 | 1.63 | 0.82 |  |
| grid (45 points) | trimmed | 4 | 0.47 | 2.36 | 0.59 |  |
| grid (45 points) | trimmed | 8 | 0.41 | 2.66 | 0.33 | 11.6x |
| MC 200 samples x 9 points | trimmed | 1 | 16.61 | 1.00 | 1.00 | 1.4x |
| MC 200 samples x 9 points | trimmed | 2 | 8.55 | 1.94 | 0.97 |  |
| MC 200 samples x 9 points | trimmed | 4 | 7.71 | 2.15 | 0.54 |  |
| MC 200 samples x 9 points | trimmed | 8 | 15.79 | 1.05 | 0.13 | 1.5x |

Same figures full vs trimmed and serial vs parallel (rel. 1e-6): yes. MC yield against the case's (loose) specs: 200/200.

Monte Carlo speed-up at 8 workers (trimmed): 1.05 = 0.13 x workers (goal 0.7 x workers: NOT met, see the probe below).

## Host scaling probe (trimmed library)

k identical single-process MC decks (25 samples each) started side by side; if the host scaled perfectly each copy would take as long as one alone.

| copies side by side | wall time (s) | time per copy / time alone |
| --- | --- | --- |
| 1 | 2.09 | 1.00 |
| 2 | 2.17 | 1.03 |
| 4 | 3.82 | 1.83 |
| 8 | 13.97 | 6.67 |

Usable parallelism by the probe (largest k whose copies run within 1.25 x alone): 2. os.cpu_count() reports 8; the machine kind is documented with 2 cores, and other processes on the host (e.g. other simulations) share them. MC speed-up at 2 workers: 1.94 = 0.97 x workers (goal 0.7 x workers: met).

Set DOVETAIL_WORKERS to the usable count when the probe shows the host saturating.

<!-- ci-stages -->
## CI stages

Clean-clone runs of `.ci/run` (empty HOME, `/usr/bin/time -v`); a stage is the tests of one file, the session's sign-off is its own stage. Written by `python -m dovetail.cistages`.

| run | wall (min) | CPU user + sys (min) | pytest | exit | build/ (MB) | commit | date |
|---|---|---|---|---|---|---|---|
| 2 cores: taskset -c 0,1, DOVETAIL_WORKERS=2 (commit 30ef303) | 42.2 | 61.7 | 1359 passed in 2511.75s (0:41:51) | 0 | 23.5 | 30ef303 | 2026-12-18 05:49 UTC |

| stage | 2 cores: taskset -c 0,1, DOVETAIL_WORKERS=2 (commit 30ef303) (s) |
|---|---|
| tests/test_core_char.py | 1179 |
| sign-off of startup (session fixture) | 542 |
| tests/test_signoff.py | 257 |
| tests/test_startup.py | 89 |
| tests/test_crosscheck_ac.py | 72 |
| tests/test_typ_data.py | 44 |
| tests/test_crosscheck_startup_mc.py | 37 |
| tests/test_crosscheck_op.py | 34 |
| tests/test_sizing.py | 33 |
| tests/test_core_faults.py | 31 |
| tests/test_core_dc.py | 28 |
| tests/test_amp_gain.py | 26 |
| tests/test_gate_inputs.py | 22 |
| tests/test_trimmed_lib.py | 19 |
| tests/test_headroom.py | 19 |
| tests/test_schgen.py | 18 |
| tests/test_crosscheck_noise_pm.py | 13 |
| tests/test_area.py | 7 |
| tests/test_progress.py | 7 |
| tests/test_banba.py | 4 |
| tests/test_budgets.py | 4 |
| tests/test_datasheet.py | 4 |
| tests/test_floorplan.py | 3 |
| tests/test_bench_conditions.py | 2 |
| tests/test_unmet.py | 2 |
| tests/test_core_info.py | 2 |
| tests/test_harness.py | 2 |
| tests/test_blocks.py | 2 |
| tests/test_flow.py | 1 |
| tests/test_extremes.py | 1 |
| tests/test_kit_models.py | 1 |
| tests/test_counts.py | 1 |
| tests/test_spec.py | 1 |
| tests/test_spec_gates.py | 0 |
| tests/test_measures.py | 0 |
| tests/test_worst_case.py | 0 |
| tests/test_layout_lib.py | 0 |
| tests/test_clean_tree.py | 0 |
| tests/test_cistages.py | 0 |
| tests/test_thesis.py | 0 |
| tests/test_cibudget.py | 0 |
| tests/test_benches.py | 0 |
| **all tests** | **2509** |

<!-- /ci-stages -->
