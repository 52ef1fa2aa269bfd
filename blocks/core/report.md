# core: generated report (`make characterize`, or `make spec BLOCK=core`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --block core --full` at commit 61c6baf, 2026-12-18 08:14; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run); run time 649 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | typical | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|---|
| vref_nom | 0.502 V | 0.502 V | corner=tt, vdd=1.2, temp=27.0 | 0.49 .. 0.51 V | near 0.5 V | +0.00799 | PASS |
| vref_spread_3s | 3.747 % | 4.135 % | corner=sf, vdd=1.2, temp=27.0 | <= 2 % | within +-2 % | -2.13 | FAIL |
| vref_tc_box | 35.29 ppm/C | 50.58 ppm/C | corner=sf, vdd=1.0 | <= 60 ppm/C | at most 60 ppm/C | +9.42 | PASS |
| vref_line_reg | 0.5473 mV/V | 0.9612 mV/V | corner=ff, temp=125.0 | <= 5 mV/V | at most 5 mV/V | +4.04 | PASS |
| psrr_dc | 65.87 dB | 51.08 dB | corner=fs, vdd=1.0, temp=-40.0 | >= 50 dB | at least 50 dB at DC | +1.08 | PASS |
| psrr_1meg | 21.86 dB | 21.59 dB | corner=ff, vdd=1.3, temp=-40.0 | >= 20 dB | at least 20 dB at 1 MHz | +1.59 | PASS |
| noise_1k | 0.569 uV/rtHz | 0.6512 uV/rtHz | corner=ss, vdd=1.2, temp=125.0 | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | +0.349 | PASS |
| core_current | 6.757 uA | 8.775 uA | corner=ff, vdd=1.3, temp=125.0 | <= 10 uA | at most 10 uA | +1.23 | PASS |
| pm_core | 66.81 deg | 63.6 deg | corner=ss, vdd=1.0, temp=-40.0 | >= 55 deg | at least 55 deg | +8.6 | PASS |
| startup_time | 14.91 us | 17.23 us | corner=sf, vdd=1.3, temp=-40.0 | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | +2.77 | PASS |
| psrr_min_band | -3.583 dB | -4.9 dB | corner=ss, vdd=1.0, temp=125.0 | >= 0 dB | (added) Vref must not amplify supply ripple anywhere in band | -4.9 | FAIL |
| vref_ripple | - | - |  | <= 1 mV | (added) the chopping and rotation ripple stays below 1 mV | - | NO MEASUREMENT: no bench measured this row |

9/12 rows pass (schematic).

Information (not a row of this block):

