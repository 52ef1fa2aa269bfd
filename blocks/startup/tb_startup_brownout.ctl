* Brown-out: ramp 0 -> VDD in 10 us, run to 300 us, VDD down to 0.5 V in 1 us, held 10 us, back in 1 us;
* 600 us in all (reltol 1e-4, 0.1 us step as the 10 us ramp). Printed: Vref before the dip (at 300 us) and at the end, and the drift over the last
* 50 us. characterize.py reads the wave for the recovery time after VDD is back (312 us).
alter @vdd[pwl] = [ 0 0 10u {vdd} 300u {vdd} 301u 0.5 311u 0.5 312u {vdd} ]
option reltol=1e-4
tran 0.1u 600u uic
meas tran v_before find v(vref) at=300u
meas tran v_early find v(vref) at=550u
meas tran i_dd avg i(vdd) from=580u to=600u
let nlast = length(v(vref)) - 1
keep vbefore = v_before
keep vdrift = v(vref)[nlast] - v_early
keep idd = -i_dd
keep vfin = v(vref)[nlast]
