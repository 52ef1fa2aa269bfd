* linear sensitivity of Vref (and of the amplifier's input difference) to each MOS gate, all devices in ONE
* transient: the core powers up from zero (uic; VDD 0 -> 1.2 V in 10 us) and settles until {TSTART}; then
* each device in turn gets a 1 mV pulse in its series gate source, {TW} long, in its own window ({T0} to
* {T1}); sensitivity = Vref at the end of the pulse - Vref just before it (the loop has settled well within
* the window: the settling tail is checked by the characterisation from the last window's drift).
* The blocks between the markers are repeated once per gate source, {DEV}, {T0}, {T0P}, {T1}, {T1P}
* replaced (ngspice does not substitute variables inside @...[]).
alter @vdd[pwl] = [ 0 0 10u 1.2 ]
*begin-per-device
alter @{DEV}[pwl] = [ 0 0 {T0} 0 {T0P} 1m {T1} 1m {T1P} 0 ]
*end-per-device
tran 1u {TEND} uic
let vdw = v(xdut.b) - v(xdut.a)
*begin-per-device
meas tran vr0 find v(vref) at={T0}
meas tran vr1 find v(vref) at={T1}
meas tran vd0 find vdw at={T0}
meas tran vd1 find vdw at={T1}
let vr = vr1 - vr0
let vd = vd1 - vd0
print vr
print vd
*end-per-device
meas tran vq0 find v(vref) at={TQ0}
meas tran vq1 find v(vref) at={TEND}
let vquiet = vq1 - vq0
print vquiet
