# startup: generated report (`make characterize`, or `make spec BLOCK=startup`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit faed025, 2026-12-18 11:32; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run), extracted (sign-off run); run time 2061 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

Extracted view: the start-up's layout (R+C extraction, `make pex BLOCK=startup`) beside the core's schematic (the core has no layout yet); the 10 us ramp over the same corners, supplies and temperatures as the schematic column (CI: tt, ss, ff). The Monte Carlo, brown-out and slow-ramp benches run on the schematic only.

| row | typical | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |
|---|---|---|---|---|---|---|---|---|
| startup_time | - | - | corner=ss, vdd=1.0, temp=-40.0 | 20.01 us | corner=ss, vdd=1.0, temp=-40.0 | <= 20 us | - / -0.00763 | ERROR: start-up MC: samples failed {'Vref 0.9298 V at the end': 1} / FAIL |
| startup_off_current | 17.09 nA | 76.29 nA | corner=fs, vdd=1.3, temp=125.0 | 79.92 nA | corner=fs, vdd=1.3, temp=125.0 | <= 100 nA | +23.7 / +20.1 | PASS / PASS |

1/2 rows pass (schematic); 1/2 (extracted).

Information (not a row of this block):

- 10 us ramp, every point (the figure: the slowest settling): settling time after the ramp (us), off current (nA): 17.55 us ()

