# Harness benchmark

Written by `python -m dovetail.benchmark` on 2026-12-16 01:49.
Machine: x86_64, 8 cores (os.cpu_count); ngspice-45 : Circuit level simulation program.

Test case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror into 20k||1p; per point: op, `dc temp` -40..125 C (34 points), ac 10 Hz..1 GHz.
Serial grid = the five corner decks one after another; serial MC = one ngspice process for all seeds (one kit load, the best serial schedule). Parallel MC = one chunk of seeds per worker. Each MC sample runs the 3 VDD x 3 T points (as a block's per-sample TC/line figures need).

| run | workers | time (s) | speed-up vs 1 worker | speed-up / workers | throughput |
| --- | --- | --- | --- | --- | --- |
| grid 5 corners x 3 VDD x 3 T (45 points) | 1 | 21.51 | 1.00 | 1.00 | 2.1 points/s |
| grid 5 corners x 3 VDD x 3 T (45 points) | 8 | 4.91 | 4.38 | 0.55 | 9.2 points/s |
| MC tt_mm, 200 samples x 9 points | 1 | 25.26 | 1.00 | 1.00 | 7.9 samples/s |
| MC tt_mm, 200 samples x 9 points | 2 | 11.02 | 2.29 | 1.15 | 18.1 samples/s |
| MC tt_mm, 200 samples x 9 points | 4 | 8.86 | 2.85 | 0.71 | 22.6 samples/s |
| MC tt_mm, 200 samples x 9 points | 8 | 13.34 | 1.89 | 0.24 | 15.0 samples/s |

Same figures serial and parallel: grid yes, MC yes. MC yield against the case's (loose) specs: 200/200.

Notes. The kit load (~3.5 s per ngspice process) is paid once per process, so the grid cannot run faster than one corner deck: its speed-up is capped at 5 (the number of corner decks) whatever the core count. Independent ngspice processes do not scale linearly on every machine: measured here with the same 25-seed deck, 1-3 copies side by side took 6.4 s each, 4 copies 8.6 s, 6 copies 15.7 s and 8 copies 25 s (single-threaded ngspice, same work), i.e. this host gives about 3-4 cores' worth of ngspice throughput. Set DOVETAIL_WORKERS to the best count of the machine.
