* tb_clk: the clock cell alone with bench-only parts: the NB line made as the core makes it (an ideal current into
* a copy of the core's NB diode, nfet_01v8_lvt 2/8, 0.261 uA = the core's current at tt 27 C; INB is altered for
* the 0.15 / 0.45 uA checks), HOLD following the supply ramp, and the switch-gate loads (40 fF on each CH line,
* 200 fF on each RT line: three rotation switches of 16/0.35 um).  Vid is a 0 V ammeter in the cell's supply pin (the NB source's current is not the cell's).
.include {DUT}
.param inb=0.261u
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Vid vdd vdd_c 0
VHOLD hold 0 dc 0 pwl(0 0 10u 1.2 30u 1.2 30.01u 0)
Inb vdd nb dc {inb}
XMNB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1
* pin order of clk.sym: VDD VSS NB HOLD CH1N CH2N RT0N RT1N RT2N
Xdut vdd_c 0 nb hold ch1n ch2n rt0n rt1n rt2n clk
Cch1 ch1n 0 40f
Cch2 ch2n 0 40f
Crt0 rt0n 0 200f
Crt1 rt1n 0 200f
Crt2 rt2n 0 200f
