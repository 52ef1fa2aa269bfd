* tb_core: the Banba core with its amplifier from VDD; Vref loaded by 1 pF.
* Runs on every view (schematic / extracted) and corner; the harness sets VDD and the temperature.
* Loop probe (Tian, without breaking the DC loop): the harness splits the amplifier output pin of
* instance XAMP from the mirror-gate net PG inside the DUT and inserts a 0 V source (Vi_tian, + on the
* load side PG) and a 0 A current source into PG (Ii_tian); see dovetail.blockbench.
*@tian core XAMP out
.include {DUT}
VDD vdd 0 dc 1.2 ac 0 pwl(0 0 10u 1.2)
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
* The core is started by its start-up (blocks/startup, the tile's start-up cell; {DUT:startup} is the
* same view of its netlist). Once the core runs the start-up is off (its branch current is a few tens of
* nA and is part of the measured supply current). Every figure is also checked for a physical operating
* point by the characterisation.
.include {DUT:startup}
Xsu vref pg a b x gc nb pb vdd 0 en startup
* No .nodeset here: under `tran ... uic` ngspice starts the nodes it names from the nodeset values, not from
* zero (measured: Vref 0.496 V at t = 0), so the power-up benches would not start from zero. The ac bench's op
* guess lives in tb_core_ac.spice.
