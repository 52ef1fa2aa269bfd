# startup: generated report (`make characterize`, or `make spec BLOCK=startup`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit 8903f76, 2026-12-18 04:16; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run), extracted (sign-off run); run time 1160 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

Extracted view: the start-up's layout (R+C extraction, `make pex BLOCK=startup`) beside the core's schematic (the core has no layout yet); the 10 us ramp over the same corners, supplies and temperatures as the schematic column (CI: tt, ss, ff). The Monte Carlo, brown-out and slow-ramp benches run on the schematic only.

| row | typical | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |
|---|---|---|---|---|---|---|---|---|
| startup_time | 14.91 us | 17.23 us | corner=sf, vdd=1.3, temp=-40.0 | 17.14 us | corner=sf, vdd=1.3, temp=-40.0 | <= 20 us | +2.77 / +2.86 | PASS / PASS |
| startup_off_current | 17.09 nA | 76.33 nA | corner=fs, vdd=1.3, temp=125.0 | 79.97 nA | corner=fs, vdd=1.3, temp=125.0 | <= 100 nA | +23.7 / +20 | PASS / PASS |

2/2 rows pass (schematic); 2/2 (extracted).

Information (not a row of this block):

- 10 us ramp, every point (the figure: the slowest settling): settling time after the ramp (us), off current (nA): 17.23 us ()

