# startup: generated report (`make characterize`, or `make spec BLOCK=startup`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit 16ad9f7, 2026-12-18 15:49; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run), extracted (sign-off run); run time 1121 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

Extracted view: the start-up's layout (R+C extraction, `make pex BLOCK=startup`) beside the core's schematic (the core has no layout yet); the 10 us ramp over the same corners, supplies and temperatures as the schematic column (CI: tt, ss, ff). The Monte Carlo, brown-out and slow-ramp benches run on the schematic only.

| row | typical | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |
|---|---|---|---|---|---|---|---|---|
| startup_time | - | - | corner=tt, vdd=1.0, temp=-40.0 | 14.58 us | corner=fs, vdd=1.0, temp=-40.0 | <= 20 us | - / +5.42 | ERROR: slow ramp: 1 ms supply ramp: settling time after the ramp ends; 1 of 20 points FAILED, first sf 1.0 V -40.0 C: Vref 0.137 V at the end: the core did not start / PASS |
| startup_off_current | 17.09 nA | 76.29 nA | corner=fs, vdd=1.3, temp=125.0 | 79.92 nA | corner=fs, vdd=1.3, temp=125.0 | <= 100 nA | +23.7 / +20.1 | PASS / PASS |

1/2 rows pass (schematic); 2/2 (extracted).

Information (not a row of this block):

- 10 us ramp, every point (the figure: the slowest settling): settling time after the ramp (us), off current (nA): 14.13 us ()

