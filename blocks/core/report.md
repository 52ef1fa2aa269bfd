# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-17 13:46; mode {'mc': 40, 'full': False, 'ci': False, 'seed0': 1}; run time 641 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | 0.4988 V | corner=tt, vdd=1.2, temp=27.0 | 0.49 .. 0.51 V | near 0.5 V | +0.00878 | PASS |
| vref_spread_3s | 2.26 % | corner=sf, vdd=1.2, temp=27.0 | <= 2 % | within +-2 % | -0.26 | FAIL |
| vref_tc_box | 39.83 ppm/C | corner=sf, vdd=1.0 | <= 60 ppm/C | at most 60 ppm/C | +20.2 | PASS |
| vref_line_reg | 0.6492 mV/V | corner=sf, temp=125.0 | <= 5 mV/V | at most 5 mV/V | +4.35 | PASS |
| psrr_dc | 55.7 dB | corner=sf, vdd=1.0, temp=-40.0 | >= 50 dB | at least 50 dB at DC | +5.7 | PASS |
| psrr_1meg | 33 dB | corner=sf, vdd=1.3, temp=125.0 | >= 20 dB | at least 20 dB at 1 MHz | +13 | PASS |
| noise_1k | 0.7354 uV/rtHz | corner=fs, vdd=1.2, temp=125.0 | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | +0.265 | PASS |
| core_current | 8.221 uA | corner=ff, vdd=1.3, temp=125.0 | <= 10 uA | at most 10 uA | +1.78 | PASS |
| pm_core | 74.5 deg | corner=ss, vdd=1.0, temp=-40.0 | >= 55 deg | at least 55 deg | +19.5 | PASS |
| startup_time | 283.3 us | corner=ss, vdd=1.0, temp=-40.0 | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | -263 | FAIL |

8/10 rows pass (schematic).

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 97.5 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 1}
- lowest PSRR over 1 Hz..10 MHz (20 points per decade; the rows read only 1 Hz and 1 MHz), worst point, at 41 kHz; the table: each corner's worst point, with its PSRR at 1 Hz and 1 MHz: -6.28 dB (corner=sf, vdd=1.0, temp=125.0)

![info_psrr_sweep](psrr_sweep.png)


| corner | vdd | temp | psrr_min_db | f_min_khz | psrr_1hz_db | psrr_1mhz_db |
|---|---|---|---|---|---|---|
| tt | 1 | 125 | -6.12 | 41 | 60.9 | 33.5 |
| ss | 1 | 125 | -6.26 | 40.5 | 63.8 | 33.4 |
| ff | 1 | 27 | -6.06 | 38.4 | 76 | 34.9 |
| sf | 1 | 125 | -6.28 | 41 | 58 | 33.4 |
| fs | 1 | 125 | -6.07 | 39.7 | 57.7 | 33.8 |

- box TC at 1.2 V over the 13 temperatures (the vref_tc_box method) with the xhigh_po body's tc1 at 0.75x/1x/1.25x the kit's card, at tt and at sf, where vref_tc_box is worst; at tt 0.75x: 36.7, 1x: 32.0, 1.25x: 37.9 ppm/C; the figure: the largest of the table, at 0.75x: 50.14 ppm/C (corner=sf, vdd=1.2)

| corner | vdd | tc1_x | tc_ppm | span_mv | t_peak_c | tc1_ppm_per_k |
|---|---|---|---|---|---|---|
| tt | 1.2 | 0.75 | 36.7 | 3.02 | 35 | -1.85e+03 |
| tt | 1.2 | 1 | 32 | 2.63 | 50 | -2.47e+03 |
| tt | 1.2 | 1.25 | 37.9 | 3.12 | 65 | -3.09e+03 |
| sf | 1.2 | 0.75 | 50.1 | 4.09 | 27 | -1.85e+03 |
| sf | 1.2 | 1 | 39.2 | 3.21 | 35 | -2.47e+03 |
| sf | 1.2 | 1.25 | 30.3 | 2.48 | 50 | -3.09e+03 |

- pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table gives the same at 1x..3x that current at the worst corner and temperature: 34.31 nV/rtHz (corner=sf, vdd=1.2, temp=125.0)

| corner | temp | current_x | q1_nv | q2_nv | dvbe_nv |
|---|---|---|---|---|---|
| sf | 125 | 1 | 24.4 | 24.1 | 34.3 |
| sf | 125 | 1.5 | 20 | 19.7 | 28.1 |
| sf | 125 | 2 | 17.4 | 17.1 | 24.4 |
| sf | 125 | 3 | 14.4 | 14 | 20 |

- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 2.03 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xmb_0 | 96 | 12 | 0.29 | 0.839 | 7.66e-05 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 0.839 | 7.66e-05 |
| xdut.xamp.xm2 | 96 | 20 | 0.128 | -0.683 | -0.129 |
| xdut.xamp.xm1 | 96 | 20 | 0.128 | 0.682 | 0.129 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -0.533 | 0 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -0.533 | 0 |
| xdut.xamp.xmf2 | 64 | 20 | 0.275 | -0.481 | -0.0907 |
| xdut.xamp.xmf1 | 64 | 20 | 0.275 | 0.476 | 0.0897 |
| xdut.xmra | 2.3 | 6.3 | 2.59 | 0.43 | 3.73e-05 |
| xdut.xmrb | 2.3 | 6.3 | 2.59 | -0.414 | -3.78e-05 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.296 | -2.43e-05 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.296 | -2.43e-05 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.239 | -0.0012 |
| xdut.xmns | 1 | 16 | 1.41 | 0.238 | 2.19e-05 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.112 | -0.0211 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -0.112 | -0.0211 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.112 | -0.0211 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -0.112 | -0.0211 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.111 | 0.021 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.111 | 0.021 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.111 | 0.021 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.111 | 0.021 |
| xdut.xmnpb | 2 | 8 | 1.41 | 0.054 | 0.0102 |
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -0.049 | -0.00922 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | 0.0489 | 0.00921 |
| xdut.xmpn | 32 | 12 | 0.502 | -0.0375 | -0.000188 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0338 | -0.00637 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.0083 | 0.00155 |
| xdut.xmpb | 42.7 | 20 | 0.337 | 0.00471 | 0.000886 |
| xdut.xmoc | 96 | 4 | 0.502 | -0.00417 | 0 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | 0.000575 | 0.000107 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | 0.000402 | 3.56e-05 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | 0.000199 | 5.2e-05 |

