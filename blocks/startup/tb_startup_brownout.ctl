* Brown-out: ramp 0 -> VDD in 10 us, run to 300 us, VDD down to 0.5 V in 1 us, held 10 us, back in 1 us;
* 800 us in all. Printed: Vref before the dip (at 300 us) and at the end, and the drift over the last
* 50 us. characterize.py reads the wave for the recovery time after VDD is back (312 us).
alter @vdd[pwl] = [ 0 0 10u {vdd} 300u {vdd} 301u 0.5 311u 0.5 312u {vdd} ]
tran 0.5u 800u uic
meas tran v_before find v(vref) at=300u
meas tran v_early find v(vref) at=750u
meas tran i_dd avg i(vdd) from=780u to=800u
let nlast = length(v(vref)) - 1
keep vbefore = v_before
keep vdrift = v(vref)[nlast] - v_early
keep idd = -i_dd
keep vfin = v(vref)[nlast]