| corner | vdd | temp | vref | t_settle_us | vref_peak | pg_pin_release_us | pg_pin_peak_ua | pg_min | pg_final | pb_min | pb_final | ioff_na | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.499 | 11.8 | 0.561 | 2.87 | 3.51 | 0.246 | 0.363 | 0.0325 | 0.296 | 6.59 | 5.34 |
| tt | 1 | 27 | 0.502 | 10.1 | 0.535 | 1.27 | 2.4 | 0.384 | 0.485 | 0.0668 | 0.406 | 8.31 | 6.35 |
| tt | 1 | 125 | 0.499 | 8.72 | 0.593 | 0 | 3.67 | 0.617 | 0.647 | 0.499 | 0.555 | 14 | 8.11 |
| tt | 1.2 | -40 | 0.5 | 11 | 0.53 | 240 | 4 | 0.513 | 0.564 | 0.128 | 0.492 | 16.2 | 5.39 |
| tt | 1.2 | 27 | 0.502 | 9.67 | 0.553 | 0.0153 | 2.83 | 0.647 | 0.686 | 0.254 | 0.602 | 17.1 | 6.41 |
| tt | 1.2 | 125 | 0.499 | 7.52 | 0.643 | 0 | 3.44 | 0.808 | 0.847 | 0.695 | 0.752 | 22.1 | 8.17 |
| tt | 1.3 | -40 | 0.5 | 11.2 | 0.547 | 240 | 4.2 | 0.628 | 0.665 | 0.23 | 0.59 | 23.3 | 5.43 |
| tt | 1.3 | 27 | 0.502 | 9.63 | 0.574 | 0 | 3.05 | 0.758 | 0.786 | 0.601 | 0.7 | 23.1 | 6.44 |
| tt | 1.3 | 125 | 0.499 | 7.01 | 0.662 | 0 | 2.76 | 0.907 | 0.948 | 0.791 | 0.851 | 27.4 | 8.2 |
| ss | 1 | -40 | 0.499 | 11.7 | 0.499 | 4.97 | 2.84 | 0.218 | 0.282 | 0.0312 | 0.22 | 3.75 | 5.26 |
| ss | 1 | 27 | 0.501 | 5.02 | 0.506 | 2.5 | 2.96 | 0.312 | 0.404 | 0.0535 | 0.33 | 5.29 | 6.27 |
| ss | 1 | 125 | 0.498 | 7.87 | 0.522 | 0.0429 | 1.46 | 0.515 | 0.566 | 0.157 | 0.48 | 8.09 | 8.01 |
| ss | 1.2 | -40 | 0.499 | 5.84 | 0.502 | 3.08 | 4.12 | 0.43 | 0.483 | 0.0949 | 0.415 | 10.8 | 5.32 |
| ss | 1.2 | 27 | 0.501 | 8.07 | 0.509 | 240 | 3.37 | 0.578 | 0.605 | 0.186 | 0.526 | 12 | 6.32 |
| ss | 1.2 | 125 | 0.498 | 7.52 | 0.583 | 0 | 1.45 | 0.732 | 0.767 | 0.626 | 0.676 | 14.7 | 8.07 |
| ss | 1.3 | -40 | 0.499 | 9.87 | 0.509 | 240 | 4.32 | 0.547 | 0.583 | 0.183 | 0.513 | 16.2 | 5.35 |
| ss | 1.3 | 27 | 0.501 | 8.97 | 0.524 | 240 | 3.62 | 0.682 | 0.705 | 0.302 | 0.624 | 16.8 | 6.35 |
| ss | 1.3 | 125 | 0.498 | 7.11 | 0.612 | 0 | 1.49 | 0.825 | 0.867 | 0.714 | 0.775 | 18.9 | 8.09 |
| ff | 1 | -40 | 0.5 | 12.9 | 0.633 | 1.62 | 3 | 0.278 | 0.444 | 0.0344 | 0.372 | 10.2 | 5.41 |
| ff | 1 | 27 | 0.503 | 10.1 | 0.612 | 0.159 | 1.67 | 0.483 | 0.565 | 0.1 | 0.482 | 12 | 6.43 |
| ff | 1 | 125 | 0.5 | 8.04 | 0.63 | 0 | 2.88 | 0.693 | 0.727 | 0.581 | 0.631 | 32 | 8.21 |
| ff | 1.2 | -40 | 0.5 | 11.1 | 0.599 | 240 | 3.33 | 0.587 | 0.645 | 0.164 | 0.568 | 22.5 | 5.47 |
| ff | 1.2 | 27 | 0.503 | 9.55 | 0.643 | 0 | 1.82 | 0.726 | 0.766 | 0.591 | 0.678 | 22.9 | 6.49 |
| ff | 1.2 | 125 | 0.5 | 7.17 | 0.672 | 0 | 3.26 | 0.89 | 0.928 | 0.771 | 0.828 | 42 | 8.27 |
| ff | 1.3 | -40 | 0.5 | 10.9 | 0.623 | 0 | 3.5 | 0.677 | 0.745 | 0.286 | 0.666 | 31.3 | 5.51 |
| ff | 1.3 | 27 | 0.503 | 9.55 | 0.647 | 0 | 1.98 | 0.841 | 0.866 | 0.72 | 0.776 | 30.2 | 6.52 |
| ff | 1.3 | 125 | 0.5 | 6.82 | 0.688 | 0 | 2.56 | 0.988 | 1.03 | 0.867 | 0.926 | 48.2 | 8.3 |
| sf | 1 | -40 | 0.497 | 12.4 | 0.497 | 4.61 | 3.84 | 0.196 | 0.229 | 0.0297 | 0.168 | 3.04 | 5.22 |
| sf | 1 | 27 | 0.499 | 8.94 | 0.499 | 2.31 | 2.56 | 0.308 | 0.351 | 0.0545 | 0.278 | 4.81 | 6.24 |
| sf | 1 | 125 | 0.496 | 4.27 | 0.496 | 0.146 | 1.87 | 0.498 | 0.514 | 0.145 | 0.429 | 8.56 | 7.97 |
| sf | 1.2 | -40 | 0.497 | 4.31 | 0.501 | 1.77 | 4.31 | 0.356 | 0.43 | 0.0498 | 0.363 | 10 | 5.3 |
| sf | 1.2 | 27 | 0.5 | 4.44 | 0.502 | 0.769 | 2.83 | 0.524 | 0.552 | 0.136 | 0.474 | 11.7 | 6.31 |
| sf | 1.2 | 125 | 0.496 | 6.32 | 0.545 | 0 | 2.05 | 0.676 | 0.714 | 0.573 | 0.625 | 15.4 | 8.03 |
| sf | 1.3 | -40 | 0.497 | 8.06 | 0.504 | 1.31 | 4.49 | 0.483 | 0.53 | 0.0889 | 0.461 | 15.5 | 5.33 |
| sf | 1.3 | 27 | 0.5 | 7.99 | 0.514 | 3.39 | 2.95 | 0.632 | 0.652 | 0.269 | 0.572 | 16.6 | 6.34 |
| sf | 1.3 | 125 | 0.496 | 6.41 | 0.578 | 0 | 2.13 | 0.771 | 0.815 | 0.661 | 0.724 | 19.9 | 8.06 |
| fs | 1 | -40 | 0.5 | 14.1 | 0.71 | 2.05 | 2.45 | 0.307 | 0.502 | 0.0378 | 0.428 | 10.8 | 5.42 |
| fs | 1 | 27 | 0.502 | 12.1 | 0.698 | 0.325 | 2.36 | 0.513 | 0.623 | 0.0818 | 0.538 | 12.9 | 6.43 |
| fs | 1 | 125 | 0.5 | 9.11 | 0.66 | 0 | 1.09 | 0.75 | 0.785 | 0.622 | 0.686 | 60.5 | 8.22 |
| fs | 1.2 | -40 | 0.5 | 8.26 | 0.741 | 0.588 | 3.86 | 0.598 | 0.703 | 0.128 | 0.624 | 22.4 | 5.48 |
| fs | 1.2 | 27 | 0.502 | 11 | 0.759 | 0 | 2.89 | 0.768 | 0.824 | 0.614 | 0.734 | 23.2 | 6.49 |
| fs | 1.2 | 125 | 0.5 | 8.22 | 0.699 | 0 | 1.54 | 0.946 | 0.985 | 0.826 | 0.883 | 70.2 | 8.27 |
| fs | 1.3 | -40 | 0.5 | 10.7 | 0.764 | 0 | 4.25 | 0.689 | 0.803 | 0.266 | 0.722 | 30.6 | 5.51 |
| fs | 1.3 | 27 | 0.502 | 10.7 | 0.784 | 0 | 3.13 | 0.881 | 0.924 | 0.748 | 0.832 | 30.1 | 6.52 |
| fs | 1.3 | 125 | 0.5 | 7.77 | 0.715 | 0 | 1.76 | 1.04 | 1.09 | 0.92 | 0.981 | 76.3 | 8.3 |

