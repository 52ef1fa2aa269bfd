# amp: generated report (`make spec BLOCK=amp` / `make characterize`; do not edit)

Generated 2026-12-17 11:22; mode {'mc': 40, 'full': False, 'ci': False, 'seed0': 1}; run time 170 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|
| pm_core | 74.5 deg | corner=ss, vdd=1.0, temp=-40.0 | >= 55 deg | at least 55 deg | +19.5 | PASS |
| pm_sink | - |  | >= 55 deg | at least 55 deg | - | NO MEASUREMENT: no bench measured this row |
| amp_gain | 73.19 dB | corner=fs, vdd=1.0, temp=125.0 | >= 60 dB | (added) needed so that the finite-gain Vref error stays below 0.1 % | +13.2 | PASS |
| amp_offset_3s | 0.9288 mV | corner=tt, vdd=1.2, temp=27.0 | -1 .. 1 mV | (added) from the Vref spread budget: 2 % of Vref at 3 sigma less mirror, resistor and pnp shares, over an offset gain of 4.8 (reports/analysis.md (d)) | +0.0712 | PASS |

3/4 rows pass (schematic).

Information (not a row of this block):

- amplifier alone (tb_amp, open loop, core load and bias): lowest gain; the table gives every figure's worst case (CM range and swing on a 25 mV grid where the gain stays >= 60 dB): 72.59 dB (samples=45)

| figure | value | unit | corner | vdd | temp |
|---|---|---|---|---|---|
| open-loop gain, lowest | 72.6 | dB | ff | 1 | 125 |
| unity-gain frequency, lowest | 3.37e+04 | Hz | ff | 1.3 | 125 |
| input CM range, highest low edge | 0.4 | V | ss | 1 | -40 |
| input CM range, lowest high edge | 0.95 | V | ff | 1 | 125 |
| output swing, highest low edge | 0.075 | V | tt | 1 | 125 |
| output swing, lowest high edge | 0.925 | V | tt | 1 | 125 |
| systematic input offset, largest | 7.29e-05 | V | ff | 1 | -40 |

