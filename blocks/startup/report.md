# startup: generated report (`make spec BLOCK=startup` / `make characterize`; do not edit)

Generated 2026-12-16 19:08; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 387 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| startup_time | 176.3 us | corner=ss, vdd=1.0, temp=-40.0, view=schematic | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | -156 | FAIL |
| startup_off_current | 63.32 nA | corner=ff, vdd=1.3, temp=-40.0, view=schematic | <= 100 nA | (added) the start-up disconnects itself | +36.7 | PASS |

1/2 rows pass.

Information (not a row of this block):

- 10 us ramp, every point (the figure: the slowest settling): settling time after the ramp (us), off current (nA): 176.3 us ()

| corner | vdd | temp | vref | t_settle_us | vref_peak | kick_release_us | pg_min | pg_final | pb_min | pb_final | ioff_na | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.493 | 129 | 0.86 | 109 | 0.0711 | 0.318 | 0.216 | 0.287 | 13.3 | 5.52 |
| tt | 1 | 27 | 0.495 | 56.2 | 0.854 | 3.34 | 0.171 | 0.439 | 0.339 | 0.402 | 16.7 | 6.57 |
| tt | 1 | 125 | 0.495 | 41.3 | 0.846 | 0.775 | 0.277 | 0.599 | 0.386 | 0.555 | 21.7 | 8.43 |
| tt | 1.2 | -40 | 0.493 | 70.2 | 1.06 | 2.34 | 0.117 | 0.519 | 0.334 | 0.484 | 32.8 | 5.58 |
| tt | 1.2 | 27 | 0.495 | 55.9 | 1.05 | 1.06 | 0.198 | 0.64 | 0.39 | 0.598 | 34.5 | 6.62 |
| tt | 1.2 | 125 | 0.495 | 43.7 | 1.04 | 0 | 0.379 | 0.8 | 0.395 | 0.753 | 38.2 | 8.48 |
| tt | 1.3 | -40 | 0.493 | 71.1 | 1.15 | 0.773 | 0.21 | 0.62 | 0.428 | 0.582 | 47 | 5.62 |
| tt | 1.3 | 27 | 0.495 | 55.9 | 1.13 | 0.426 | 0.261 | 0.74 | 0.386 | 0.697 | 46.7 | 6.65 |
| tt | 1.3 | 125 | 0.495 | 44.8 | 1.15 | 0 | 0.428 | 0.9 | 0.399 | 0.851 | 48.8 | 8.51 |
| ss | 1 | -40 | 0.492 | 176 | 0.854 | 158 | 0.0283 | 0.238 | 0.169 | 0.21 | 7.55 | 5.47 |
| ss | 1 | 27 | 0.494 | 94.6 | 0.853 | 5.32 | 0.126 | 0.359 | 0.288 | 0.324 | 10.7 | 6.52 |
| ss | 1 | 125 | 0.494 | 41 | 0.843 | 1.97 | 0.208 | 0.519 | 0.376 | 0.478 | 15.1 | 8.38 |
| ss | 1.2 | -40 | 0.492 | 99.4 | 1.06 | 3.61 | 0.0812 | 0.439 | 0.286 | 0.406 | 21.8 | 5.53 |
| ss | 1.2 | 27 | 0.494 | 58.4 | 1.05 | 2.05 | 0.172 | 0.559 | 0.394 | 0.52 | 24.3 | 6.57 |
| ss | 1.2 | 125 | 0.495 | 43.9 | 1.03 | 0.506 | 0.254 | 0.72 | 0.389 | 0.675 | 28.5 | 8.43 |
| ss | 1.3 | -40 | 0.492 | 74.6 | 1.15 | 2.11 | 0.12 | 0.539 | 0.36 | 0.504 | 32.7 | 5.56 |
| ss | 1.3 | 27 | 0.494 | 57.9 | 1.14 | 1.33 | 0.191 | 0.659 | 0.41 | 0.619 | 33.9 | 6.6 |
| ss | 1.3 | 125 | 0.495 | 44.6 | 1.14 | 0 | 0.317 | 0.82 | 0.4 | 0.774 | 37.1 | 8.46 |
| ff | 1 | -40 | 0.493 | 85.5 | 0.86 | 4.06 | 0.13 | 0.399 | 0.273 | 0.365 | 20.5 | 5.57 |
| ff | 1 | 27 | 0.495 | 54 | 0.856 | 1.83 | 0.207 | 0.519 | 0.37 | 0.479 | 24 | 6.61 |
| ff | 1 | 125 | 0.496 | 39.7 | 0.851 | 0 | 0.382 | 0.679 | 0.418 | 0.633 | 28.9 | 8.48 |
| ff | 1.2 | -40 | 0.493 | 67.2 | 1.06 | 0.968 | 0.213 | 0.6 | 0.409 | 0.561 | 45.5 | 5.63 |
| ff | 1.2 | 27 | 0.495 | 54.6 | 1.04 | 0.349 | 0.268 | 0.72 | 0.368 | 0.676 | 46 | 6.67 |
| ff | 1.2 | 125 | 0.496 | 43 | 1.05 | 0 | 0.441 | 0.879 | 0.419 | 0.83 | 48.7 | 8.53 |
| ff | 1.3 | -40 | 0.493 | 64 | 1.15 | 0.669 | 0.177 | 0.7 | 0.407 | 0.659 | 63.3 | 5.67 |
| ff | 1.3 | 27 | 0.495 | 54.1 | 1.15 | 0 | 0.318 | 0.82 | 0.363 | 0.774 | 60.9 | 6.71 |
| ff | 1.3 | 125 | 0.496 | 44.5 | 1.15 | 0 | 0.456 | 0.98 | 0.423 | 0.928 | 61.4 | 8.57 |

- start-up transients (slowest point and tt 1.2 V 27 C; the figure: the slowest settling): 176.3 us (corner=ss, vdd=1.0, temp=-40.0)

![info_startup_plot](startup_ramp.png)

- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 298 us (seed 4): 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 12 points recovered: 64.07 us (corner=ss, vdd=1.0, temp=-40.0)
- 1 ms supply ramp: settling time after the ramp ends; all 12 points recovered: 15 us (corner=ff, vdd=1.3, temp=-40.0)