- Vref against temperature per corner at VDD 1.2 V (the op grid's 13 temperatures) and the box of vref_tc_box's curve; the figure: its box TC: 50.58 ppm/C (corner=sf, vdd=1.0)
- PSRR against frequency, 1 Hz..10 MHz (the ac bench's kept curves) at psrr_dc's and psrr_1meg's worst points and at tt 1.2 V 27 C; the figure: psrr_dc's worst: 51.08 dB (corner=fs, vdd=1.0, temp=-40.0)
- Vref noise density against frequency, 100 Hz..10 kHz (the ac bench's noise run) at noise_1k's worst point and at tt 1.2 V 27 C; the figure: noise_1k's worst: 0.6512 uV/rtHz (corner=ss, vdd=1.2, temp=125.0)
- vref_spread_3s's 95 % interval from the chi-square interval of a 40-sample sigma (the mean as measured), at its worst corner: 3.46 .. 5.20 % around 4.13 % (the upper end given): 5.199 % (corner=sf, vdd=1.2, temp=27.0, samples=40)
- Vref of the spread's Monte Carlo samples (27 C, 1.2 V) at its worst corner and at tt, beside Vref(tt, 27 C, 1.2 V) and the +- window of vref_spread_3s; the figure: the spread: 4.135 % (corner=sf, vdd=1.2, temp=27.0, samples=40)
- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 82.5 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 7}
- lowest PSRR over 1 Hz..10 MHz (20 points per decade; psrr_min_band's figure), worst point, at 125 kHz; the table: each corner's worst point, with its PSRR at 1 Hz and 1 MHz: -4.9 dB (corner=ss, vdd=1.0, temp=125.0)

![info_psrr_sweep](psrr_sweep.png)


| corner | vdd | temp | psrr_min_db | f_min_khz | psrr_1hz_db | psrr_1mhz_db |
|---|---|---|---|---|---|---|
| tt | 1 | 125 | -4.71 | 125 | 55.3 | 42.9 |
| ss | 1 | 125 | -4.9 | 125 | 55.7 | 48.9 |
| ff | 1 | 125 | -4.52 | 124 | 55.1 | 39.2 |
| sf | 1 | 125 | -4.89 | 126 | 55.3 | 42 |
| fs | 1 | 125 | -4.55 | 120 | 62 | 37.1 |

- box TC at 1.2 V over the 13 temperatures (the vref_tc_box method) with the xhigh_po body's tc1 at 0.75x/1x/1.25x the kit's card, at tt and at sf, where vref_tc_box is worst; at tt 0.75x: 48.7, 1x: 35.3, 1.25x: 34.0 ppm/C; the figure: the largest of the table, at 0.75x: 61.89 ppm/C (corner=sf, vdd=1.2)

| corner | vdd | tc1_x | tc_ppm | span_mv | t_peak_c | tc1_ppm_per_k |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.75 | 48.7 | 4.03 | 35 | -1.85e+03 |
| tt | 1.2 | 1 | 35.3 | 2.92 | 35 | -2.47e+03 |
| tt | 1.2 | 1.25 | 34 | 2.81 | 50 | -3.09e+03 |
| sf | 1.2 | 0.75 | 61.9 | 5.09 | 27 | -1.85e+03 |
| sf | 1.2 | 1 | 49.9 | 4.1 | 27 | -2.47e+03 |
| sf | 1.2 | 1.25 | 37.4 | 3.08 | 35 | -3.09e+03 |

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

- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 4.285 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xmb | 96 | 6 | 0.41 | 2.92 | 0.000287 |
| xdut.xmo | 90.2 | 6 | 0.423 | -2.08 | 0 |
| xdut.xamp.xm2 | 48 | 10 | 0.257 | -1.19 | -0.257 |
| xdut.xamp.xm1 | 48 | 10 | 0.257 | 1.19 | 0.257 |
| xdut.xma | 114 | 6 | 0.376 | -0.794 | -7.32e-05 |
| xdut.xamp.xmf2 | 31.5 | 14 | 0.469 | -0.76 | -0.164 |
| xdut.xamp.xmf1 | 31.5 | 14 | 0.469 | 0.752 | 0.162 |
| xdut.xamp.xmn2 | 8 | 10 | 0.629 | -0.44 | -0.0948 |
| xdut.xamp.xmn1 | 8 | 10 | 0.629 | 0.436 | 0.094 |
| xdut.xmra | 2.3 | 6.3 | 2.59 | 0.405 | 3.77e-05 |
| xdut.xmrb | 2.3 | 6.3 | 2.59 | -0.373 | -3.81e-05 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.266 | -0.00129 |
| xdut.xmns | 1 | 16 | 1.41 | 0.266 | 2.49e-05 |
| xdut.xmpn | 8 | 3 | 2.01 | -0.218 | -0.00105 |
| xdut.xamp.xmc2 | 10 | 1 | 3.11 | -0.0828 | -0.0178 |
| xdut.xamp.xmc1 | 10 | 1 | 3.11 | 0.0825 | 0.0178 |
| xdut.xmnpb | 2 | 8 | 1.41 | 0.0358 | 0.00772 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0209 | -0.00449 |
| xdut.xmpb | 7.5 | 5 | 1.61 | 0.0157 | 0.00341 |
| xdut.xmoc | 84 | 4 | 0.537 | -0.00789 | 0 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.00662 | 0.00142 |
| xdut.xamp.xmp3 | 22.5 | 5 | 0.928 | 0.00121 | 0.000266 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | 0.000199 | 4.33e-05 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | 0 | 2.95e-05 |

