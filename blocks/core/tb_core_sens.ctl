* linear sensitivity of Vref (and of the amplifier's input difference) to each MOS gate: 1 mV stepped
* into the series gate source of one device at a time, inside one transient that first powers the core
* up (VDD 0 -> 1.2 V in 10 us) and lets it settle for 590 us, so that the step starts from the working
* state (the DC op can land in unphysical solutions, and a fresh power-up per device could land in
* another state).  Sensitivity = Vref(1.2 ms) - Vref(600 us).  The block between the markers is
* repeated once per gate source, {DEV} replaced by its name (ngspice does not substitute inside @...[]).
alter @vdd[pwl] = [ 0 0 10u 1.2 ]
*begin-per-device
alter @{DEV}[pwl] = [ 0 0 600u 0 610u 1m ]
tran 2u 1200u
meas tran vr0 find v(vref) at=600u
let vdw = v(xdut.b) - v(xdut.a)
meas tran vd0 find vdw at=600u
let nl = length(v(vref)) - 1
let vr = v(vref)[nl] - vr0
let vd = vdw[nl] - vd0
print vr
print vd
alter @{DEV}[pwl] = [ 0 0 1 0 ]
*end-per-device
