# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-16 06:43; mode {'mc': 40, 'full': False, 'seed0': 1}; run time 606 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | 0.4957 V | corner=tt, vdd=1.2, temp=27.0, view=schematic | 0.49 .. 0.51 V | near 0.5 V | +0.0057 | PASS |
| vref_spread_3s | - | corner=ff | <= 2 % | within +-2 % | - | ERROR: a Monte Carlo sample failed or left the working point at ff |
| vref_tc_box | 34.69 ppm/C | corner=tt, vdd=1.3, view=schematic | <= 60 ppm/C | at most 60 ppm/C | +25.3 | PASS |
| vref_line_reg | 0.5429 mV/V | corner=ss, temp=125.0, view=schematic | <= 5 mV/V | at most 5 mV/V | +4.46 | PASS |
| psrr_dc | 55.01 dB | corner=ss, vdd=1.0, temp=125.0, view=schematic | >= 50 dB | at least 50 dB at DC | +5.01 | PASS |
| psrr_1meg | 25.89 dB | corner=ss, vdd=1.3, temp=-40.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | +5.89 | PASS |
| noise_1k | 1.148 uV/rtHz | corner=ff, vdd=1.2, temp=27.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | -0.148 | FAIL |
| core_current | 8.598 uA | corner=ff, vdd=1.3, temp=125.0, view=schematic | <= 10 uA | at most 10 uA | +1.4 | PASS |
| pm_core | 70.89 deg | corner=ff, vdd=1.3, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +15.9 | PASS |
| startup_time | - |  | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | - | NO MEASUREMENT: no bench measured this row |

7/10 rows pass.

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 75 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 8, 'Vref 0.9677 V out of the physical range': 1, 'supply current -3.51e+03 uA': 1}
- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 4.177 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xmb_0 | 96 | 12 | 0.29 | 1.85 | -7.18e-06 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 1.85 | -7.18e-06 |
| xdut.xamp.xmf1 | 53.3 | 20 | 0.301 | 1.17 | 0.222 |
| xdut.xamp.xmf2 | 53.3 | 20 | 0.301 | -1.17 | -0.221 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -1.14 | 7.48e-06 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -1.14 | 7.48e-06 |
| xdut.xmra | 2.3 | 4 | 3.24 | 1.01 | 7.77e-05 |
| xdut.xmrb | 2.3 | 4 | 3.24 | -0.962 | 8.98e-05 |
| xdut.xamp.xm2 | 60 | 20 | 0.163 | -0.862 | -0.163 |
| xdut.xamp.xm1 | 60 | 20 | 0.163 | 0.86 | 0.163 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.666 | 8.54e-06 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.666 | 8.54e-06 |
| xdut.xmns | 1 | 8 | 1.99 | 0.654 | 4.42e-05 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.453 | 0.000149 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.171 | -0.0322 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -0.171 | -0.0322 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.171 | -0.0322 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -0.171 | -0.0322 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.169 | 0.032 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.169 | 0.032 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.169 | 0.032 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.169 | 0.032 |
| xdut.xmpn | 32 | 12 | 0.502 | -0.155 | 5.14e-05 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | 0.0509 | 0.00965 |
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -0.0509 | -0.00957 |
| xdut.xmnpb | 2 | 8 | 1.41 | -0.0283 | -0.00532 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | 0.022 | 0.00417 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.0127 | 0.00243 |
| xdut.xmoc | 96 | 4 | 0.502 | -0.00877 | 1.3e-05 |
| xdut.xmpb | 42.7 | 20 | 0.337 | -0.00632 | -0.00119 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | 0.00224 | 0.000432 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | -9.49e-05 | 2.78e-05 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | -2.47e-05 | 8.77e-05 |

