# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-16 06:16; mode {'mc': 40, 'full': False, 'seed0': 1}; run time 322 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | - | corner=tt, vdd=1.0, temp=5.0 | 0.49 .. 0.51 V | near 0.5 V | - | ERROR: 3 of 117 operating points not physical, first tt 1.0 V 5.0 C: not settled: Vref moved 20.2 uV, current 0.352 nA in the last 0.1 ms |
| vref_spread_3s | - | corner=tt | <= 2 % | within +-2 % | - | ERROR: a Monte Carlo sample failed or left the working point at tt |
| vref_tc_box | - | corner=tt, vdd=1.0, temp=5.0 | <= 60 ppm/C | at most 60 ppm/C | - | ERROR: 3 of 117 operating points not physical, first tt 1.0 V 5.0 C: not settled: Vref moved 20.2 uV, current 0.352 nA in the last 0.1 ms |
| vref_line_reg | - | corner=tt, vdd=1.0, temp=5.0 | <= 5 mV/V | at most 5 mV/V | - | ERROR: 3 of 117 operating points not physical, first tt 1.0 V 5.0 C: not settled: Vref moved 20.2 uV, current 0.352 nA in the last 0.1 ms |
| psrr_dc | 31.98 dB | corner=ff, vdd=1.0, temp=-40.0, view=schematic | >= 50 dB | at least 50 dB at DC | -18 | FAIL |
| psrr_1meg | 30.26 dB | corner=ss, vdd=1.3, temp=-40.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | +10.3 | PASS |
| noise_1k | 1.132 uV/rtHz | corner=ff, vdd=1.2, temp=27.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | -0.132 | FAIL |
| core_current | - | corner=tt, vdd=1.0, temp=5.0 | <= 10 uA | at most 10 uA | - | ERROR: 3 of 117 operating points not physical, first tt 1.0 V 5.0 C: not settled: Vref moved 20.2 uV, current 0.352 nA in the last 0.1 ms |
| pm_core | 67.51 deg | corner=ff, vdd=1.3, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +12.5 | PASS |
| startup_time | - |  | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | - | NO MEASUREMENT: no bench measured this row |

2/10 rows pass.

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 0 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 40}
- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 2040 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | -2.04e+03 | 9.16e+03 |
| xdut.xmb_0 | 96 | 12 | 0.29 | 1.8 | -1.42e-05 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 1.8 | -1.42e-05 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -1.15 | 0 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -1.15 | 0 |
| xdut.xamp.xmf1 | 53.3 | 20 | 0.301 | 1.11 | 0.222 |
| xdut.xamp.xmf2 | 53.3 | 20 | 0.301 | -1.11 | -0.222 |
| xdut.xamp.xm2 | 60 | 20 | 0.163 | -0.814 | -0.163 |
| xdut.xamp.xm1 | 60 | 20 | 0.163 | 0.811 | 0.163 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.648 | 1.16e-06 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.648 | 1.16e-06 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.161 | -0.0322 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -0.161 | -0.0322 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -0.16 | -0.0322 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.16 | -0.0322 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.159 | 0.0319 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.159 | 0.0319 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.159 | 0.0319 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.159 | 0.0319 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | 0.0482 | 0.00965 |
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -0.0482 | -0.00965 |
| xdut.xmnpb | 2 | 8 | 1.41 | -0.0273 | -0.00545 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | 0.0211 | 0.00421 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | 0.012 | 0.0024 |
| xdut.xmpb | 42.7 | 20 | 0.337 | -0.00606 | -0.00121 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | 0.00212 | 0.000424 |
| xdut.xmnb | 2 | 8 | 1.41 | 0.000563 | 0.00011 |
| xdut.xmpn | 32 | 12 | 0.502 | 0.000201 | 3.77e-05 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | -0.000199 | -2.39e-05 |