- start-up transients (slowest point and tt 1.2 V 27 C; the figure: the slowest settling): 14.13 us (corner=fs, vdd=1.0, temp=-40.0)

![info_startup_plot](startup_ramp.png)

- Vref against time over 0..60 us of the 10 us ramp's slowest point and of tt 1.2 V 27 C (the kept waves, at most 400 samples each); the figure: the slowest settling: 14.13 us (corner=fs, vdd=1.0, temp=-40.0)
- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 12.83 us (seed 40): 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 20 points recovered: 17.4 us (corner=ss, vdd=1.0, temp=125.0)
- 1 ms supply ramp: settling time after the ramp ends; 1 of 20 points FAILED, first sf 1.0 V -40.0 C: Vref 0.137 V at the end: the core did not start: 0 us (corner=tt, vdd=1.0, temp=-40.0)
- the 3 slowest ramp points again with the maximum step halved (0.05 us): change of the row's figure (limit 5 %); largest change of one point 0.414 %: 0.2505 % ()

| corner | vdd | temp | t_settle_us | t_settle_half_us | problem |
|---|---|---|---|---|---|
| fs | 1 | -40 | 14.1 | 14.1 | None |
| ff | 1 | -40 | 12.9 | 12.9 | None |
| sf | 1 | -40 | 12.4 | 12.3 | None |

- degenerate states (tb_startup_dc; transients from held initial conditions, the state read 400 us after release; the plot: VDD then stepped down in settled stairs): the core alone reaches false low, false low (moving); the figure: cases in which the core WITH its start-up did not end in the working point: 0 cases (samples=40)

![info_startup_dc](startup_dc.png)


| corner | vdd | temp | initial | vref_alone | idd_ua_alone | pg_alone | state_alone | vref_startup | idd_ua_startup | pg_startup | state_startup |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | -40 | PG at VDD | 0.187 | 1.98 | 0.355 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | PG at VDD/2 | 0.187 | 1.98 | 0.355 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | PG at 0 | 0.0253 | 0.274 | 0.459 | false low | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | Vref at 0.05 V | 0.188 | 1.99 | 0.354 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | none | 0.188 | 1.99 | 0.354 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | 125 | PG at VDD | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | PG at VDD/2 | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | PG at 0 | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | Vref at 0.05 V | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | none | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1.3 | -40 | PG at VDD | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | PG at VDD/2 | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | PG at 0 | 0.0988 | 1.07 | 0.693 | false low (moving) | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | Vref at 0.05 V | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | none | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | 125 | PG at VDD | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | PG at VDD/2 | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | PG at 0 | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | Vref at 0.05 V | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | none | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ff | 1 | -40 | PG at VDD | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | PG at VDD/2 | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | PG at 0 | 0.0727 | 0.801 | 0.572 | false low (moving) | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | Vref at 0.05 V | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | none | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | 125 | PG at VDD | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | PG at VDD/2 | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | PG at 0 | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | Vref at 0.05 V | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | none | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1.3 | -40 | PG at VDD | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | PG at VDD/2 | 0.0219 | 0.255 | 0.933 | false low | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | PG at 0 | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | Vref at 0.05 V | 0.0877 | 0.985 | 0.863 | false low (moving) | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | none | 0.0876 | 0.984 | 0.863 | false low (moving) | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | 125 | PG at VDD | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | PG at VDD/2 | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | PG at 0 | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | Vref at 0.05 V | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | none | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |

