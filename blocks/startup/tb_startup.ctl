* Supply ramp 0 -> VDD in 10 us from zero (uic: no operating point first), 500 us in all.
* Printed: the final Vref and its drift over the last 50 us (settled?), the supply current, and the
* start-up's own branch current once the core runs (mean over the last 20 us). The wave v(vref) goes to
* characterize.py, which finds the last time Vref is outside 1 % of its final value (startup_time is that
* time minus the 10 us ramp).
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
tran 0.5u 500u uic
meas tran v_early find v(vref) at=450u
meas tran i_su avg i(vsu) from=480u to=500u
meas tran i_k avg i(vk) from=480u to=500u
meas tran i_dd avg i(vdd) from=480u to=500u
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep ioff = abs(i_su) + abs(i_k)
keep idd = -i_dd
keep vfin = v(vref)[nlast]
