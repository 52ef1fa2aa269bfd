.subckt sub1 a b c
.ends
.subckt top A B C
X1 A B C sub1
X2 A A C C sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
