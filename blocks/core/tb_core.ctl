* The DC figures come from a power-up transient, not from a DC operating point: the xhigh_po strings
* admit unphysical DC solutions (e.g. V(A) = -13864 V at ss 1.0 V 5 C, or no convergence at all) that
* the op's gmin/source stepping can land in, while the transient follows the physical trajectory from
* 0 V (VDD ramps 0 -> VDD in 10 us; the start-up cell starts the core) and settles for 590 us (the drift over the last 0.1 ms is kept and checked; the supply current is the mean over
* the last 50 us).
* Only the last 150 us are stored (tstart 0.45 ms; the step control is the same from 0). `state` (harness)
* keeps the final node voltages: the ac bench starts its op from them (a .nodeset of every node).
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
tran 0.5u 600u 0.45m uic
state
meas tran v_early find v(vref) at=0.5m
meas tran i_early avg i(vdd) from=0.45m to=0.5m
meas tran i_late avg i(vdd) from=0.55m to=0.6m
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep idrift = i_early - i_late
keep vref = v(vref)[nlast]
keep idd = -i_late
keep va = v(xdut.a)[nlast]
keep vb = v(xdut.b)[nlast]
keep vpg = v(pg)[nlast]
keep vid = v(xdut.b)[nlast] - v(xdut.a)[nlast]
