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
* The clocked core: the figures are the average over the six clock phases (chop phase 1/2 x rotation phase 0/1/2,
* the combinations the clock cell steps through equally often), one DC op per phase, each from the same start.
* The first op is the phase the clock cell holds while the start-up runs; its node voltages are the kept state.
option reltol=1e-6
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
op
state
set dvt_ph = "$curplot"
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=1
alter @ert1[gain]=0
alter @ert2[gain]=1
op
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=1
alter @ert1[gain]=1
alter @ert2[gain]=0
op
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
op
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=1
alter @ert1[gain]=0
alter @ert2[gain]=1
op
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=1
alter @ert1[gain]=1
alter @ert2[gain]=0
op
set dvt_ph = ( $dvt_ph $curplot )
* back to the held phase, so that a following point starts as the first
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
let dvt_sv = 0
let dvt_si = 0
let dvt_sa = 0
let dvt_sb = 0
let dvt_sg = 0
let dvt_hi = -1e9
let dvt_lo = 1e9
foreach dvt_p $dvt_ph
  let dvt_sv = dvt_sv + {$dvt_p}.vref
  let dvt_si = dvt_si - {$dvt_p}.vdd#branch
  let dvt_sa = dvt_sa + {$dvt_p}.a
  let dvt_sb = dvt_sb + {$dvt_p}.b
  let dvt_sg = dvt_sg + {$dvt_p}.pg
end
keep vref = dvt_sv / 6
keep idd = dvt_si / 6
keep va = dvt_sa / 6
keep vb = dvt_sb / 6
keep vpg = dvt_sg / 6
keep vid = (dvt_sb - dvt_sa) / 6
keep vdrift = 0
keep idrift = 0
