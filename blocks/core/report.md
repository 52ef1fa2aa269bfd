# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-16 15:00; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 1328 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | 0.4948 V | corner=tt, vdd=1.2, temp=27.0, view=schematic | 0.49 .. 0.51 V | near 0.5 V | +0.00481 | PASS |
| vref_spread_3s | 1.91 % | corner=ss, vdd=1.2, temp=27.0, view=schematic | <= 2 % | within +-2 % | +0.0895 | PASS |
| vref_tc_box | 35.47 ppm/C | corner=tt, vdd=1.3, view=schematic | <= 60 ppm/C | at most 60 ppm/C | +24.5 | PASS |
| vref_line_reg | 0.5484 mV/V | corner=ff, temp=125.0, view=schematic | <= 5 mV/V | at most 5 mV/V | +4.45 | PASS |
| psrr_dc | 49.05 dB | corner=ff, vdd=1.0, temp=-40.0, view=schematic | >= 50 dB | at least 50 dB at DC | -0.949 | FAIL |
| psrr_1meg | 32.59 dB | corner=ss, vdd=1.3, temp=125.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | +12.6 | PASS |
| noise_1k | 1.125 uV/rtHz | corner=ff, vdd=1.2, temp=27.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | -0.125 | FAIL |
| core_current | 8.505 uA | corner=ff, vdd=1.3, temp=125.0, view=schematic | <= 10 uA | at most 10 uA | +1.5 | PASS |
| pm_core | 74.9 deg | corner=ss, vdd=1.0, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +19.9 | PASS |
| startup_time | - |  | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | - | NO MEASUREMENT: no bench measured this row |

7/10 rows pass.

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 100 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1)
- pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table gives the same at 1x..3x that current at the worst corner and temperature: 199.5 nV/rtHz (corner=ff, vdd=1.2, temp=27.0)

| corner | temp | current_x | q1_nv | q2_nv | dvbe_nv |
|---|---|---|---|---|---|
| ff | 27 | 1 | 158 | 122 | 199 |
| ff | 27 | 1.5 | 136 | 104 | 172 |
| ff | 27 | 2 | 123 | 93.4 | 154 |
| ff | 27 | 3 | 106 | 80.2 | 133 |

- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 2.359 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xmb_0 | 96 | 12 | 0.29 | 0.868 | 0.00284 |
| xdut.xamp.xm2 | 96 | 20 | 0.128 | -0.779 | -0.135 |
| xdut.xamp.xmf1 | 64 | 20 | 0.275 | 0.716 | 0.102 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -0.673 | -0.00869 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 0.661 | -0.00869 |
| xdut.xamp.xm1 | 96 | 20 | 0.128 | 0.648 | 0.128 |
| xdut.xmnpb | 2 | 8 | 1.41 | 0.546 | 0.0619 |
| xdut.xamp.xmf2 | 64 | 20 | 0.275 | -0.529 | -0.0917 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -0.495 | -0.000121 |
| xdut.xmrb | 2.3 | 6.3 | 2.59 | -0.491 | -0.00429 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | 0.446 | 0.0354 |
| xdut.xmra | 2.3 | 6.3 | 2.59 | 0.431 | 2.74e-05 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.343 | -0.0603 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | 0.306 | 0.017 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.295 | 0.0573 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.293 | 1.79e-05 |
| xdut.xmns | 1 | 16 | 1.41 | 0.278 | 0.00233 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -0.248 | -0.055 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.248 | -0.055 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -0.248 | -0.055 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.246 | 0.0545 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.246 | 0.0545 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.246 | 0.0545 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.241 | 0.00283 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | 0.152 | 0.00832 |
| xdut.xmpb | 42.7 | 20 | 0.337 | -0.0949 | -0.013 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0906 | -0.0115 |
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -0.0526 | -0.00945 |
| xdut.xmpn | 32 | 12 | 0.502 | -0.0517 | -0.000945 |
| xdut.xmoc | 96 | 4 | 0.502 | 0.0327 | -0.00021 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.0221 | 0.00408 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | 0.000995 | 0.000117 |
| xdut.xmnb | 2 | 8 | 1.41 | 0.000282 | 0.0266 |

