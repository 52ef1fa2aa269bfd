* tb_amp: the amplifier alone, open loop, with the core's load on its output and the core's bias lines.
* Bench-only elements: ideal bias currents into the kit diode devices the core uses for NB and PB (at the
* currents the core sets at tt 27 C: 0.242 and 0.247 uA, PG at 0.72 V, measured on the core bench), the input common-mode source, and a DC servo that holds the output
* at {vout} by driving inn through 1 GOhm x 1 F (closed at DC, open above a microhertz), so that the
* ac drive on inp sees the open-loop gain and the DC input difference is the offset the stage needs.
.include {DUT}
.param vcm=0.65 vout=0.72
VDD vdd 0 1.2
Vcm cm 0 {vcm}
Vd inp cm dc 0 ac 1
Vset set 0 {vout}
Esv sv cm out set 10
Rsv sv inn 1g
Csv inn 0 1
.nodeset v(inn)=0.65 v(sv)=0.65 v(out)=0.72 v(nb)=0.5 v(pb)=0.7 v(xdut.f1)=0.83 v(xdut.f2)=0.83
+ v(xdut.x)=0.44 v(xdut.d1)=0.44 v(xdut.t)=0.3
* pin order of amp.sym: inp inn PB NB out VDD VSS
Xdut inp inn pb nb out vdd 0 amp
* bias lines as in the core: NB = diode nfet 2/8, PB = diode pfet 42.7/20
Inb vdd nb dc 0.242u
XMNB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1
Ipb pb 0 dc 0.247u
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=42.7 L=20 nf=1
* the core's load on the amplifier output: six mirror halves 96/12 and the NB branch 32/12 (gates on out)
XL1 dl out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=12 nf=1 m=6
XL2 dl2 out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=12 nf=1
Rl dl 0 50k
Rl2 dl2 0 500k
