# core: generated report (`make characterize`, or `make spec BLOCK=core`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit 16ad9f7, 2026-12-18 15:30; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run); run time 1501 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | typical | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|---|
| vref_nom | 0.5018 V | 0.5018 V | corner=tt, vdd=1.2, temp=27.0 | 0.49 .. 0.51 V | near 0.5 V | +0.00818 | PASS |
| vref_spread_3s | 1.57 % | 1.915 % | corner=sf, vdd=1.2, temp=27.0 | <= 2 % | within +-2 % | +0.0851 | PASS |
| vref_tc_box | 31.44 ppm/C | 44.56 ppm/C | corner=sf, vdd=1.0 | <= 60 ppm/C | at most 60 ppm/C | +15.4 | PASS |
| vref_line_reg | 0.5131 mV/V | 1.007 mV/V | corner=sf, temp=125.0 | <= 5 mV/V | at most 5 mV/V | +3.99 | PASS |
| psrr_dc | 65.86 dB | 54.08 dB | corner=sf, vdd=1.0, temp=-40.0 | >= 50 dB | at least 50 dB at DC | +4.08 | PASS |
| psrr_1meg | 33.41 dB | 32.3 dB | corner=ss, vdd=1.0, temp=27.0 | >= 20 dB | at least 20 dB at 1 MHz | +12.3 | PASS |
| noise_1k | 0.7391 uV/rtHz | 0.903 uV/rtHz | corner=sf, vdd=1.2, temp=125.0 | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | +0.097 | PASS |
| core_current | 6.407 uA | 9.7 uA | corner=ff, vdd=1.3, temp=125.0 | <= 10 uA | at most 10 uA | +0.3 | PASS |
| pm_core | 63.2 deg | 60.05 deg | corner=sf, vdd=1.3, temp=125.0 | >= 55 deg | at least 55 deg | +5.05 | PASS |
| startup_time | 9.675 us | 14.13 us | corner=fs, vdd=1.0, temp=-40.0 | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | +5.87 | PASS |
| psrr_min_band | 4.556 dB | 1.621 dB | corner=ss, vdd=1.0, temp=125.0 | >= 0 dB | (added) Vref must not amplify supply ripple anywhere in band | +1.62 | PASS |
| vref_ripple | - | 0.6844 mV | corner=fs, vdd=1.2, temp=27.0, seed=2 | <= 1 mV | (added) the chopping and rotation ripple stays below 1 mV | +0.316 | PASS |

12/12 rows pass (schematic).

Information (not a row of this block):

