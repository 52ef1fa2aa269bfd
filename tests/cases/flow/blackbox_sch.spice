.subckt sub1 a b c
XM1 a b c c sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends
.subckt top A B C
X1 A B C sub1
XM2 A A C C sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends
