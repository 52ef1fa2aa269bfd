* Area test case (written for tests/test_area.py): two cells, one instantiating the other twice (m=2).
.subckt leaf a b VDD VSS
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 m=1
XM2 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 m=2
XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1
XC1 a VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=4 m=1
.ends
.subckt top a b VDD VSS
XQ1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XL a b VDD VSS leaf m=2
XR2 a VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1
.ends