| corner | vdd | temp | vref | t_settle_us | vref_peak | pg_pin_release_us | pg_pin_peak_ua | pg_min | pg_final | pb_min | pb_final | ioff_na | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.5 | 9.02 | 0.513 | 2.05 | 2.91 | 0.293 | 0.358 | 0.112 | 0.288 | 6.59 | 5.6 |
| tt | 1 | 27 | 0.502 | 10.7 | 0.605 | 0.387 | 3.33 | 0.4 | 0.478 | 0.292 | 0.397 | 8.31 | 6.7 |
| tt | 1 | 125 | 0.499 | 10.9 | 0.779 | 0 | 3.66 | 0.544 | 0.639 | 0.428 | 0.545 | 14 | 8.59 |
| tt | 1.2 | -40 | 0.5 | 13.6 | 0.746 | 240 | 3.26 | 0.465 | 0.559 | 0.335 | 0.484 | 16.2 | 5.66 |
| tt | 1.2 | 27 | 0.502 | 14.9 | 1.02 | 0 | 3.67 | 0.503 | 0.679 | 0.382 | 0.593 | 17.1 | 6.76 |
| tt | 1.2 | 125 | 0.499 | 13.5 | 1.03 | 0 | 3.68 | 0.683 | 0.84 | 0.53 | 0.741 | 22.1 | 8.65 |
| tt | 1.3 | -40 | 0.5 | 15.6 | 0.975 | 0 | 3.42 | 0.485 | 0.659 | 0.37 | 0.582 | 23.3 | 5.7 |
| tt | 1.3 | 27 | 0.502 | 15.8 | 1.15 | 0 | 3.86 | 0.586 | 0.779 | 0.429 | 0.691 | 23.1 | 6.79 |
| tt | 1.3 | 125 | 0.499 | 14.1 | 1.13 | 0 | 4.09 | 0.758 | 0.94 | 0.585 | 0.84 | 27.4 | 8.68 |
| ss | 1 | -40 | 0.499 | 16 | 0.499 | 4.13 | 2.75 | 0.238 | 0.277 | 0.0536 | 0.212 | 3.75 | 5.53 |
| ss | 1 | 27 | 0.501 | 5.3 | 0.504 | 1.6 | 3.39 | 0.338 | 0.398 | 0.21 | 0.321 | 5.29 | 6.62 |
| ss | 1 | 125 | 0.498 | 11.3 | 0.75 | 0 | 1.76 | 0.459 | 0.559 | 0.357 | 0.469 | 8.1 | 8.49 |
| ss | 1.2 | -40 | 0.499 | 12 | 0.564 | 1.3 | 3.37 | 0.408 | 0.478 | 0.247 | 0.408 | 10.8 | 5.59 |
| ss | 1.2 | 27 | 0.501 | 13.9 | 0.858 | 0 | 3.83 | 0.477 | 0.598 | 0.362 | 0.517 | 12 | 6.68 |
| ss | 1.2 | 125 | 0.498 | 13.6 | 1.03 | 0 | 1.96 | 0.592 | 0.759 | 0.446 | 0.666 | 14.7 | 8.55 |
| ss | 1.3 | -40 | 0.499 | 13.8 | 0.724 | 0.561 | 3.54 | 0.493 | 0.578 | 0.353 | 0.506 | 16.2 | 5.62 |
| ss | 1.3 | 27 | 0.501 | 15.4 | 1.08 | 0 | 4.03 | 0.503 | 0.699 | 0.387 | 0.615 | 16.8 | 6.71 |
| ss | 1.3 | 125 | 0.498 | 13.9 | 1.14 | 0 | 2.07 | 0.671 | 0.86 | 0.503 | 0.764 | 18.9 | 8.58 |
| ff | 1 | -40 | 0.5 | 11.4 | 0.554 | 0.823 | 2.78 | 0.349 | 0.439 | 0.193 | 0.364 | 10.2 | 5.67 |
| ff | 1 | 27 | 0.503 | 12.4 | 0.756 | 0 | 2.91 | 0.452 | 0.559 | 0.339 | 0.473 | 12 | 6.77 |
| ff | 1 | 125 | 0.5 | 9.84 | 0.782 | 0 | 2.69 | 0.632 | 0.719 | 0.507 | 0.62 | 32 | 8.68 |
| ff | 1.2 | -40 | 0.501 | 14.9 | 0.93 | 0 | 3.02 | 0.478 | 0.64 | 0.36 | 0.56 | 22.5 | 5.74 |
| ff | 1.2 | 27 | 0.503 | 15.1 | 1.05 | 0 | 3.18 | 0.591 | 0.759 | 0.439 | 0.669 | 22.9 | 6.84 |
| ff | 1.2 | 125 | 0.5 | 12.7 | 1 | 0 | 3.86 | 0.776 | 0.92 | 0.625 | 0.816 | 42 | 8.74 |
| ff | 1.3 | -40 | 0.501 | 16.5 | 1.1 | 0 | 3.17 | 0.577 | 0.74 | 0.428 | 0.658 | 31.3 | 5.77 |
| ff | 1.3 | 27 | 0.503 | 15.7 | 1.16 | 0 | 3.33 | 0.657 | 0.86 | 0.484 | 0.767 | 30.2 | 6.87 |
| ff | 1.3 | 125 | 0.5 | 13.6 | 1.11 | 0 | 4.07 | 0.847 | 1.02 | 0.677 | 0.915 | 48.3 | 8.77 |
| sf | 1 | -40 | 0.497 | 13.9 | 0.497 | 4.3 | 3.22 | 0.199 | 0.224 | 0.041 | 0.161 | 3.04 | 5.49 |
| sf | 1 | 27 | 0.5 | 10.5 | 0.555 | 1.24 | 2.21 | 0.271 | 0.345 | 0.196 | 0.27 | 4.81 | 6.59 |
| sf | 1 | 125 | 0.495 | 13.6 | 0.839 | 0 | 1.89 | 0.398 | 0.506 | 0.286 | 0.418 | 8.56 | 8.45 |
| sf | 1.2 | -40 | 0.498 | 14.7 | 0.775 | 0.726 | 3.62 | 0.305 | 0.425 | 0.215 | 0.356 | 10 | 5.57 |
| sf | 1.2 | 27 | 0.5 | 15.8 | 1.04 | 0 | 2.62 | 0.401 | 0.546 | 0.274 | 0.466 | 11.7 | 6.66 |
| sf | 1.2 | 125 | 0.496 | 14.4 | 1.07 | 0 | 2.2 | 0.463 | 0.707 | 0.32 | 0.615 | 15.4 | 8.52 |
| sf | 1.3 | -40 | 0.498 | 17.2 | 1.06 | 0 | 3.8 | 0.392 | 0.525 | 0.27 | 0.454 | 15.5 | 5.61 |
| sf | 1.3 | 27 | 0.5 | 16.2 | 1.17 | 0 | 2.85 | 0.426 | 0.646 | 0.282 | 0.564 | 16.6 | 6.69 |
| sf | 1.3 | 125 | 0.496 | 14.5 | 1.17 | 0 | 2.35 | 0.556 | 0.807 | 0.37 | 0.713 | 19.9 | 8.54 |
| fs | 1 | -40 | 0.5 | 11.8 | 0.543 | 1.13 | 3.85 | 0.387 | 0.497 | 0.187 | 0.42 | 10.8 | 5.68 |
| fs | 1 | 27 | 0.502 | 11.8 | 0.626 | 0 | 2.72 | 0.547 | 0.617 | 0.359 | 0.529 | 12.9 | 6.77 |
| fs | 1 | 125 | 0.5 | 9.8 | 0.758 | 0 | 1.34 | 0.7 | 0.777 | 0.563 | 0.675 | 60.5 | 8.69 |
| fs | 1.2 | -40 | 0.5 | 13.6 | 0.825 | 0 | 4.12 | 0.556 | 0.698 | 0.39 | 0.616 | 22.4 | 5.74 |
| fs | 1.2 | 27 | 0.503 | 13.7 | 0.917 | 0 | 3.05 | 0.701 | 0.817 | 0.555 | 0.725 | 23.2 | 6.84 |
| fs | 1.2 | 125 | 0.5 | 10.3 | 0.917 | 0 | 1.31 | 0.868 | 0.977 | 0.722 | 0.872 | 70.2 | 8.74 |
| fs | 1.3 | -40 | 0.5 | 14.8 | 0.944 | 0 | 4.22 | 0.664 | 0.798 | 0.487 | 0.714 | 30.6 | 5.77 |
| fs | 1.3 | 27 | 0.503 | 15.1 | 1.1 | 0 | 3.18 | 0.761 | 0.918 | 0.606 | 0.823 | 30.1 | 6.87 |
| fs | 1.3 | 125 | 0.5 | 11.4 | 1.03 | 0 | 1.18 | 0.942 | 1.08 | 0.786 | 0.97 | 76.3 | 8.77 |

