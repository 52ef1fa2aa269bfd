# amp: generated report (`make spec BLOCK=amp` / `make characterize`; do not edit)

Generated 2026-12-16 05:43; mode {'mc': 40, 'full': False, 'seed0': 1}; run time 73 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | brief | margin | result |
|---|---|---|---|---|---|---|
| pm_core | - |  | >= 55 deg | at least 55 deg | - | NO MEASUREMENT: no bench measured this row |
| pm_sink | - |  | >= 55 deg | at least 55 deg | - | NO MEASUREMENT: no bench measured this row |
| amp_gain | - | corner=ss, vdd=1.0, temp=-40.0, view=schematic | >= 60 dB | (added) needed so that the finite-gain Vref error stays below 0.1 % | - | ERROR: point printed no figure 'amp_gain_db' (run folder /work/main/build/runs/core/core_ac/grid_ss_schematic_e6ll_nj2): |
| amp_offset_3s | -1.432 mV | corner=tt, vdd=1.2, temp=27.0, view=schematic | -1 .. 1 mV | (added) from the Vref spread budget: 2 % of Vref at 3 sigma less mirror, resistor and pnp shares, over an offset gain of 4.8 (reports/analysis.md (d)) | -0.432 | FAIL |

0/4 rows pass.
