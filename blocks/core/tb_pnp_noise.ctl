* V_BE noise density at 1 kHz of Q1 (one unit) and of Q2 (eight units), in nV/rtHz, at 1x, 1.5x, 2x and 3x
* the core's Q1 current (about 0.7 uA at tt 27 C).  The difference V_BE noise (uncorrelated, root sum of
* squares) is what the core multiplies by about R3/R1 on its way to Vref.
alter I1 dc = 7e-07
alter I8 dc = 7e-07
noise v(e1) I1 lin 3 900 1.1k
setplot previous
keep nq1_1x = onoise_spectrum[1] * 1e9
noise v(e8) I8 lin 3 900 1.1k
setplot previous
keep nq2_1x = onoise_spectrum[1] * 1e9
alter I1 dc = 1.05e-06
alter I8 dc = 1.05e-06
noise v(e1) I1 lin 3 900 1.1k
setplot previous
keep nq1_1p5x = onoise_spectrum[1] * 1e9
noise v(e8) I8 lin 3 900 1.1k
setplot previous
keep nq2_1p5x = onoise_spectrum[1] * 1e9
alter I1 dc = 1.4e-06
alter I8 dc = 1.4e-06
noise v(e1) I1 lin 3 900 1.1k
setplot previous
keep nq1_2x = onoise_spectrum[1] * 1e9
noise v(e8) I8 lin 3 900 1.1k
setplot previous
keep nq2_2x = onoise_spectrum[1] * 1e9
alter I1 dc = 2.1e-06
alter I8 dc = 2.1e-06
noise v(e1) I1 lin 3 900 1.1k
setplot previous
keep nq1_3x = onoise_spectrum[1] * 1e9
noise v(e8) I8 lin 3 900 1.1k
setplot previous
keep nq2_3x = onoise_spectrum[1] * 1e9