- start-up transients (slowest point and tt 1.2 V 27 C; the figure: the slowest settling): 17.23 us (corner=sf, vdd=1.3, temp=-40.0)

![info_startup_plot](startup_ramp.png)

- Vref against time over 0..60 us of the 10 us ramp's slowest point and of tt 1.2 V 27 C (the kept waves, at most 400 samples each); the figure: the slowest settling: 17.23 us (corner=sf, vdd=1.3, temp=-40.0)
- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 17.01 us (seed 24): 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 20 points recovered: 13.94 us (corner=fs, vdd=1.3, temp=-40.0)
- 1 ms supply ramp: settling time after the ramp ends; all 20 points recovered: 2.1 us (corner=sf, vdd=1.3, temp=-40.0)
- the 3 slowest ramp points again with the maximum step halved (0.05 us): change of the row's figure (limit 5 %); largest change of one point 0.224 %: 0.2236 % ()

| corner | vdd | temp | t_settle_us | t_settle_half_us | problem |
|---|---|---|---|---|---|
| sf | 1.3 | -40 | 17.2 | 17.3 | None |
| ff | 1.3 | -40 | 16.5 | 16.4 | None |
| sf | 1.3 | 27 | 16.2 | 16.2 | None |

- degenerate states (tb_startup_dc; transients from held initial conditions, the state read 400 us after release; the plot: VDD then stepped down in settled stairs): the core alone reaches false low (moving); the figure: cases in which the core WITH its start-up did not end in the working point (first: ss 1.3 V -40.0 C from PG at 0: false): 1 cases (samples=40)

![info_startup_dc](startup_dc.png)


