* Slow ramp: 0 -> VDD in 1 ms, 1.3 ms in all (reltol 1e-4, 0.2 us step). Printed: the final Vref, its drift over the last 50 us and
* the supply current. characterize.py reads the wave for the settling time after the ramp ends.
alter @vdd[pwl] = [ 0 0 1m {vdd} ]
option reltol=1e-4
tran 0.2u 1.3m uic
meas tran v_early find v(vref) at=1.25m
meas tran i_dd avg i(vdd) from=1.28m to=1.3m
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep idd = -i_dd
keep vfin = v(vref)[nlast]
