# amp: generated report (`make characterize`, or `make spec BLOCK=amp`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit 16ad9f7, 2026-12-18 15:30; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run); run time 23 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | typical | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|---|
| pm_core | 63.2 deg | 60.05 deg | corner=sf, vdd=1.3, temp=125.0 | >= 55 deg | at least 55 deg | +5.05 | PASS |
| pm_sink | - | - |  | >= 55 deg | at least 55 deg | - | NO MEASUREMENT: no bench measured this row |
| amp_gain | 97.84 dB | 79.55 dB | corner=fs, vdd=1.0, temp=125.0 | >= 60 dB | (added) needed so that the finite-gain Vref error stays below 0.1 % | +19.6 | PASS |
| amp_offset_3s | 0.5203 mV | 0.5203 mV | corner=tt, vdd=1.2, temp=27.0 | -1 .. 1 mV | (added) from the Vref spread budget: 2 % of Vref at 3 sigma less mirror, resistor and pnp shares, over an offset gain of 4.8 (reports/analysis.md (d)) | +0.48 | PASS |

3/4 rows pass (schematic).

Information (not a row of this block):

- amplifier alone (tb_amp, open loop, core load and bias): lowest gain; the table gives every figure's worst case (CM range and swing on a 25 mV grid where the gain stays >= 60 dB): 82.03 dB (samples=45)

| figure | value | unit | corner | vdd | temp |
|---|---|---|---|---|---|
| open-loop gain, lowest | 82 | dB | ff | 1 | 125 |
| unity-gain frequency, lowest | 9.19e+04 | Hz | ff | 1.3 | 125 |
| input CM range, highest low edge | 0.375 | V | ss | 1 | -40 |
| input CM range, lowest high edge | 0.925 | V | ff | 1 | 125 |
| output swing, highest low edge | 0.075 | V | tt | 1 | 125 |
| output swing, lowest high edge | 0.925 | V | tt | 1 | 125 |
| systematic input offset, largest | 7.06e-05 | V | ff | 1 | -40 |

