* Generator footprint case (written for tests/test_area.py): a lone nfet W 2 L 1, a 20 um nfet that the finger
* rule draws as two fingers of 10 um, and two strips of one size (one array of two beside two lone strips).
.subckt gen a b VSS
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
XM2 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 m=1
XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1
XR2 b VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1
.ends
