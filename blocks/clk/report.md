# clk: generated report (`make characterize`, or `make spec BLOCK=clk`; do not edit)

Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.

Run: `python -m dovetail.characterize --full` at commit 16ad9f7, 2026-12-18 15:49; mode {'mc': 40, 'full': True, 'ci': False, 'seed0': 1}; views schematic (run); run time 0 s. Each figure is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says why no figure could be measured.

| row | typical | measured | worst at | limit | target | margin | result |
|---|---|---|---|---|---|---|---|

0/0 rows pass (schematic).

Information (not a row of this block):

- step frequency (one step per chop half-period and rotation step): the highest, with the lowest beside it (low, low_at): 1.964 MHz (corner=ff, vdd=1.3, temp=125.0)
- the shortest chop dead time (both CH lines high), VDD/2: 2.148 ns (corner=fs, vdd=1.3, temp=125.0)
- the longest rotation break (the previous RT line's rise before the next one's fall, VDD/2; negative: an overlap): 0.3947 ns (corner=fs, vdd=1.3, temp=125.0)
- the slowest 10-90 % fall of an RT line (200 fF load): 3.31 ns (corner=sf, vdd=1.0, temp=-40.0)
- the cell's average supply current, its lines loaded by the switch gates (40 fF per CH line, 200 fF per RT line): 1.383 uA (corner=ff, vdd=1.3, temp=125.0)
