* Parameter case (written for tests/test_area.py): a cell with size parameters (defaults on its .subckt line, as
* xschem writes them), devices sized by parameter names and expressions (bare, quoted, braced), a global .param,
* and a top cell whose instances override some parameters, keep the defaults, or multiply with m.
.param LG=2
.subckt pamp inp inn out VDD VSS WIN=96 LIN=20 WT='WIN/2' NS=2
XM1 a inn t VSS sky130_fd_pr__nfet_01v8_lvt L=LIN W=WIN nf=1 m=1
XM2 b inp t VSS sky130_fd_pr__nfet_01v8_lvt L=LIN W=WIN nf=1 m=1
XMT t b VSS VSS sky130_fd_pr__nfet_01v8_lvt L={LIN/4} W='WT' nf=1 m=1
XR0 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L='LIN - 6' mult=1
XC out b sky130_fd_pr__cap_mim_m3_1 W={WIN/2} L='WIN / 2' m=1
XMO out b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=LG W=4 nf=NS m=1
.ends
.subckt ptop a b c VDD VSS
XA a b c VDD VSS pamp WIN=24 LIN=10
XB a b c VDD VSS pamp
XC a b c VDD VSS pamp WIN='2*6' m=2
.ends
