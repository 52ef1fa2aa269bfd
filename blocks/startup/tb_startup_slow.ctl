* Slow ramp: 0 -> VDD in 1 ms, 1.5 ms in all. Printed: the final Vref, its drift over the last 50 us and
* the supply current. characterize.py reads the wave for the settling time after the ramp ends.
alter @vdd[pwl] = [ 0 0 1m {vdd} ]
tran 0.5u 1.5m uic
meas tran v_early find v(vref) at=1.45m
meas tran i_dd avg i(vdd) from=1.48m to=1.5m
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep idd = -i_dd
keep vfin = v(vref)[nlast]
