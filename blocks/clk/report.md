# clk: generated report (`make characterize`, or `make spec BLOCK=clk`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --block clk --full` at commit 1685a07, 2026-12-18 22:51; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run), extracted (sign-off reused (every verdict clean, its inputs unchanged)); run time 1732 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

Extracted view: the clock cell's layout (its C-only extraction, `make pex BLOCK=clk`: dovetail.blockbench.EXTRACTED_FILE) in the cell's own bench (tb_clk, 60 us instead of 50 us, its clock being slower); the short form (CI) runs it at tt, 1.2 V, 27 C, ss, 1.0 V, -40 C and ff, 1.3 V, 125 C, the full form at the schematic column's points. The core clocked by the cell (tb_core_clkcell: the core and its start-up at their schematics, the extracted cell in place, so its edges reach the core through its extracted capacitances; 120 us instead of 80 us, its clock being slower) at sf, 1.0 V, -40 C and tt, 1.2 V, 27 C, beside the same bench with the cell's schematic, in the full form only.

| row | typical | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |
|---|---|---|---|---|---|---|---|---|

0/0 rows pass (schematic); 0/0 (extracted).

Information, schematic and extracted side by side (not a row of this block):

| entry | schematic | at | extracted | at |
|---|---|---|---|---|
| step frequency (one step per chop half-period and rotation step): the highest, with the lowest beside it (low, low_at) | 1.061 .. 1.964 MHz | low corner=ss, vdd=1.0, temp=-40.0; high corner=ff, vdd=1.3, temp=125.0 (15 points) | 0.481 .. 1.334 MHz | low corner=ss, vdd=1.0, temp=-40.0; high corner=ff, vdd=1.3, temp=125.0 (15 points) |
| the shortest chop dead time (both CH lines high), VDD/2 | 2.148 ns | corner=fs, vdd=1.3, temp=125.0 (15 points) | 18.52 ns | corner=ff, vdd=1.3, temp=125.0 (15 points) |
| the longest rotation break (the previous RT line's rise before the next one's fall, VDD/2; negative: an overlap) | 0.3947 ns | corner=fs, vdd=1.3, temp=125.0 (15 points) | 29.1 ns | corner=sf, vdd=1.0, temp=-40.0 (15 points) |
| the slowest 10-90 % fall of an RT line (200 fF load) | 3.31 ns | corner=sf, vdd=1.0, temp=-40.0 (15 points) | 4.964 ns | corner=sf, vdd=1.0, temp=-40.0 (15 points) |
| the cell's average supply current, its lines loaded by the switch gates (40 fF per CH line, 200 fF per RT line) | 1.383 uA | corner=ff, vdd=1.3, temp=125.0 (15 points) | 2.022 uA | corner=ff, vdd=1.3, temp=125.0 (15 points) |
| points where the cell rested in the hold state until the release (CH1N, RT0N below 0.1 VDD, the other lines above 0.9 VDD, the latch node Q still) | 15 | corner=tt, vdd=1.0, temp=-40.0 (15 points) | 15 | corner=tt, vdd=1.0, temp=-40.0 (15 points) |
| Vref ripple peak to peak of the core clocked by the cell (tb_core_clkcell, the core's vref_ripple figure): the largest; the core and its start-up at their schematics, the clock cell at its extracted netlist | 0.1335 mV | corner=sf, vdd=1.0, temp=-40.0 (2 points) | 1.307 mV | corner=sf, vdd=1.0, temp=-40.0 (2 points) |
| settling of Vref within 1 % after the 10 us ramp of the core with its start-up, clocked by the cell (tb_core_clkcell, the core's startup_time figure): the longest; the core and its start-up at their schematics, the clock cell at its extracted netlist | 12.07 us | corner=sf, vdd=1.0, temp=-40.0 (2 points) | 11.58 us | corner=sf, vdd=1.0, temp=-40.0 (2 points) |

info_clk_core_ripple, per point:

| corner | vdd | temp | mV (clock schematic) | mV (clock extracted) |
|---|---|---|---|---|
| sf | 1 | -40 | 0.1335 | 1.307 |
| tt | 1.2 | 27 | 0.02946 | 0.7499 |

info_clk_core_startup, per point:

| corner | vdd | temp | us (clock schematic) | us (clock extracted) |
|---|---|---|---|---|
| sf | 1 | -40 | 12.07 | 11.58 |
| tt | 1.2 | 27 | 9.893 | 9.954 |
