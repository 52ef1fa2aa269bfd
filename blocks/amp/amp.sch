v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT W=4.0 L=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=96 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=96 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MF1 W=64 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MF2 W=64 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MC1 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MC2 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN1_0 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MN1_1 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN1_2 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN1_3 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MN2_0 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN2_1 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN2_2 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN2_3 W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPC W=0.5 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNPC W=1.0 L=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MP3 W=75 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l75 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 200 0 0 {name=RZ_0 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l78 sig_type=std_logic lab=RZ_1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 200 0 0 {name=RZ_1 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l80 sig_type=std_logic lab=RZ_1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l81 sig_type=std_logic lab=RZ_2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 200 0 0 {name=RZ_2 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l83 sig_type=std_logic lab=RZ_2}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l84 sig_type=std_logic lab=RZ_3}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 200 0 0 {name=RZ_3 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l86 sig_type=std_logic lab=RZ_3}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l87 sig_type=std_logic lab=RZ_4}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 200 0 0 {name=RZ_4 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l89 sig_type=std_logic lab=RZ_4}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l90 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l92 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 0 430 0 0 {name=l93 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 830 0 0 {name=RSF1_0 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 860 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 800 0 0 {name=l95 sig_type=std_logic lab=RSF1_1}
C {devices/lab_pin.sym} -20 830 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 830 0 0 {name=RSF1_1 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 860 0 0 {name=l97 sig_type=std_logic lab=RSF1_1}
C {devices/lab_pin.sym} 200 800 0 0 {name=l98 sig_type=std_logic lab=RSF1_2}
C {devices/lab_pin.sym} 180 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 830 0 0 {name=RSF1_2 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 860 0 0 {name=l100 sig_type=std_logic lab=RSF1_2}
C {devices/lab_pin.sym} 400 800 0 0 {name=l101 sig_type=std_logic lab=RSF1_3}
C {devices/lab_pin.sym} 380 830 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 830 0 0 {name=RSF1_3 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 860 0 0 {name=l103 sig_type=std_logic lab=RSF1_3}
C {devices/lab_pin.sym} 600 800 0 0 {name=l104 sig_type=std_logic lab=RSF1_4}
C {devices/lab_pin.sym} 580 830 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 830 0 0 {name=RSF1_4 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 860 0 0 {name=l106 sig_type=std_logic lab=RSF1_4}
C {devices/lab_pin.sym} 800 800 0 0 {name=l107 sig_type=std_logic lab=RSF1_5}
C {devices/lab_pin.sym} 780 830 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 830 0 0 {name=RSF1_5 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l109 sig_type=std_logic lab=RSF1_5}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l110 sig_type=std_logic lab=RSF1_6}
C {devices/lab_pin.sym} 980 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 830 0 0 {name=RSF1_6 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 860 0 0 {name=l112 sig_type=std_logic lab=RSF1_6}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l113 sig_type=std_logic lab=RSF1_7}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 830 0 0 {name=RSF1_7 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 860 0 0 {name=l115 sig_type=std_logic lab=RSF1_7}
C {devices/lab_pin.sym} 1400 800 0 0 {name=l116 sig_type=std_logic lab=RSF1_8}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 830 0 0 {name=RSF1_8 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l118 sig_type=std_logic lab=RSF1_8}
C {devices/lab_pin.sym} 1600 800 0 0 {name=l119 sig_type=std_logic lab=RSF1_9}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 830 0 0 {name=RSF1_9 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l121 sig_type=std_logic lab=RSF1_9}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l122 sig_type=std_logic lab=RSF1_10}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 830 0 0 {name=RSF1_10 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 860 0 0 {name=l124 sig_type=std_logic lab=RSF1_10}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l125 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 1980 830 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 830 0 0 {name=RSF2_0 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 860 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l128 sig_type=std_logic lab=RSF2_1}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1030 0 0 {name=RSF2_1 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l130 sig_type=std_logic lab=RSF2_1}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l131 sig_type=std_logic lab=RSF2_2}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1030 0 0 {name=RSF2_2 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l133 sig_type=std_logic lab=RSF2_2}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l134 sig_type=std_logic lab=RSF2_3}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1030 0 0 {name=RSF2_3 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l136 sig_type=std_logic lab=RSF2_3}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l137 sig_type=std_logic lab=RSF2_4}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 1030 0 0 {name=RSF2_4 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l139 sig_type=std_logic lab=RSF2_4}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l140 sig_type=std_logic lab=RSF2_5}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 1030 0 0 {name=RSF2_5 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l142 sig_type=std_logic lab=RSF2_5}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l143 sig_type=std_logic lab=RSF2_6}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 1030 0 0 {name=RSF2_6 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1060 0 0 {name=l145 sig_type=std_logic lab=RSF2_6}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l146 sig_type=std_logic lab=RSF2_7}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 1030 0 0 {name=RSF2_7 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1060 0 0 {name=l148 sig_type=std_logic lab=RSF2_7}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l149 sig_type=std_logic lab=RSF2_8}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 1030 0 0 {name=RSF2_8 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1060 0 0 {name=l151 sig_type=std_logic lab=RSF2_8}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l152 sig_type=std_logic lab=RSF2_9}
C {devices/lab_pin.sym} 1380 1030 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1030 0 0 {name=RSF2_9 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1060 0 0 {name=l154 sig_type=std_logic lab=RSF2_9}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l155 sig_type=std_logic lab=RSF2_10}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 1030 0 0 {name=RSF2_10 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=l157 sig_type=std_logic lab=RSF2_10}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l158 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 1030 0 0 {name=RSP3_0 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1060 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l161 sig_type=std_logic lab=RSP3_1}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 1030 0 0 {name=RSP3_1 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1060 0 0 {name=l163 sig_type=std_logic lab=RSP3_1}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l164 sig_type=std_logic lab=RSP3_2}
C {devices/lab_pin.sym} 2180 1030 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1230 0 0 {name=RSP3_2 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1260 0 0 {name=l166 sig_type=std_logic lab=RSP3_2}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l167 sig_type=std_logic lab=RSP3_3}
C {devices/lab_pin.sym} -20 1230 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1230 0 0 {name=RSP3_3 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1260 0 0 {name=l169 sig_type=std_logic lab=RSP3_3}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l170 sig_type=std_logic lab=RSP3_4}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1230 0 0 {name=RSP3_4 L=14.0 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l172 sig_type=std_logic lab=RSP3_4}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l173 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l174 sig_type=std_logic lab=VSS}
