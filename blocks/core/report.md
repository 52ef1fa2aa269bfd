# core: generated report (`make characterize`, or `make spec BLOCK=core`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --block core --full` at commit 796084d+changes, 2026-12-18 08:29; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run); run time 354 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | typical | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|---|
| vref_nom | 0.5018 V | 0.5018 V | corner=tt, vdd=1.2, temp=27.0 | 0.49 .. 0.51 V | near 0.5 V | +0.00824 | PASS |
| vref_spread_3s | 1.435 % | 1.62 % | corner=ff, vdd=1.2, temp=27.0 | <= 2 % | within +-2 % | +0.38 | PASS |
| vref_tc_box | 31.1 ppm/C | 44.14 ppm/C | corner=sf, vdd=1.0 | <= 60 ppm/C | at most 60 ppm/C | +15.9 | PASS |
| vref_line_reg | 0.6337 mV/V | 1.3 mV/V | corner=fs, temp=-40.0 | <= 5 mV/V | at most 5 mV/V | +3.7 | PASS |
| psrr_dc | 65.07 dB | 46.55 dB | corner=fs, vdd=1.0, temp=-40.0 | >= 50 dB | at least 50 dB at DC | -3.45 | FAIL |
| psrr_1meg | 22.13 dB | 21.73 dB | corner=ff, vdd=1.3, temp=-40.0 | >= 20 dB | at least 20 dB at 1 MHz | +1.73 | PASS |
| noise_1k | 0.7292 uV/rtHz | 0.8944 uV/rtHz | corner=sf, vdd=1.2, temp=125.0 | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | +0.106 | PASS |
| core_current | 6.406 uA | 8.302 uA | corner=fs, vdd=1.3, temp=125.0 | <= 10 uA | at most 10 uA | +1.7 | PASS |
| pm_core | 86.85 deg | 83.45 deg | corner=ss, vdd=1.0, temp=27.0 | >= 55 deg | at least 55 deg | +28.5 | PASS |
| startup_time | 13.19 us | 17.53 us | corner=sf, vdd=1.0, temp=-40.0 | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | +2.47 | PASS |

9/10 rows pass (schematic).

Information (not a row of this block):

- Vref against temperature per corner at VDD 1.2 V (the op grid's 13 temperatures) and the box of vref_tc_box's curve; the figure: its box TC: 44.14 ppm/C (corner=sf, vdd=1.0)
- PSRR against frequency, 1 Hz..10 MHz (the ac bench's kept curves) at psrr_dc's and psrr_1meg's worst points and at tt 1.2 V 27 C; the figure: psrr_dc's worst: 46.55 dB (corner=fs, vdd=1.0, temp=-40.0)
- Vref noise density against frequency, 100 Hz..10 kHz (the ac bench's noise run) at noise_1k's worst point and at tt 1.2 V 27 C; the figure: noise_1k's worst: 0.8944 uV/rtHz (corner=sf, vdd=1.2, temp=125.0)
- vref_spread_3s's 95 % interval from the chi-square interval of a 40-sample sigma (the mean as measured), at its worst corner: 1.38 .. 2.00 % around 1.62 % (the upper end given): 2 % (corner=ff, vdd=1.2, temp=27.0, samples=40)
- Vref of the spread's Monte Carlo samples (27 C, 1.2 V) at its worst corner and at tt, beside Vref(tt, 27 C, 1.2 V) and the +- window of vref_spread_3s; the figure: the spread: 1.62 % (corner=ff, vdd=1.2, temp=27.0, samples=40)
- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- lowest PSRR over 1 Hz..10 MHz (20 points per decade; the rows read only 1 Hz and 1 MHz), worst point, at 85 kHz; the table: each corner's worst point, with its PSRR at 1 Hz and 1 MHz: -4.568 dB (corner=ss, vdd=1.0, temp=125.0)

![info_psrr_sweep](psrr_sweep.png)


| corner | vdd | temp | psrr_min_db | f_min_khz | psrr_1hz_db | psrr_1mhz_db |
|---|---|---|---|---|---|---|
| tt | 1 | 125 | -4.32 | 86.2 | 58.6 | 37.1 |
| ss | 1 | 125 | -4.57 | 85 | 59.4 | 41.2 |
| ff | 1 | 125 | -4.11 | 86.7 | 54.5 | 35 |
| sf | 1 | 125 | -4.53 | 86.6 | 54.8 | 59 |
| fs | 1 | 125 | -4.26 | 83.9 | 61.1 | 33.6 |

- box TC at 1.2 V over the 13 temperatures (the vref_tc_box method) with the xhigh_po body's tc1 at 0.75x/1x/1.25x the kit's card, at tt and at sf, where vref_tc_box is worst; at tt 0.75x: 43.8, 1x: 31.1, 1.25x: 34.1 ppm/C; the figure: the largest of the table, at 0.75x: 54.82 ppm/C (corner=sf, vdd=1.2)

| corner | vdd | tc1_x | tc_ppm | span_mv | t_peak_c | tc1_ppm_per_k |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.75 | 43.8 | 3.62 | 35 | -1.85e+03 |
| tt | 1.2 | 1 | 31.1 | 2.57 | 50 | -2.47e+03 |
| tt | 1.2 | 1.25 | 34.1 | 2.82 | 65 | -3.09e+03 |
| sf | 1.2 | 0.75 | 54.8 | 4.51 | 27 | -1.85e+03 |
| sf | 1.2 | 1 | 43.4 | 3.57 | 35 | -2.47e+03 |
| sf | 1.2 | 1.25 | 31.3 | 2.57 | 50 | -3.09e+03 |

- pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table gives the same at 1x..3x that current at the worst corner and temperature: 34.57 nV/rtHz (corner=sf, vdd=1.2, temp=125.0)

| corner | temp | current_x | q1_nv | q2_nv | dvbe_nv |
|---|---|---|---|---|---|
| sf | 125 | 1 | 24.7 | 24.2 | 34.6 |
| sf | 125 | 1.5 | 20.4 | 19.8 | 28.4 |
| sf | 125 | 2 | 17.8 | 17.2 | 24.7 |
| sf | 125 | 3 | 14.7 | 14.1 | 20.4 |

- res_xhigh_po mismatch per area, measured (200-sample MC of one strip per size at 1 uA): sigma(R)/R of the core's unit strip res_xhigh_po_0p69 x 28 um (87.9 kohm); the card's body coefficient is 4.64 % um, the table's last column the measured one per size: 1.083 % (corner=tt, vdd=1.2, temp=27.0, samples=200)

| strip | w_um | l_um | body_um2 | r_kohm | sigma_pct | sigma_x_sqrt_area_pct_um |
|---|---|---|---|---|---|---|
| res_xhigh_po_0p35 | 0.35 | 20 | 7 | 146 | 1.67 | 4.42 |
| res_xhigh_po_0p69 | 0.69 | 28 | 19.3 | 87.9 | 1.08 | 4.76 |
| res_xhigh_po_1p41 | 1.41 | 14 | 19.7 | 20.7 | 0.986 | 4.38 |
| res_xhigh_po_2p85 | 2.85 | 28 | 79.8 | 20 | 0.516 | 4.61 |

- sensitivity failed: sensitivity ops: the base op is not the working point (Vref nan V) [bench=core_sens]: no figure  ()
