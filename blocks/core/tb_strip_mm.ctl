* one op per Monte Carlo sample: the four strips' voltages at 1 uA (kohm)
op
keep r035 = v(r1) / 1e-3
keep r069 = v(r2) / 1e-3
keep r141 = v(r3) / 1e-3
keep r285 = v(r4) / 1e-3
