* tb_core_clk: the clocked core with its start-up from VDD, the clock lines driven by bench sources timed as the clock
* cell drives them at the same corner, supply and temperature (blocks/core/characterize.py clk_measure: the step period,
* the chop dead time, the rotation break and the edge time measured by the clock cell's own bench, blocks/clk).
* Runs on every view (schematic / extracted) and corner; the harness sets VDD and the temperature.  Vref is loaded by
* 1 pF as in tb_core.spice.  tb_core_clkcell.spice is the same with the clock cell itself in place.
.include {DUT}
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Xdut vref pg nb pb a b x gc vdd 0 ch1n ch2n rt0n rt1n rt2n core
CL vref 0 1p
.include {DUT:startup}
Xsu vref pg a b x gc nb pb vdd 0 en startup
* the clock lines (bench-only): a 0..1 pulse per line times VDD.  Held phase (CH1N and RT0N low) until the release;
* the control script sets each pulse's timing (alter).  As written here: held for good.
Vpc1 pc1 0 pulse(0 1 1 1n 1n 1n 2)
Vpc2 pc2 0 pulse(1 0 1 1n 1n 1n 2)
Vpr0 pr0 0 pulse(0 1 1 1n 1n 1n 2)
Vpr1 pr1 0 pulse(1 0 1 1n 1n 1n 2)
Vpr2 pr2 0 pulse(1 0 1 1n 1n 1n 2)
Bch1n ch1n 0 V = v(vdd) * v(pc1)
Bch2n ch2n 0 V = v(vdd) * v(pc2)
Brt0n rt0n 0 V = v(vdd) * v(pr0)
Brt1n rt1n 0 V = v(vdd) * v(pr1)
Brt2n rt2n 0 V = v(vdd) * v(pr2)
