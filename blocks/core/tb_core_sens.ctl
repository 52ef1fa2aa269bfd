* linear sensitivity of Vref (and of the amplifier's input difference) to each MOS gate, by DC operating
* points: every op starts from the settled power-up state of tt, 1.2 V, 27 C (a .nodeset of every node, kept
* by the op grid), which it converges to in a few Newton iterations.  First the op with every series gate
* source at 0 (`base`), then, per device, the op with 1 mV in that device's source alone; sensitivity =
* Vref(device) - Vref(base), the same difference the settled loop shows after a 1 mV gate step.  The last op
* repeats the base: it must give the base again (`vquiet`, checked by the characterisation).
* The block between the markers is repeated once per gate source, {DEV} replaced (ngspice does not substitute
* variables inside @...[]).  The core is clocked: each `*phase-op` line is one op per clock phase, its names the
* averages over the six phases (blocks/core/characterize.py phase_ops), as the DC op bench averages its figures.
alter VDD dc=1.2
*phase-op vbase=v(vref) dbase=v(b)-v(a)
print vbase
print dbase
*begin-per-device
alter @{DEV}[dc] = 1m
*phase-op vr=v(vref) vd=v(b)-v(a)
print vr
print vd
alter @{DEV}[dc] = 0
*end-per-device
*phase-op vagain=v(vref)
print vagain
