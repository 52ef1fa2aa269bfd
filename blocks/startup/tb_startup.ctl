* Supply ramp 0 -> VDD in 10 us from zero (uic: no operating point first), 250 us in all.  The start-up's
* enable switches within a fraction of a microsecond: reltol 1e-4 and a 0.1 us step (the figure moved up to 9 %
* between 0.05 and 0.025 us at the default reltol, under 2 % with reltol 1e-4; characterize.half_step halves it).
* Printed: the final Vref and its drift over the last 50 us (settled?), the supply current, and the
* start-up's own branch current once the core runs (mean over the last 20 us). The wave v(vref) goes to
* characterize.py, which finds the last time Vref is outside 1 % of its final value (startup_time is that
* time minus the 10 us ramp).
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
option reltol=1e-4
tran 0.1u 250u uic
meas tran v_early find v(vref) at=200u
meas tran i_su avg i(vsu) from=230u to=250u
meas tran i_k avg i(vk) from=230u to=250u
meas tran i_dd avg i(vdd) from=230u to=250u
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep ioff = abs(i_su) + abs(i_k)
keep idd = -i_dd
keep vfin = v(vref)[nlast]
