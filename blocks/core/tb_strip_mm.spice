* tb_strip_mm: the kit's res_xhigh_po mismatch per area, measured (not copied from the card): one strip of each of
* four sizes, each fed 1 uA from an ideal bench source into VSS; sigma(V)/mean(V) over a mismatch MC is the strip's
* sigma(R)/R, and sigma(R)/R x sqrt(W L) the mismatch coefficient per area of its body.  The core's unit strip is
* res_xhigh_po_0p69 l 28.
.include {DUT}
VDD vdd 0 1.2
I1 vdd r1 dc 1u
XR1 r1 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=20
I2 vdd r2 dc 1u
XR2 r2 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=28
I3 vdd r3 dc 1u
XR3 r3 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=14
I4 vdd r4 dc 1u
XR4 r4 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=28
