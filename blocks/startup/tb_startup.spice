* tb_startup: the core (blocks/core) started by the start-up (this block) from a supply ramp.
* Runs on every view and corner; the harness sets VDD and the temperature, the control file the ramp.
* Vsu and Vk are bench ammeters (0 V): the start-up's supply current and the current its kick device
* draws from the core's mirror gate line PG; their sum once the core runs is startup_off_current.
.include {DUT}
.include {DUT:core}
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Vsu vdd vdd_su 0
Vk pg pg_su 0
Xsu vref pg_su a b x gc nb pb vdd_su 0 startup
Xdut vref pg nb pb a b x gc vdd 0 core
CL vref 0 1p
