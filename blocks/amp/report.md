# amp: generated report (`make spec BLOCK=amp` / `make characterize`; do not edit)

Generated 2026-12-16 23:34; mode {'mc': 40, 'full': False, 'ci': True, 'seed0': 1}; run time 120 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| pm_core | 74.5 deg | corner=ss, vdd=1.0, temp=-40.0, view=schematic | >= 55 deg | at least 55 deg | +19.5 | PASS |
| pm_sink | - |  | >= 55 deg | at least 55 deg | - | NO MEASUREMENT: no bench measured this row |
| amp_gain | 73.49 dB | corner=ss, vdd=1.0, temp=125.0, view=schematic | >= 60 dB | (added) needed so that the finite-gain Vref error stays below 0.1 % | +13.5 | PASS |
| amp_offset_3s | 0.7261 mV | corner=tt, vdd=1.2, temp=27.0, view=schematic | -1 .. 1 mV | (added) from the Vref spread budget: 2 % of Vref at 3 sigma less mirror, resistor and pnp shares, over an offset gain of 4.8 (reports/analysis.md (d)) | +0.274 | PASS |

3/4 rows pass.

Information (not a row of this block):

- amplifier alone: bench failed: ngspice timed out after 120.0 s on /tmp/ci/main/build/runs/amp/amp/grid_tt_schematic_2o0xsug9/grid_tt_schematic.sp [block=amp, bench=amp, corner=tt, vdd=[1.0], temp=[-40.0, 27.0, 125.0], seed=None, view=schematic]: nan  ()