| corner | vdd | temp | vref | t_settle_us | vref_peak | pg_pin_release_us | pg_pin_peak_ua | pg_min | pg_final | pb_min | pb_final | ioff_na | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -40 | 0.499 | 7.59 | 0.501 | 3.48 | 2.71 | 0.327 | 0.363 | 0.0648 | 0.296 | 6.59 | 5.34 |
| tt | 1 | 27 | 0.502 | 11.9 | 0.549 | 0.705 | 2.22 | 0.433 | 0.485 | 0.0916 | 0.406 | 8.31 | 6.35 |
| tt | 1 | 125 | 0.499 | 11.7 | 0.739 | 0 | 3.61 | 0.563 | 0.647 | 0.434 | 0.555 | 14 | 8.11 |
| tt | 1.2 | -40 | 0.5 | 13.5 | 0.569 | 0.938 | 3.06 | 0.524 | 0.564 | 0.131 | 0.492 | 16.2 | 5.39 |
| tt | 1.2 | 27 | 0.502 | 13.2 | 0.734 | 0 | 2.67 | 0.605 | 0.686 | 0.479 | 0.602 | 17.1 | 6.41 |
| tt | 1.2 | 125 | 0.499 | 12.9 | 0.961 | 0 | 3.7 | 0.721 | 0.847 | 0.566 | 0.752 | 22.1 | 8.17 |
| tt | 1.3 | -40 | 0.5 | 13.9 | 0.624 | 240 | 3.23 | 0.606 | 0.665 | 0.207 | 0.59 | 23.3 | 5.43 |
| tt | 1.3 | 27 | 0.502 | 14.4 | 0.896 | 0 | 2.86 | 0.658 | 0.786 | 0.511 | 0.7 | 23.1 | 6.44 |
| tt | 1.3 | 125 | 0.499 | 13.9 | 1.08 | 0 | 3.62 | 0.799 | 0.948 | 0.63 | 0.851 | 27.4 | 8.2 |
| ss | 1 | -40 | 0.499 | 17.1 | 0.499 | 8.55 | 2.78 | 0.275 | 0.282 | 0.0509 | 0.22 | 3.75 | 5.26 |
| ss | 1 | 27 | 0.501 | 6.62 | 0.503 | 2.33 | 2.5 | 0.369 | 0.404 | 0.0849 | 0.33 | 5.29 | 6.27 |
| ss | 1 | 125 | 0.498 | 11.3 | 0.627 | 0 | 1.53 | 0.502 | 0.566 | 0.381 | 0.48 | 8.09 | 8.01 |
| ss | 1.2 | -40 | 0.499 | 12.5 | 0.515 | 240 | 3.13 | 0.437 | 0.483 | 0.109 | 0.415 | 10.8 | 5.32 |
| ss | 1.2 | 27 | 0.501 | 12.1 | 0.578 | 0.414 | 2.96 | 0.571 | 0.605 | 0.186 | 0.526 | 12 | 6.32 |
| ss | 1.2 | 125 | 0.498 | 12.3 | 0.864 | 0 | 1.35 | 0.652 | 0.767 | 0.509 | 0.676 | 14.7 | 8.07 |
| ss | 1.3 | -40 | 0.499 | 13.5 | 0.547 | 240 | 3.28 | 0.547 | 0.583 | 0.178 | 0.513 | 16.2 | 5.35 |
| ss | 1.3 | 27 | 0.501 | 12.7 | 0.661 | 0 | 3.2 | 0.641 | 0.705 | 0.404 | 0.624 | 16.8 | 6.35 |
| ss | 1.3 | 125 | 0.498 | 12.7 | 0.983 | 0 | 1.44 | 0.732 | 0.867 | 0.576 | 0.775 | 18.9 | 8.09 |
| ff | 1 | -40 | 0.5 | 13 | 0.541 | 240 | 2.65 | 0.379 | 0.444 | 0.0597 | 0.372 | 10.2 | 5.41 |
| ff | 1 | 27 | 0.503 | 12.4 | 0.641 | 0 | 1.43 | 0.498 | 0.565 | 0.3 | 0.482 | 12 | 6.43 |
| ff | 1 | 125 | 0.5 | 11.3 | 0.781 | 0 | 3.58 | 0.636 | 0.727 | 0.497 | 0.631 | 32 | 8.21 |
| ff | 1.2 | -40 | 0.5 | 14.1 | 0.672 | 0 | 2.95 | 0.564 | 0.645 | 0.309 | 0.568 | 22.5 | 5.47 |
| ff | 1.2 | 27 | 0.503 | 14.6 | 0.935 | 0 | 1.75 | 0.632 | 0.766 | 0.48 | 0.678 | 22.9 | 6.49 |
| ff | 1.2 | 125 | 0.5 | 13.3 | 0.98 | 0 | 3.8 | 0.794 | 0.928 | 0.629 | 0.828 | 42 | 8.27 |
| ff | 1.3 | -40 | 0.5 | 15.3 | 0.828 | 0 | 3.09 | 0.651 | 0.745 | 0.523 | 0.666 | 31.3 | 5.51 |
| ff | 1.3 | 27 | 0.503 | 16 | 1.09 | 0 | 1.91 | 0.703 | 0.866 | 0.529 | 0.776 | 30.2 | 6.52 |
| ff | 1.3 | 125 | 0.5 | 15 | 1.09 | 0 | 2.92 | 0.865 | 1.03 | 0.682 | 0.926 | 48.2 | 8.3 |
| sf | 1 | -40 | 0.497 | 17.6 | 0.497 | 6.8 | 3.15 | 0.228 | 0.229 | 0.0403 | 0.168 | 3.04 | 5.22 |
| sf | 1 | 27 | 0.499 | 9.21 | 0.499 | 240 | 2.03 | 0.319 | 0.351 | 0.0636 | 0.278 | 4.81 | 6.24 |
| sf | 1 | 125 | 0.496 | 10.2 | 0.587 | 0 | 1.52 | 0.46 | 0.514 | 0.353 | 0.429 | 8.56 | 7.97 |
| sf | 1.2 | -40 | 0.497 | 11.6 | 0.517 | 1.36 | 3.52 | 0.368 | 0.43 | 0.0557 | 0.363 | 10 | 5.3 |
| sf | 1.2 | 27 | 0.5 | 11.8 | 0.583 | 0 | 2.23 | 0.513 | 0.552 | 0.19 | 0.474 | 11.7 | 6.31 |
| sf | 1.2 | 125 | 0.496 | 12.1 | 0.844 | 0 | 1.72 | 0.602 | 0.714 | 0.462 | 0.625 | 15.4 | 8.03 |
| sf | 1.3 | -40 | 0.497 | 13.1 | 0.556 | 0.681 | 3.71 | 0.487 | 0.53 | 0.0911 | 0.461 | 15.5 | 5.33 |
| sf | 1.3 | 27 | 0.5 | 13 | 0.718 | 0 | 2.34 | 0.572 | 0.652 | 0.455 | 0.572 | 16.6 | 6.34 |
| sf | 1.3 | 125 | 0.496 | 13.2 | 0.982 | 0 | 1.8 | 0.678 | 0.815 | 0.523 | 0.724 | 19.9 | 8.06 |
| fs | 1 | -40 | 0.5 | 14.5 | 0.591 | 1.71 | 2.39 | 0.428 | 0.502 | 0.0688 | 0.428 | 10.8 | 5.42 |
| fs | 1 | 27 | 0.502 | 13.4 | 0.709 | 0 | 1.48 | 0.525 | 0.623 | 0.22 | 0.538 | 12.9 | 6.43 |
| fs | 1 | 125 | 0.5 | 12 | 0.784 | 0 | 1 | 0.676 | 0.785 | 0.521 | 0.686 | 60.5 | 8.22 |
| fs | 1.2 | -40 | 0.5 | 14.7 | 0.736 | 0 | 2.73 | 0.591 | 0.703 | 0.19 | 0.624 | 22.4 | 5.48 |
| fs | 1.2 | 27 | 0.502 | 15.3 | 1 | 0 | 1.58 | 0.676 | 0.824 | 0.513 | 0.734 | 23.2 | 6.49 |
| fs | 1.2 | 125 | 0.5 | 12.9 | 0.952 | 0 | 1.19 | 0.858 | 0.985 | 0.694 | 0.883 | 70.2 | 8.27 |
| fs | 1.3 | -40 | 0.5 | 16 | 0.889 | 0 | 2.89 | 0.703 | 0.803 | 0.533 | 0.722 | 30.6 | 5.51 |
| fs | 1.3 | 27 | 0.502 | 16.1 | 1.13 | 0 | 1.8 | 0.744 | 0.924 | 0.56 | 0.832 | 30.1 | 6.52 |
| fs | 1.3 | 125 | 0.5 | 13.7 | 1.05 | 0 | 1.28 | 0.938 | 1.09 | 0.761 | 0.981 | 76.3 | 8.3 |

