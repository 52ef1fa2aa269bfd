* tb_startup: the core (blocks/core) started by the start-up (this block) from a supply ramp.
* Runs on every view and corner; the harness sets VDD and the temperature, the control file the ramp.
* Vsu and Vk are bench ammeters (0 V): the start-up's supply current and the current its kick device
* draws from the core's mirror gate line PG; their sum once the core runs is startup_off_current.
.include {DUT}
.include {DUT:core}
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Vsu vdd vdd_su 0
Vk pg pg_su 0
Xsu vref pg_su a b x gc nb pb vdd_su 0 en startup
Xdut vref pg nb pb a b x gc vdd 0 ch1n ch2n rt0n rt1n rt2n core
* The clock phases (bench sources: the clock cell's outputs held in one phase; lines are active low, a switch is on
* while its line is at 0 and off at VDD): the chopper's CH1N/CH2N and the mirror rotation's RT0N..RT2N.  Each is a
* VDD-following source whose gain (0 = on, 1 = off) the control scripts alter per phase; as drawn, the phase the
* clock cell holds while the start-up runs (chop phase 1, rotation phase 0).
Ech1 ch1n 0 vdd 0 0
Ech2 ch2n 0 vdd 0 1
Ert0 rt0n 0 vdd 0 0
Ert1 rt1n 0 vdd 0 1
Ert2 rt2n 0 vdd 0 1
CL vref 0 1p