| corner | vdd | temp | initial | vref_alone | idd_ua_alone | pg_alone | state_alone | vref_startup | idd_ua_startup | pg_startup | state_startup |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | -40 | PG at VDD | 0.499 | 5.52 | 0.277 | working | 0.499 | 5.53 | 0.277 | working |
| ss | 1 | -40 | PG at VDD/2 | 0.499 | 5.52 | 0.277 | working | 0.499 | 5.53 | 0.277 | working |
| ss | 1 | -40 | PG at 0 | 0.0783 | 0.91 | 0.399 | false low (moving) | 0.499 | 5.53 | 0.277 | working |
| ss | 1 | -40 | Vref at 0.05 V | 0.499 | 5.52 | 0.277 | working | 0.499 | 5.53 | 0.277 | working |
| ss | 1 | -40 | none | 0.499 | 5.52 | 0.277 | working | 0.499 | 5.53 | 0.277 | working |
| ss | 1 | 125 | PG at VDD | 0.498 | 8.48 | 0.559 | working | 0.498 | 8.49 | 0.559 | working |
| ss | 1 | 125 | PG at VDD/2 | 0.498 | 8.48 | 0.559 | working | 0.498 | 8.49 | 0.559 | working |
| ss | 1 | 125 | PG at 0 | 0.498 | 8.48 | 0.559 | working | 0.498 | 8.49 | 0.559 | working |
| ss | 1 | 125 | Vref at 0.05 V | 0.498 | 8.48 | 0.559 | working | 0.498 | 8.49 | 0.559 | working |
| ss | 1 | 125 | none | 0.498 | 8.48 | 0.559 | working | 0.498 | 8.49 | 0.559 | working |
| ss | 1.3 | -40 | PG at VDD | 0.499 | 5.61 | 0.578 | working | 0.499 | 5.62 | 0.578 | working |
| ss | 1.3 | -40 | PG at VDD/2 | 0.499 | 5.61 | 0.578 | working | 0.499 | 5.62 | 0.578 | working |
| ss | 1.3 | -40 | PG at 0 | 0.499 | 5.61 | 0.578 | working | 1.21 | 26.9 | 0.208 | false |
| ss | 1.3 | -40 | Vref at 0.05 V | 0.499 | 5.61 | 0.578 | working | 0.499 | 5.62 | 0.578 | working |
| ss | 1.3 | -40 | none | 0.499 | 5.61 | 0.578 | working | 0.499 | 5.62 | 0.578 | working |
| ss | 1.3 | 125 | PG at VDD | 0.498 | 8.56 | 0.86 | working | 0.498 | 8.58 | 0.86 | working |
| ss | 1.3 | 125 | PG at VDD/2 | 0.498 | 8.56 | 0.86 | working | 0.498 | 8.58 | 0.86 | working |
| ss | 1.3 | 125 | PG at 0 | 0.498 | 8.56 | 0.86 | working | 0.498 | 8.58 | 0.86 | working |
| ss | 1.3 | 125 | Vref at 0.05 V | 0.498 | 8.56 | 0.86 | working | 0.498 | 8.58 | 0.86 | working |
| ss | 1.3 | 125 | none | 0.498 | 8.56 | 0.86 | working | 0.498 | 8.58 | 0.86 | working |
| ff | 1 | -40 | PG at VDD | 0.5 | 5.66 | 0.439 | working | 0.5 | 5.67 | 0.439 | working |
| ff | 1 | -40 | PG at VDD/2 | 0.5 | 5.66 | 0.439 | working | 0.5 | 5.67 | 0.439 | working |
| ff | 1 | -40 | PG at 0 | 0.5 | 5.66 | 0.439 | working | 0.5 | 5.67 | 0.439 | working |
| ff | 1 | -40 | Vref at 0.05 V | 0.5 | 5.66 | 0.439 | working | 0.5 | 5.67 | 0.439 | working |
| ff | 1 | -40 | none | 0.5 | 5.66 | 0.439 | working | 0.5 | 5.67 | 0.439 | working |
| ff | 1 | 125 | PG at VDD | 0.5 | 8.66 | 0.719 | working | 0.5 | 8.68 | 0.719 | working |
| ff | 1 | 125 | PG at VDD/2 | 0.5 | 8.66 | 0.719 | working | 0.5 | 8.68 | 0.719 | working |
| ff | 1 | 125 | PG at 0 | 0.5 | 8.66 | 0.719 | working | 0.5 | 8.68 | 0.719 | working |
| ff | 1 | 125 | Vref at 0.05 V | 0.5 | 8.66 | 0.719 | working | 0.5 | 8.68 | 0.719 | working |
| ff | 1 | 125 | none | 0.5 | 8.66 | 0.719 | working | 0.5 | 8.68 | 0.719 | working |
| ff | 1.3 | -40 | PG at VDD | 0.501 | 5.74 | 0.74 | working | 0.501 | 5.77 | 0.74 | working |
| ff | 1.3 | -40 | PG at VDD/2 | 0.501 | 5.74 | 0.74 | working | 0.501 | 5.77 | 0.74 | working |
| ff | 1.3 | -40 | PG at 0 | 0.501 | 5.74 | 0.74 | working | 0.501 | 5.77 | 0.74 | working |
| ff | 1.3 | -40 | Vref at 0.05 V | 0.501 | 5.74 | 0.74 | working | 0.501 | 5.77 | 0.74 | working |
| ff | 1.3 | -40 | none | 0.501 | 5.74 | 0.74 | working | 0.501 | 5.77 | 0.74 | working |
| ff | 1.3 | 125 | PG at VDD | 0.5 | 8.73 | 1.02 | working | 0.5 | 8.77 | 1.02 | working |
| ff | 1.3 | 125 | PG at VDD/2 | 0.5 | 8.73 | 1.02 | working | 0.5 | 8.77 | 1.02 | working |
| ff | 1.3 | 125 | PG at 0 | 0.5 | 8.73 | 1.02 | working | 0.5 | 8.77 | 1.02 | working |
| ff | 1.3 | 125 | Vref at 0.05 V | 0.5 | 8.73 | 1.02 | working | 0.5 | 8.77 | 1.02 | working |
| ff | 1.3 | 125 | none | 0.5 | 8.73 | 1.02 | working | 0.5 | 8.77 | 1.02 | working |

