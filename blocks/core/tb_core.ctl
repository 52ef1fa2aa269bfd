* The DC figures come from a power-up transient, not from a DC operating point: the xhigh_po strings
* admit unphysical DC solutions (e.g. V(A) = -13864 V at ss 1.0 V 5 C, or no convergence at all) that
* the op's gmin/source stepping can land in, while the transient follows the physical trajectory from
* 0 V (VDD ramps 0 -> VDD in 10 us; the start-up cell starts the core) and settles for 290 us (the drift over the
* last 0.1 ms is kept and checked; the supply current is the mean over the last 50 us).  reltol 1e-4 and a 0.1 us
* step as the start-up's ramp bench: the start-up's enable switches within a fraction of a microsecond, and with
* 0.5 us steps and the default reltol the power-up could jump into an unphysical state.
* Only the last 150 us are stored (tstart 0.15 ms; the step control is the same from 0). `state` (harness)
* keeps the final node voltages: the ac bench starts its op from them (a .nodeset of every node).
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
option reltol=1e-4
tran 0.1u 300u 0.15m uic
state
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
keep vdrift = v(vref)[nlast] - v_early
keep idrift = i_early - i_late
keep vref = v(vref)[nlast]
keep idd = -i_late
keep va = v(a)[nlast]
keep vb = v(b)[nlast]
keep vpg = v(pg)[nlast]
keep vid = v(b)[nlast] - v(a)[nlast]
