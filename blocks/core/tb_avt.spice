* tb_avt: the kit's threshold mismatch of the core's FET types, measured (not copied from the card):
* diode-connected nfet_01v8_lvt and pfet_01v8_lvt, 10 x 10 um, 1 uA each from ideal bench sources.
* sigma(V_GS) over a mismatch MC gives A_VT = sigma * sqrt(W L).
.include {DUT}
VDD vdd 0 1.2
In vdd gn dc 1u
XMN gn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1
Ip gp 0 dc 1u
XMP gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1
