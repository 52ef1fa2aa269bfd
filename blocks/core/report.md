# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-17 00:20; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 1844 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | 0.4988 V | corner=tt, vdd=1.2, temp=27.0, view=schematic | 0.49 .. 0.51 V | near 0.5 V | +0.00878 | PASS |
| vref_spread_3s | 1.764 % | corner=ss, vdd=1.2, temp=27.0, view=schematic | <= 2 % | within +-2 % | +0.236 | PASS |
| vref_tc_box | 33.65 ppm/C | corner=ss, vdd=1.0, view=schematic | <= 60 ppm/C | at most 60 ppm/C | +26.3 | PASS |
| vref_line_reg | 0.6306 mV/V | corner=ff, temp=125.0, view=schematic | <= 5 mV/V | at most 5 mV/V | +4.37 | PASS |
| psrr_dc | 57.98 dB | corner=ff, vdd=1.0, temp=-40.0, view=schematic | >= 50 dB | at least 50 dB at DC | +7.98 | PASS |
| psrr_1meg | 33.04 dB | corner=ss, vdd=1.3, temp=125.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | +13 | PASS |
| noise_1k | 0.7228 uV/rtHz | corner=ss, vdd=1.2, temp=125.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | +0.277 | PASS |
| core_current | 8.221 uA | corner=ff, vdd=1.3, temp=125.0, view=schematic | <= 10 uA | at most 10 uA | +1.78 | PASS |
| pm_core | 74.5 deg | corner=ss, vdd=1.0, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +19.5 | PASS |
| startup_time | 283.3 us | corner=ss, vdd=1.0, temp=-40.0, view=schematic | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | -263 | FAIL |

9/10 rows pass.

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table gives the same at 1x..3x that current at the worst corner and temperature: 34.12 nV/rtHz (corner=ff, vdd=1.2, temp=125.0)

| corner | temp | current_x | q1_nv | q2_nv | dvbe_nv |
|---|---|---|---|---|---|
| ff | 125 | 1 | 24.2 | 24.1 | 34.1 |
| ff | 125 | 1.5 | 19.8 | 19.6 | 27.9 |
| ff | 125 | 2 | 17.2 | 17 | 24.2 |
| ff | 125 | 3 | 14.1 | 13.9 | 19.8 |

- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 2.333 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xmb_0 | 96 | 12 | 0.29 | 0.896 | 0.00208 |
| xdut.xamp.xm2 | 96 | 20 | 0.128 | -0.818 | -0.133 |
| xdut.xamp.xmf1 | 64 | 20 | 0.275 | 0.781 | 0.101 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -0.71 | -0.00673 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 0.662 | -0.00665 |
| xdut.xamp.xm1 | 96 | 20 | 0.128 | 0.657 | 0.127 |
| xdut.xmnpb | 2 | 8 | 1.41 | 0.603 | 0.052 |
| xdut.xamp.xmf2 | 64 | 20 | 0.275 | -0.579 | -0.0941 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -0.507 | -0.000177 |
| xdut.xmrb | 2.3 | 6.3 | 2.59 | -0.501 | -0.0032 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | 0.469 | 0.0248 |
| xdut.xmra | 2.3 | 6.3 | 2.59 | 0.432 | 8.76e-05 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.298 | 0.000111 |
| xdut.xmns | 1 | 16 | 1.41 | 0.284 | 0.00172 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.241 | 0.00198 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | 0.179 | 0.00779 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.133 | -0.0219 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | 0.131 | 0.00461 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.114 | 0.0211 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -0.0922 | -0.0205 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.0922 | -0.0205 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -0.0922 | -0.0205 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.0912 | 0.0203 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.0912 | 0.0203 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.0912 | 0.0203 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0885 | -0.0116 |
| xdut.xmpn | 32 | 12 | 0.502 | -0.0554 | -0.000914 |
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -0.0549 | -0.00932 |
| xdut.xmpb | 42.7 | 20 | 0.337 | -0.0539 | -0.00535 |
| xdut.xmoc | 96 | 4 | 0.502 | 0.0404 | -0.000306 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.00943 | 0.00149 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.00338 | 0.0171 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | 0.000995 | 6.07e-05 |

