* DC operating point of the core at each supply and temperature, started from the settled state of its own
* power-up at the same corner and supply at the nearer of 27 and -40 C (tb_core.ctl's `state`: a .nodeset of every node, which the
* harness includes).  From that start Newton converges in a few iterations; from a few guessed nodes the op took
* minutes of gmin and source stepping and could land in the zero state or an absurd solution (the xhigh_po
* strings admit them).  A point whose figures are not physical runs again by the second method: the power-up
* transient from zero at that point (tb_core.ctl, no nodeset), and both runs are recorded.
* `state` keeps this op's node voltages for the ac bench's op at the same point.
* reltol 1e-6: with ngspice's default (1e-3, about 0.5 mV on Vref) Newton from another temperature's state
* stops short; measured at tt 1.0 V 110 C: 0.4970952 V, against the power-up transient's 0.4974936 V; with
* 1e-5 or 1e-6 0.4974954 V, at no extra cost.
option reltol=1e-6
op
state
keep vref = v(vref)
keep idd = -i(vdd)
keep va = v(a)
keep vb = v(b)
keep vpg = v(pg)
keep vid = v(b) - v(a)
keep vdrift = 0
keep idrift = 0
