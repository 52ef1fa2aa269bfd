# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-16 05:50; mode {'mc': 40, 'full': False, 'seed0': 1}; run time 255 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | - | corner=tt, vdd=1.0, temp=-10.0 | 0.49 .. 0.51 V | near 0.5 V | - | ERROR: 12 of 117 operating points not physical, first tt 1.0 V -10.0 C: supply current 1.15e+04 uA: not the working point (zero state or absurd) |
| vref_spread_3s | - | corner=tt | <= 2 % | within +-2 % | - | ERROR: a Monte Carlo sample failed or left the working point at tt |
| vref_tc_box | - | corner=tt, vdd=1.0, temp=-10.0 | <= 60 ppm/C | at most 60 ppm/C | - | ERROR: 12 of 117 operating points not physical, first tt 1.0 V -10.0 C: supply current 1.15e+04 uA: not the working point (zero state or absurd) |
| vref_line_reg | - | corner=tt, vdd=1.0, temp=-10.0 | <= 5 mV/V | at most 5 mV/V | - | ERROR: 12 of 117 operating points not physical, first tt 1.0 V -10.0 C: supply current 1.15e+04 uA: not the working point (zero state or absurd) |
| psrr_dc | - | corner=tt, vdd=1.0, temp=-40.0, view=schematic | >= 50 dB | at least 50 dB at DC | - | ERROR: point printed no figure 'amp_gain_db' (run folder /work/main/build/runs/core/core_ac/grid_tt_schematic_vp30bbk6): |
| psrr_1meg | - | corner=tt, vdd=1.0, temp=-40.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | - | ERROR: point printed no figure 'amp_gain_db' (run folder /work/main/build/runs/core/core_ac/grid_tt_schematic_vp30bbk6): |
| noise_1k | - | corner=tt, vdd=1.0, temp=-40.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | - | ERROR: point printed no figure 'amp_gain_db' (run folder /work/main/build/runs/core/core_ac/grid_tt_schematic_vp30bbk6): |
| core_current | - | corner=tt, vdd=1.0, temp=-10.0 | <= 10 uA | at most 10 uA | - | ERROR: 12 of 117 operating points not physical, first tt 1.0 V -10.0 C: supply current 1.15e+04 uA: not the working point (zero state or absurd) |
| pm_core | - | corner=tt, vdd=1.0, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | - | ERROR: point printed no figure 'amp_gain_db' (run folder /work/main/build/runs/core/core_ac/grid_tt_schematic_vp30bbk6): |
| startup_time | - |  | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | - | NO MEASUREMENT: no bench measured this row |

0/10 rows pass.

Information (not a row of this block):

- core MC yield (working point, <= 10 uA, Vref within +-2 % of Vref(tt)); feeds the tile's mc_yield row: 0 % (corner=ss, vdd=1.0, temp=-40.0, samples=40, seed0=1); failures: {'Vref outside +-2 % of Vref(tt)': 39, 'supply current -3.52e+03 uA': 1}
- Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: nfet_01v8_lvt 5.63, pfet_01v8_lvt 9.84 mV um): 5.031e+06 mV (corner=tt, vdd=1.2, temp=27.0, samples=200)

| device | W | L | sigma_vt_mv | vref_mv_per_sigma | vid_mv_per_sigma |
|---|---|---|---|---|---|
| xdut.xamp.xmc2 | 20 | 2 | 1.56 | -3.42e+06 | 6.46 |
| xdut.xamp.xmc1 | 20 | 2 | 1.56 | -3.42e+06 | 6.45 |
| xdut.xamp.xmn2_1 | 4 | 20 | 0.629 | -1.39e+06 | 2.63 |
| xdut.xamp.xm2 | 60 | 20 | 0.163 | 4.74e+04 | -2.77e+05 |
| xdut.xamp.xmn2_3 | 4 | 20 | 0.629 | -124 | 9.42e+06 |
| xdut.xmb_0 | 96 | 12 | 0.29 | 1.79 | -0.000254 |
| xdut.xmb_1 | 96 | 12 | 0.29 | 1.78 | -0.000215 |
| xdut.xmo_1 | 96 | 12 | 0.29 | -1.17 | -0.000201 |
| xdut.xmo_0 | 96 | 12 | 0.29 | -1.16 | 0 |
| xdut.xamp.xmf2 | 53.3 | 20 | 0.301 | -1.12 | -0.222 |
| xdut.xamp.xmf1 | 53.3 | 20 | 0.301 | 1.1 | 0.222 |
| xdut.xamp.xm1 | 60 | 20 | 0.163 | 0.804 | 0.162 |
| xdut.xma_0 | 96 | 12 | 0.29 | -0.662 | -0.000199 |
| xdut.xma_1 | 96 | 12 | 0.29 | -0.662 | -0.000199 |
| xdut.xamp.xmpc | 0.5 | 12 | 4.02 | -0.202 | -0.0028 |
| xdut.xamp.xmn2_0 | 4 | 20 | 0.629 | -0.193 | -0.0326 |
| xdut.xamp.xmn2_2 | 4 | 20 | 0.629 | -0.193 | -0.0326 |
| xdut.xamp.xmn1_0 | 4 | 20 | 0.629 | 0.131 | 0.0314 |
| xdut.xamp.xmn1_1 | 4 | 20 | 0.629 | 0.131 | 0.0314 |
| xdut.xamp.xmn1_2 | 4 | 20 | 0.629 | 0.131 | 0.0314 |
| xdut.xamp.xmn1_3 | 4 | 20 | 0.629 | 0.131 | 0.0314 |
| xdut.xamp.xmnpc | 1 | 8 | 1.99 | -0.0999 | -0.0014 |
| xdut.xmnpb | 2 | 8 | 1.41 | -0.0877 | -0.00636 |
| xdut.xmnb | 2 | 8 | 1.41 | -0.0615 | -0.000815 |
| xdut.xamp.xmn3 | 8 | 2 | 1.41 | -0.0524 | -0.00174 |
| xdut.xmpn | 32 | 12 | 0.502 | -0.0213 | -0.000284 |
| xdut.xamp.xmt | 4 | 8 | 0.995 | -0.0206 | 0.00366 |
| xdut.xmpb | 42.7 | 20 | 0.337 | -0.0205 | -0.00143 |
| xdut.xamp.xmp3 | 75 | 10 | 0.359 | -0.0159 | 0.000175 |

