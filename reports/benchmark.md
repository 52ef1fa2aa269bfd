# Harness benchmark

Written by `python -m dovetail.benchmark` on 2026-12-16 02:59.
Machine: x86_64, 8 cores (os.cpu_count); ngspice-45 : Circuit level simulation program.

Test case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror into 20k||1p; per point: op, `dc temp` -40..125 C (34 points), ac 10 Hz..1 GHz.
Serial grid = the five corner decks one after another; serial MC = one ngspice process for all seeds (one kit load, the best serial schedule). Parallel MC = one chunk of seeds per worker. Each MC sample runs the 3 VDD x 3 T points (as a block's per-sample TC/line figures need).

| run | workers | time (s) | speed-up vs 1 worker | speed-up / workers | throughput |
| --- | --- | --- | --- | --- | --- |
| grid 5 corners x 3 VDD x 3 T (45 points) | 1 | 29.05 | 1.00 | 1.00 | 1.5 points/s |
| grid 5 corners x 3 VDD x 3 T (45 points) | 8 | 6.51 | 4.47 | 0.56 | 6.9 points/s |
| MC tt_mm, 200 samples x 9 points | 1 | 30.03 | 1.00 | 1.00 | 6.7 samples/s |
| MC tt_mm, 200 samples x 9 points | 2 | 17.33 | 1.73 | 0.87 | 11.5 samples/s |
| MC tt_mm, 200 samples x 9 points | 4 | 14.87 | 2.02 | 0.50 | 13.5 samples/s |
| MC tt_mm, 200 samples x 9 points | 8 | 39.08 | 0.77 | 0.10 | 5.1 samples/s |

Same figures serial and parallel: grid yes, MC yes. MC yield against the case's (loose) specs: 200/200.

Notes. Measured kit load: 5.61 s per ngspice process (an empty deck with the tt header); it is paid once per process, so the grid cannot run faster than one corner deck: its speed-up is capped at 5 (the number of corner decks) whatever the core count.

Host scaling probe: k identical single-process MC decks (25 samples each) started side by side; if the host scaled perfectly each copy would take as long as one alone.

| copies side by side | wall time (s) | time per copy / time alone |
| --- | --- | --- |
| 1 | 8.77 | 1.00 |
| 2 | 8.55 | 0.97 |
| 4 | 8.66 | 0.99 |
| 8 | 27.91 | 3.18 |

Set DOVETAIL_WORKERS to the best count of the machine when the probe shows the host saturating.
