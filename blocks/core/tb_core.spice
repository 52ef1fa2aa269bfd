* tb_core: the Banba core with its amplifier from VDD; Vref loaded by 1 pF.
* Runs on every view (schematic / extracted) and corner; the harness sets VDD and the temperature.
* Loop probe (Tian, without breaking the DC loop): the harness splits the amplifier output pin of
* instance XAMP from the mirror-gate net PG inside the DUT and inserts a 0 V source (Vi_tian, + on the
* load side PG) and a 0 A current source into PG (Ii_tian); see dovetail.blockbench.
*@tian core XAMP out
.include {DUT}
VDD vdd 0 dc 1.2 ac 0 pwl(0 0 10u 1.2)
Xdut vref pg nb pb vdd 0 core
CL vref 0 1p
* No start-up yet (issue 8). Bench-only kick: pulls PG down only while the voltage across R1 is below
* 20 mV (the zero-current and the "pnp-off" states, where V(B) = V(BQ)); in the working state
* V(B) - V(BQ) = dV_BE > 40 mV and the kick is exactly zero.  Every figure is also checked for a
* physical operating point by the characterisation.
Bkick pg 0 I=2e-6*max(0, 1-(v(xdut.b)-v(xdut.bq))/0.02)
.nodeset v(xdut.a)=0.65 v(xdut.b)=0.65 v(pg)=0.55 v(nb)=0.45 v(vref)=0.5