- start-up transients (slowest point and tt 1.2 V 27 C; the figure: the slowest settling): 17.55 us (corner=sf, vdd=1.0, temp=-40.0)

![info_startup_plot](startup_ramp.png)

- Vref against time over 0..60 us of the 10 us ramp's slowest point and of tt 1.2 V 27 C (the kept waves, at most 400 samples each); the figure: the slowest settling: 17.55 us (corner=sf, vdd=1.0, temp=-40.0)
- start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point; slowest settling 18.33 us (seed 17): 97.5 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref 0.9298 V at the end': 1}
- brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns; all 20 points recovered: 15.96 us (corner=tt, vdd=1.0, temp=125.0)
- 1 ms supply ramp: settling time after the ramp ends; 1 of 20 points FAILED, first sf 1.0 V -40.0 C: Vref 0.1365 V at the end: the core did not start: 3.1 us (corner=sf, vdd=1.3, temp=-40.0)
- degenerate states (tb_startup_dc; transients from held initial conditions, the state read 400 us after release; the plot: VDD then stepped down in settled stairs): the core alone reaches false low, false low (moving); the figure: cases in which the core WITH its start-up did not end in the working point: 0 cases (samples=40)

![info_startup_dc](startup_dc.png)


| corner | vdd | temp | initial | vref_alone | idd_ua_alone | pg_alone | state_alone | vref_startup | idd_ua_startup | pg_startup | state_startup |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | -40 | PG at VDD | 0.0801 | 0.855 | 0.403 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | PG at VDD/2 | 0.0801 | 0.856 | 0.403 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | PG at 0 | 0.0503 | 0.54 | 0.427 | false low | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | Vref at 0.05 V | 0.0804 | 0.858 | 0.403 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | -40 | none | 0.0804 | 0.858 | 0.403 | false low (moving) | 0.499 | 5.26 | 0.282 | working |
| ss | 1 | 125 | PG at VDD | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | PG at VDD/2 | 0.0577 | 0.942 | 0.74 | false low | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | PG at 0 | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | Vref at 0.05 V | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1 | 125 | none | 0.498 | 8 | 0.566 | working | 0.498 | 8.01 | 0.566 | working |
| ss | 1.3 | -40 | PG at VDD | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | PG at VDD/2 | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | PG at 0 | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | Vref at 0.05 V | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | -40 | none | 0.499 | 5.33 | 0.583 | working | 0.499 | 5.35 | 0.583 | working |
| ss | 1.3 | 125 | PG at VDD | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | PG at VDD/2 | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | PG at 0 | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | Vref at 0.05 V | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ss | 1.3 | 125 | none | 0.498 | 8.08 | 0.867 | working | 0.498 | 8.09 | 0.867 | working |
| ff | 1 | -40 | PG at VDD | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | PG at VDD/2 | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | PG at 0 | 0.228 | 2.47 | 0.505 | false low (moving) | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | Vref at 0.05 V | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | -40 | none | 0.5 | 5.4 | 0.444 | working | 0.5 | 5.41 | 0.444 | working |
| ff | 1 | 125 | PG at VDD | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | PG at VDD/2 | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | PG at 0 | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | Vref at 0.05 V | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1 | 125 | none | 0.5 | 8.18 | 0.727 | working | 0.5 | 8.21 | 0.727 | working |
| ff | 1.3 | -40 | PG at VDD | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | PG at VDD/2 | 0.0436 | 0.501 | 0.9 | false low | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | PG at 0 | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | Vref at 0.05 V | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | -40 | none | 0.5 | 5.48 | 0.745 | working | 0.5 | 5.51 | 0.745 | working |
| ff | 1.3 | 125 | PG at VDD | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | PG at VDD/2 | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | PG at 0 | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | Vref at 0.05 V | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |
| ff | 1.3 | 125 | none | 0.5 | 8.26 | 1.03 | working | 0.5 | 8.3 | 1.03 | working |

