* tb_core_ac: tb_core.spice's circuit for the ac bench (tb_core_ac.ctl: op, PSRR, noise, loop probe) with an op guess.
* Keep the circuit lines identical to tb_core.spice (tests/test_blocks.py checks it).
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
* Op guess for the op (the working state, with the start-up's sense node KX low: without KX the op at ss,
* 1.2 V, -40 C landed in the zero state). Only here: a .nodeset also sets the starting state of a `tran uic`.
.nodeset v(a)=0.65 v(b)=0.65 v(pg)=0.55 v(nb)=0.45 v(vref)=0.5 v(x)=0.44 v(xsu.kx)=0 v(xsu.kxb)=1 v(xsu.en)=0 v(xsu.d0)=0