- Vref against temperature per corner at VDD 1.2 V (the op grid's 13 temperatures) and the box of vref_tc_box's curve; the figure: its box TC: 44.56 ppm/C (corner=sf, vdd=1.0)
- PSRR against frequency, 1 Hz..10 MHz (the ac bench's kept curves) at psrr_dc's and psrr_1meg's worst points and at tt 1.2 V 27 C; the figure: psrr_dc's worst: 54.08 dB (corner=sf, vdd=1.0, temp=-40.0)
- Vref noise density against frequency, 100 Hz..10 kHz (the ac bench's noise run) at noise_1k's worst point and at tt 1.2 V 27 C; the figure: noise_1k's worst: 0.903 uV/rtHz (corner=sf, vdd=1.2, temp=125.0)
- vref_spread_3s's 95 % interval from the chi-square interval of a 40-sample sigma (the mean as measured), at its worst corner: 1.64 .. 2.34 % around 1.91 % (the upper end given): 2.341 % (corner=sf, vdd=1.2, temp=27.0, samples=40)
- Vref of the spread's Monte Carlo samples (27 C, 1.2 V) at its worst corner and at tt, beside Vref(tt, 27 C, 1.2 V) and the +- window of vref_spread_3s; the figure: the spread: 1.915 % (corner=sf, vdd=1.2, temp=27.0, samples=40)
- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 97.5 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 1}
- lowest PSRR over 1 Hz..10 MHz (20 points per decade; psrr_min_band's figure), worst point, at 126 kHz; the table: each corner's worst point, with its PSRR at 1 Hz and 1 MHz: 1.621 dB (corner=ss, vdd=1.0, temp=125.0)

![info_psrr_sweep](psrr_sweep.png)


| corner | vdd | temp | psrr_min_db | f_min_khz | psrr_1hz_db | psrr_1mhz_db |
|---|---|---|---|---|---|---|
| tt | 1 | 125 | 1.97 | 126 | 59.2 | 40.9 |
| ss | 1 | 125 | 1.62 | 126 | 60 | 43.3 |
| ff | 1 | 125 | 2.25 | 126 | 55.2 | 39.5 |
| sf | 1 | 125 | 1.78 | 129 | 55.2 | 45 |
| fs | 1 | 125 | 1.91 | 124 | 58.4 | 39.4 |

- box TC at 1.2 V over the 13 temperatures (the vref_tc_box method) with the xhigh_po body's tc1 at 0.75x/1x/1.25x the kit's card, at tt and at sf, where vref_tc_box is worst; at tt 0.75x: 44.2, 1x: 31.4, 1.25x: 33.9 ppm/C; the figure: the largest of the table, at 0.75x: 54.97 ppm/C (corner=sf, vdd=1.2)

| corner | vdd | tc1_x | tc_ppm | span_mv | t_peak_c | tc1_ppm_per_k |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.75 | 44.2 | 3.65 | 35 | -1.85e+03 |
| tt | 1.2 | 1 | 31.4 | 2.6 | 50 | -2.47e+03 |
| tt | 1.2 | 1.25 | 33.9 | 2.81 | 65 | -3.09e+03 |
| sf | 1.2 | 0.75 | 55 | 4.52 | 27 | -1.85e+03 |
| sf | 1.2 | 1 | 43.5 | 3.58 | 35 | -2.47e+03 |
| sf | 1.2 | 1.25 | 31.4 | 2.59 | 50 | -3.09e+03 |

- the clocked runs' Vref average against the DC benches' phase average at the same point and seed: the largest difference over 26 runs (0.50003 V phase average); step rates 1.06 .. 1.96 MHz: 3.063 mV (corner=fs, vdd=1.0, temp=-40.0)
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

- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 1.114 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xamp.xmn2 | 8 | 10 | 0.629 | -0.562 | -0.108 |
| xdut.xamp.xmn1 | 8 | 10 | 0.629 | 0.557 | 0.107 |
| xdut.xmra | 2.3 | 6.3 | 2.59 | 0.456 | 3.82e-05 |
| xdut.xmrb | 2.3 | 6.3 | 2.59 | -0.423 | -3.87e-05 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.256 | -0.00119 |
| xdut.xmns | 1 | 16 | 1.41 | 0.255 | 2.2e-05 |
| xdut.xmpn | 8 | 3 | 2.01 | -0.212 | -0.000985 |
| xdut.xamp.xmc1 | 10 | 1 | 3.11 | 0.156 | 0.03 |
| xdut.xamp.xmc2 | 10 | 1 | 3.11 | -0.156 | -0.0301 |
| xdut.xmnpb | 2 | 8 | 1.41 | 0.0452 | 0.00872 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0275 | -0.0053 |
| xdut.xamp.xmf1 | 7.9 | 3.5 | 1.87 | -0.023 | -0.00411 |
| xdut.xamp.xmf2 | 7.9 | 3.5 | 1.87 | -0.023 | -0.00411 |
| xdut.xmpb | 7.5 | 5 | 1.61 | 0.0204 | 0.00394 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.00887 | 0.00172 |
| xdut.xmm0 | 100 | 6 | 0.402 | 0.00783 | 6.25e-05 |
| xdut.xmm1 | 100 | 6 | 0.402 | 0.00783 | 6.25e-05 |
| xdut.xmm2 | 100 | 6 | 0.402 | 0.00783 | 6.25e-05 |
| xdut.xmoc | 90 | 4 | 0.519 | -0.00757 | 0 |
| xdut.xamp.xm1 | 12 | 2.5 | 1.03 | -0.0072 | -1.92e-05 |
| xdut.xamp.xm2 | 12 | 2.5 | 1.03 | -0.0072 | -1.87e-05 |
| xdut.xamp.xmp3 | 22.5 | 5 | 0.928 | 0.00176 | 0.00033 |
| xdut.xamp.xsk1a | 2 | 0.35 | 11.8 | 0.00118 | 0.000187 |
| xdut.xamp.xsk2b | 2 | 0.35 | 11.8 | 0.00118 | 0.000186 |
| xdut.xamp.xsk1b | 2 | 0.35 | 11.8 | -0.00118 | -0.000187 |
| xdut.xamp.xsk2a | 2 | 0.35 | 11.8 | -0.00118 | -0.000187 |
| xdut.xsw0b | 16 | 0.35 | 4.16 | 0.000832 | 4.16e-08 |
| xdut.xsw1b | 16 | 0.35 | 4.16 | 0.000832 | 4.16e-08 |
| xdut.xsw2b | 16 | 0.35 | 4.16 | 0.000832 | 4.16e-08 |
| xdut.xsw0o | 16 | 0.35 | 4.16 | -0.000416 | 0 |
| xdut.xsw1o | 16 | 0.35 | 4.16 | -0.000416 | 0 |
| xdut.xsw2o | 16 | 0.35 | 4.16 | -0.000416 | -4.16e-08 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | 0.000402 | 6.2e-05 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | 0.000398 | 9.08e-05 |
| xdut.xsw0a | 16 | 0.35 | 4.16 | 0 | -4.16e-08 |
| xdut.xsw1a | 16 | 0.35 | 4.16 | 0 | -4.16e-08 |
| xdut.xsw2a | 16 | 0.35 | 4.16 | 0 | -4.16e-08 |
| xdut.xmxr | 0.42 | 16 | 2.17 | 0 | 8.69e-08 |
| xdut.xamp.xsi1a | 1 | 0.35 | 16.6 | 0 | 1.5e-06 |
| xdut.xamp.xsi1b | 1 | 0.35 | 16.6 | 0 | -1.66e-06 |
| xdut.xamp.xsi2a | 1 | 0.35 | 16.6 | 0 | -1.5e-06 |
| xdut.xamp.xsi2b | 1 | 0.35 | 16.6 | 0 | 1.5e-06 |

