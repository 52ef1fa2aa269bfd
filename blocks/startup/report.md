# startup: generated report (`make spec BLOCK=startup` / `make characterize`; do not edit)

Generated 2026-12-17 07:03; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 136 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

Extracted view: the start-up's layout (R+C extraction, `make pex BLOCK=startup`) beside the core's schematic (the core has no layout yet); the 10 us ramp over the same corners, supplies and temperatures as the schematic column (CI: tt, ss, ff). The Monte Carlo, brown-out and slow-ramp benches run on the schematic only.

| row | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |
|---|---|---|---|---|---|---|---|
| startup_time | 283.3 us | corner=ss, vdd=1.0, temp=-40.0 | 289.4 us | corner=ss, vdd=1.0, temp=-40.0 | <= 20 us | -263 / -269 | FAIL / FAIL |
| startup_off_current | 63.32 nA | corner=ff, vdd=1.3, temp=-40.0 | 63.22 nA | corner=ff, vdd=1.3, temp=-40.0 | <= 100 nA | +36.7 / +36.8 | PASS / PASS |

1/2 rows pass (schematic); 1/2 (extracted).

Information (not a row of this block):

- 10 us ramp, every point (the figure: the slowest settling): settling time after the ramp (us), off current (nA): 283.3 us ()

| corner | vdd | temp | vref | t_settle_us | vref_peak | kick_release_us | kick_peak_ua | pg_min | pg_final | pb_min | pb_final | ioff_na | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.496 | 159 | 0.871 | 137 | 1.63 | 0.0679 | 0.323 | 0.22 | 0.293 | 13.3 | 5.32 |
| tt | 1 | 27 | 0.499 | 55.2 | 0.864 | 3.27 | 1.31 | 0.164 | 0.444 | 0.339 | 0.408 | 16.7 | 6.33 |
| tt | 1 | 125 | 0.497 | 40.5 | 0.854 | 0.665 | 0.966 | 0.272 | 0.606 | 0.386 | 0.563 | 21.7 | 8.08 |
| tt | 1.2 | -40 | 0.496 | 69.2 | 1.07 | 2.29 | 2.85 | 0.11 | 0.524 | 0.336 | 0.489 | 32.8 | 5.37 |
| tt | 1.2 | 27 | 0.499 | 55.7 | 1.06 | 1.05 | 2.11 | 0.193 | 0.645 | 0.39 | 0.604 | 34.5 | 6.38 |
| tt | 1.2 | 125 | 0.497 | 43.8 | 1.05 | 0 | 1.11 | 0.387 | 0.806 | 0.406 | 0.76 | 38.2 | 8.14 |
| tt | 1.3 | -40 | 0.496 | 70.3 | 1.16 | 0.97 | 3.19 | 0.181 | 0.624 | 0.422 | 0.587 | 47 | 5.41 |
| tt | 1.3 | 27 | 0.499 | 54.9 | 1.14 | 0.252 | 2.23 | 0.273 | 0.745 | 0.389 | 0.703 | 46.7 | 6.41 |
| tt | 1.3 | 125 | 0.497 | 44.8 | 1.15 | 0 | 1.18 | 0.43 | 0.906 | 0.42 | 0.859 | 48.8 | 8.17 |
| ss | 1 | -40 | 0.496 | 283 | 0.866 | 257 | 1.34 | 0.0307 | 0.243 | 0.178 | 0.216 | 7.55 | 5.27 |
| ss | 1 | 27 | 0.498 | 89.2 | 0.862 | 5.6 | 1.1 | 0.123 | 0.364 | 0.29 | 0.33 | 10.7 | 6.28 |
| ss | 1 | 125 | 0.495 | 40.3 | 0.851 | 1.94 | 0.856 | 0.205 | 0.526 | 0.376 | 0.485 | 15.1 | 8.02 |
| ss | 1.2 | -40 | 0.496 | 97.1 | 1.07 | 3.44 | 2.47 | 0.0804 | 0.443 | 0.29 | 0.411 | 21.8 | 5.33 |
| ss | 1.2 | 27 | 0.498 | 56.2 | 1.06 | 1.93 | 1.87 | 0.176 | 0.564 | 0.398 | 0.526 | 24.3 | 6.33 |
| ss | 1.2 | 125 | 0.495 | 43.2 | 1.04 | 0.576 | 1.27 | 0.256 | 0.726 | 0.395 | 0.682 | 28.5 | 8.07 |
| ss | 1.3 | -40 | 0.496 | 71.7 | 1.17 | 2.41 | 3.01 | 0.0817 | 0.544 | 0.34 | 0.509 | 32.7 | 5.36 |
| ss | 1.3 | 27 | 0.498 | 56 | 1.15 | 1.3 | 2.21 | 0.175 | 0.665 | 0.41 | 0.625 | 33.9 | 6.36 |
| ss | 1.3 | 125 | 0.495 | 44 | 1.14 | 0 | 1.34 | 0.319 | 0.826 | 0.411 | 0.781 | 37.1 | 8.1 |
| ff | 1 | -40 | 0.497 | 86.5 | 0.872 | 3.56 | 1.93 | 0.128 | 0.404 | 0.28 | 0.371 | 20.5 | 5.36 |
| ff | 1 | 27 | 0.499 | 53.4 | 0.865 | 1.81 | 1.52 | 0.198 | 0.524 | 0.37 | 0.485 | 24 | 6.37 |
| ff | 1 | 125 | 0.497 | 39.8 | 0.859 | 0 | 0.636 | 0.381 | 0.685 | 0.419 | 0.64 | 28.9 | 8.13 |
| ff | 1.2 | -40 | 0.497 | 66 | 1.07 | 1.2 | 3.12 | 0.184 | 0.604 | 0.401 | 0.567 | 45.5 | 5.42 |
| ff | 1.2 | 27 | 0.499 | 53.4 | 1.05 | 0.321 | 2.15 | 0.263 | 0.725 | 0.369 | 0.682 | 46 | 6.43 |
| ff | 1.2 | 125 | 0.497 | 43.7 | 1.06 | 0 | 0.798 | 0.441 | 0.886 | 0.437 | 0.837 | 48.7 | 8.19 |
| ff | 1.3 | -40 | 0.497 | 64.7 | 1.15 | 0.254 | 3.19 | 0.245 | 0.705 | 0.403 | 0.665 | 63.3 | 5.46 |
| ff | 1.3 | 27 | 0.499 | 53.2 | 1.15 | 0 | 2.25 | 0.319 | 0.825 | 0.365 | 0.78 | 60.9 | 6.47 |
| ff | 1.3 | 125 | 0.498 | 46.7 | 1.15 | 0 | 0.849 | 0.457 | 0.986 | 0.454 | 0.936 | 61.4 | 8.22 |

- start-up transients (slowest point and tt 1.2 V 27 C; the figure: the slowest settling): 283.3 us (corner=ss, vdd=1.0, temp=-40.0)

![info_startup_plot](startup_ramp.png)

- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 312.9 us (seed 10): 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 12 points recovered: 68.18 us (corner=ss, vdd=1.0, temp=-40.0)
- 1 ms supply ramp: settling time after the ramp ends; all 12 points recovered: 15 us (corner=tt, vdd=1.3, temp=-40.0)
- degenerate states (tb_startup_dc): run in the full mode only (make spec BLOCK=startup, or make corners): nan  ()
