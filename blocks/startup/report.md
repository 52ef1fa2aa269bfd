# startup: generated report (`make spec BLOCK=startup` / `make characterize`; do not edit)

Generated 2026-12-16 16:30; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 447 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| startup_time | 176.3 us | corner=ss, vdd=1.0, temp=-40.0, view=schematic | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | -156 | FAIL |
| startup_off_current | 63.32 nA | corner=ff, vdd=1.3, temp=-40.0, view=schematic | <= 100 nA | (added) the start-up disconnects itself | +36.7 | PASS |

1/2 rows pass.

Information (not a row of this block):

- 10 us ramp, every point: settling time after the ramp (us), off current (nA): 63.99 us ()

| corner | vdd | temp | vref | t_settle_us | ioff_na | idd_ua |
|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.493 | 129 | 13.3 | 5.52 |
| tt | 1 | 27 | 0.495 | 56.2 | 16.7 | 6.57 |
| tt | 1 | 125 | 0.495 | 41.3 | 21.7 | 8.43 |
| tt | 1.2 | -40 | 0.493 | 70.2 | 32.8 | 5.58 |
| tt | 1.2 | 27 | 0.495 | 55.9 | 34.5 | 6.62 |
| tt | 1.2 | 125 | 0.495 | 43.7 | 38.2 | 8.48 |
| tt | 1.3 | -40 | 0.493 | 71.1 | 47 | 5.62 |
| tt | 1.3 | 27 | 0.495 | 55.9 | 46.7 | 6.65 |
| tt | 1.3 | 125 | 0.495 | 44.8 | 48.8 | 8.51 |
| ss | 1 | -40 | 0.492 | 176 | 7.55 | 5.47 |
| ss | 1 | 27 | 0.494 | 94.6 | 10.7 | 6.52 |
| ss | 1 | 125 | 0.494 | 41 | 15.1 | 8.38 |
| ss | 1.2 | -40 | 0.492 | 99.4 | 21.8 | 5.53 |
| ss | 1.2 | 27 | 0.494 | 58.4 | 24.3 | 6.57 |
| ss | 1.2 | 125 | 0.495 | 43.9 | 28.5 | 8.43 |
| ss | 1.3 | -40 | 0.492 | 74.6 | 32.7 | 5.56 |
| ss | 1.3 | 27 | 0.494 | 57.9 | 33.9 | 6.6 |
| ss | 1.3 | 125 | 0.495 | 44.6 | 37.1 | 8.46 |
| ff | 1 | -40 | 0.493 | 85.5 | 20.5 | 5.57 |
| ff | 1 | 27 | 0.495 | 54 | 24 | 6.61 |
| ff | 1 | 125 | 0.496 | 39.7 | 28.9 | 8.48 |
| ff | 1.2 | -40 | 0.493 | 67.2 | 45.5 | 5.63 |
| ff | 1.2 | 27 | 0.495 | 54.6 | 46 | 6.67 |
| ff | 1.2 | 125 | 0.496 | 43 | 48.7 | 8.53 |
| ff | 1.3 | -40 | 0.493 | 64 | 63.3 | 5.67 |
| ff | 1.3 | 27 | 0.495 | 54.1 | 60.9 | 6.71 |
| ff | 1.3 | 125 | 0.496 | 44.5 | 61.4 | 8.57 |

- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 298 us (seed 4): 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 12 points recovered: 64.07 us (corner=ss, vdd=1.0, temp=-40.0)
- 1 ms supply ramp: settling time after the ramp ends; all 12 points recovered: 15 us (corner=ff, vdd=1.3, temp=-40.0)
