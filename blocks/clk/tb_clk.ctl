* Supply ramp 0 -> VDD in 10 us with HOLD following it (uic: no operating point first), HOLD released at 30 us
* (10 ns fall), 50 us in all (at least three whole 6-step cycles at the slowest point).  Printed here: the hold
* levels at 29.9 us as fractions of VDD; characterize.py reads the waves (the five lines, the latch node Q and the
* cell's supply current) for the step frequency, dead time, overlap, forbidden states and the average current.
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
alter @vhold[pwl] = [ 0 0 10u {vdd} 30u {vdd} 30.01u 0 ]
option method=gear trtol=1 reltol=1e-4
tran 2n 50u 0 4n uic
meas tran h1 find v(ch1n) at=29.9u
meas tran h2 find v(ch2n) at=29.9u
meas tran h3 find v(rt0n) at=29.9u
meas tran h4 find v(rt1n) at=29.9u
meas tran h5 find v(rt2n) at=29.9u
keep hold_ch1 = h1 / {vdd}
keep hold_ch2 = h2 / {vdd}
keep hold_rt0 = h3 / {vdd}
keep hold_rt1 = h4 / {vdd}
keep hold_rt2 = h5 / {vdd}
