* tb_core_clkcell: the core clocked by its clock cell, with the start-up, from VDD (the tile's three cells together).
* Runs on every view (schematic / extracted) and corner; the harness sets VDD and the temperature.
* The clock cell (blocks/clk, {DUT:clk} the same view of its netlist) is biased from the core's NB line and held by
* the start-up's EN (high while the start-up is enabled) in the phase the DC benches call the held one (chop phase 1,
* rotation phase 0); once the start-up lets go, the clock steps through the six phases.  Vref is loaded by 1 pF as in
* tb_core.spice.
.include {DUT}
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Xdut vref pg nb pb a b x gc vdd 0 ch1n ch2n rt0n rt1n rt2n core
CL vref 0 1p
.include {DUT:startup}
Xsu vref pg a b x gc nb pb vdd 0 en startup
.include {DUT:clk}
* the clock cell's HOLD on the start-up's EN (a 0 V source joins the two names: each instance names its nodes after
* the ports it ties, which the sign-off's port-order check reads)
Vhold hold en dc 0
Xclk vdd 0 nb hold ch1n ch2n rt0n rt1n rt2n clk
