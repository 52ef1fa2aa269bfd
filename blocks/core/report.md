# core: generated report (`make spec BLOCK=core` / `make characterize`; do not edit)

Generated 2026-12-16 18:57; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 1308 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| vref_nom | 0.4948 V | corner=tt, vdd=1.2, temp=27.0, view=schematic | 0.49 .. 0.51 V | near 0.5 V | +0.00481 | PASS |
| vref_spread_3s | 1.793 % | corner=ff, vdd=1.2, temp=27.0, view=schematic | <= 2 % | within +-2 % | +0.207 | PASS |
| vref_tc_box | 35.47 ppm/C | corner=tt, vdd=1.3, view=schematic | <= 60 ppm/C | at most 60 ppm/C | +24.5 | PASS |
| vref_line_reg | 0.5504 mV/V | corner=ff, temp=125.0, view=schematic | <= 5 mV/V | at most 5 mV/V | +4.45 | PASS |
| psrr_dc | 49.05 dB | corner=ff, vdd=1.0, temp=-40.0, view=schematic | >= 50 dB | at least 50 dB at DC | -0.949 | FAIL |
| psrr_1meg | 32.62 dB | corner=ss, vdd=1.3, temp=125.0, view=schematic | >= 20 dB | at least 20 dB at 1 MHz | +12.6 | PASS |
| noise_1k | 1.125 uV/rtHz | corner=ff, vdd=1.2, temp=27.0, view=schematic | <= 1 uV/rtHz | at most 1 uV/sqrt(Hz) at 1 kHz | -0.125 | FAIL |
| core_current | 8.566 uA | corner=ff, vdd=1.3, temp=125.0, view=schematic | <= 10 uA | at most 10 uA | +1.43 | PASS |
| pm_core | 74.9 deg | corner=ss, vdd=1.0, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +19.9 | PASS |
| startup_time | 176.3 us | corner=ss, vdd=1.0, temp=-40.0, view=schematic | <= 20 us | within 1 % in 20 us after a 10 us supply ramp, at every corner | -156 | FAIL |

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

- sensitivity failed: ngspice failed (exit 1) on /tmp/ci/main/build/runs/core_sens_iccuoofu/core_sens.sp:
Error: Could not find include file {DUT:startup}
    While reading /tmp/ci/main/build/runs/core_sens_iccuoofu/core_sens.sp

ERROR: fatal error in ngspice, exit(1) [bench=core_sens]: nan  ()
