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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT W=WTA L=LTA nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=WPR L=LPR nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=WPR L=LPR nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MF1 W=WFO L=LFO nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MF2 W=WFO L=LFO nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MC1 W=WCA L=LCA nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MC2 W=WCA L=LCA nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN1_0 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MN1_1 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN1_2 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN1_3 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MN2_0 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN2_1 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN2_2 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN2_3 W=WMI L=LMI nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l59 sig_type=std_logic lab=SN2}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN3 W=WN3 L=LN3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MP3 W=WLD L=LLD nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l75 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 200 0 0 {name=RZ_0 L=LRZ model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l78 sig_type=std_logic lab=RZ_1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 200 0 0 {name=RZ_1 L=LRZ model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l80 sig_type=std_logic lab=RZ_1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l81 sig_type=std_logic lab=RZ_2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 200 0 0 {name=RZ_2 L=LRZ model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l83 sig_type=std_logic lab=RZ_2}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l84 sig_type=std_logic lab=RZ_3}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 200 0 0 {name=RZ_3 L=LRZ model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l86 sig_type=std_logic lab=RZ_3}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l87 sig_type=std_logic lab=RZ_4}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 200 0 0 {name=RZ_4 L=LRZ model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l89 sig_type=std_logic lab=RZ_4}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l90 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC model=cap_mim_m3_1 W=WCC L=WCC MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l92 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 0 430 0 0 {name=l93 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 830 0 0 {name=RSF1_0 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 860 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 800 0 0 {name=l95 sig_type=std_logic lab=RSF1_1}
C {devices/lab_pin.sym} -20 830 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 830 0 0 {name=RSF1_1 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 860 0 0 {name=l97 sig_type=std_logic lab=RSF1_1}
C {devices/lab_pin.sym} 200 800 0 0 {name=l98 sig_type=std_logic lab=RSF1_2}
C {devices/lab_pin.sym} 180 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 830 0 0 {name=RSF1_2 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 860 0 0 {name=l100 sig_type=std_logic lab=RSF1_2}
C {devices/lab_pin.sym} 400 800 0 0 {name=l101 sig_type=std_logic lab=RSF1_3}
C {devices/lab_pin.sym} 380 830 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 830 0 0 {name=RSF1_3 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 860 0 0 {name=l103 sig_type=std_logic lab=RSF1_3}
C {devices/lab_pin.sym} 600 800 0 0 {name=l104 sig_type=std_logic lab=RSF1_4}
C {devices/lab_pin.sym} 580 830 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 830 0 0 {name=RSF1_4 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 860 0 0 {name=l106 sig_type=std_logic lab=RSF1_4}
C {devices/lab_pin.sym} 800 800 0 0 {name=l107 sig_type=std_logic lab=RSF1_5}
C {devices/lab_pin.sym} 780 830 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 830 0 0 {name=RSF1_5 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l109 sig_type=std_logic lab=RSF1_5}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l110 sig_type=std_logic lab=RSF1_6}
C {devices/lab_pin.sym} 980 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 830 0 0 {name=RSF1_6 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 860 0 0 {name=l112 sig_type=std_logic lab=RSF1_6}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l113 sig_type=std_logic lab=RSF1_7}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 830 0 0 {name=RSF1_7 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 860 0 0 {name=l115 sig_type=std_logic lab=RSF1_7}
C {devices/lab_pin.sym} 1400 800 0 0 {name=l116 sig_type=std_logic lab=RSF1_8}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 830 0 0 {name=RSF1_8 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l118 sig_type=std_logic lab=RSF1_8}
C {devices/lab_pin.sym} 1600 800 0 0 {name=l119 sig_type=std_logic lab=RSF1_9}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 830 0 0 {name=RSF1_9 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l121 sig_type=std_logic lab=RSF1_9}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l122 sig_type=std_logic lab=RSF1_10}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 830 0 0 {name=RSF1_10 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 860 0 0 {name=l124 sig_type=std_logic lab=RSF1_10}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l125 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 1980 830 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 830 0 0 {name=RSF2_0 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 860 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l128 sig_type=std_logic lab=RSF2_1}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1030 0 0 {name=RSF2_1 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l130 sig_type=std_logic lab=RSF2_1}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l131 sig_type=std_logic lab=RSF2_2}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1030 0 0 {name=RSF2_2 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l133 sig_type=std_logic lab=RSF2_2}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l134 sig_type=std_logic lab=RSF2_3}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1030 0 0 {name=RSF2_3 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l136 sig_type=std_logic lab=RSF2_3}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l137 sig_type=std_logic lab=RSF2_4}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 1030 0 0 {name=RSF2_4 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l139 sig_type=std_logic lab=RSF2_4}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l140 sig_type=std_logic lab=RSF2_5}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 1030 0 0 {name=RSF2_5 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l142 sig_type=std_logic lab=RSF2_5}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l143 sig_type=std_logic lab=RSF2_6}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 1030 0 0 {name=RSF2_6 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1060 0 0 {name=l145 sig_type=std_logic lab=RSF2_6}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l146 sig_type=std_logic lab=RSF2_7}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 1030 0 0 {name=RSF2_7 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1060 0 0 {name=l148 sig_type=std_logic lab=RSF2_7}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l149 sig_type=std_logic lab=RSF2_8}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 1030 0 0 {name=RSF2_8 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1060 0 0 {name=l151 sig_type=std_logic lab=RSF2_8}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l152 sig_type=std_logic lab=RSF2_9}
C {devices/lab_pin.sym} 1380 1030 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1030 0 0 {name=RSF2_9 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1060 0 0 {name=l154 sig_type=std_logic lab=RSF2_9}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l155 sig_type=std_logic lab=RSF2_10}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 1030 0 0 {name=RSF2_10 L=LRF model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=l157 sig_type=std_logic lab=RSF2_10}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l158 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 1030 0 0 {name=RSP3_0 L=LRP model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1060 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l161 sig_type=std_logic lab=RSP3_1}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 1030 0 0 {name=RSP3_1 L=LRP model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1060 0 0 {name=l163 sig_type=std_logic lab=RSP3_1}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l164 sig_type=std_logic lab=RSP3_2}
C {devices/lab_pin.sym} 2180 1030 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1230 0 0 {name=RSP3_2 L=LRP model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1260 0 0 {name=l166 sig_type=std_logic lab=RSP3_2}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l167 sig_type=std_logic lab=RSP3_3}
C {devices/lab_pin.sym} -20 1230 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1230 0 0 {name=RSP3_3 L=LRP model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1260 0 0 {name=l169 sig_type=std_logic lab=RSP3_3}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l170 sig_type=std_logic lab=RSP3_4}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1230 0 0 {name=RSP3_4 L=LRP model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l172 sig_type=std_logic lab=RSP3_4}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l173 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1600 0 0 {name=RSSN1_0 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l1174 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l1175 sig_type=std_logic lab=RSSN1_1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1600 0 0 {name=RSSN1_1 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l1177 sig_type=std_logic lab=RSSN1_1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l1178 sig_type=std_logic lab=RSSN1_2}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l1179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1600 0 0 {name=RSSN1_2 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l1180 sig_type=std_logic lab=RSSN1_2}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l1181 sig_type=std_logic lab=RSSN1_3}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l1182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 1600 0 0 {name=RSSN1_3 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l1183 sig_type=std_logic lab=RSSN1_3}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l1184 sig_type=std_logic lab=RSSN1_4}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l1185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 1600 0 0 {name=RSSN1_4 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l1186 sig_type=std_logic lab=RSSN1_4}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l1187 sig_type=std_logic lab=RSSN1_5}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l1188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 1600 0 0 {name=RSSN1_5 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l1189 sig_type=std_logic lab=RSSN1_5}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l1190 sig_type=std_logic lab=RSSN1_6}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l1191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 1600 0 0 {name=RSSN1_6 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l1192 sig_type=std_logic lab=RSSN1_6}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l1193 sig_type=std_logic lab=RSSN1_7}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l1194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 1600 0 0 {name=RSSN1_7 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l1195 sig_type=std_logic lab=RSSN1_7}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l1196 sig_type=std_logic lab=RSSN1_8}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l1197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1600 0 0 {name=RSSN1_8 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l1198 sig_type=std_logic lab=RSSN1_8}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l1199 sig_type=std_logic lab=RSSN1_9}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l1200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 1600 0 0 {name=RSSN1_9 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l1201 sig_type=std_logic lab=RSSN1_9}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l1202 sig_type=std_logic lab=RSSN1_10}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 1600 0 0 {name=RSSN1_10 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l1204 sig_type=std_logic lab=RSSN1_10}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l1205 sig_type=std_logic lab=RSSN1_11}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l1206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 1600 0 0 {name=RSSN1_11 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l1207 sig_type=std_logic lab=RSSN1_11}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l1208 sig_type=std_logic lab=RSSN1_12}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l1209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 1600 0 0 {name=RSSN1_12 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l1210 sig_type=std_logic lab=RSSN1_12}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l1211 sig_type=std_logic lab=RSSN1_13}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l1212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2600 1600 0 0 {name=RSSN1_13 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1630 0 0 {name=l1213 sig_type=std_logic lab=RSSN1_13}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l1214 sig_type=std_logic lab=RSSN1_14}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l1215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2800 1600 0 0 {name=RSSN1_14 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l1216 sig_type=std_logic lab=RSSN1_14}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l1217 sig_type=std_logic lab=RSSN1_15}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l1218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3000 1600 0 0 {name=RSSN1_15 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1630 0 0 {name=l1219 sig_type=std_logic lab=RSSN1_15}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l1220 sig_type=std_logic lab=RSSN1_16}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l1221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3200 1600 0 0 {name=RSSN1_16 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1630 0 0 {name=l1222 sig_type=std_logic lab=RSSN1_16}
C {devices/lab_pin.sym} 3200 1570 0 0 {name=l1223 sig_type=std_logic lab=RSSN1_17}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l1224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3400 1600 0 0 {name=RSSN1_17 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 1630 0 0 {name=l1225 sig_type=std_logic lab=RSSN1_17}
C {devices/lab_pin.sym} 3400 1570 0 0 {name=l1226 sig_type=std_logic lab=RSSN1_18}
C {devices/lab_pin.sym} 3380 1600 0 0 {name=l1227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3600 1600 0 0 {name=RSSN1_18 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1630 0 0 {name=l1228 sig_type=std_logic lab=RSSN1_18}
C {devices/lab_pin.sym} 3600 1570 0 0 {name=l1229 sig_type=std_logic lab=RSSN1_19}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l1230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3800 1600 0 0 {name=RSSN1_19 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 1630 0 0 {name=l1231 sig_type=std_logic lab=RSSN1_19}
C {devices/lab_pin.sym} 3800 1570 0 0 {name=l1232 sig_type=std_logic lab=RSSN1_20}
C {devices/lab_pin.sym} 3780 1600 0 0 {name=l1233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4000 1600 0 0 {name=RSSN1_20 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 1630 0 0 {name=l1234 sig_type=std_logic lab=RSSN1_20}
C {devices/lab_pin.sym} 4000 1570 0 0 {name=l1235 sig_type=std_logic lab=RSSN1_21}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l1236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4200 1600 0 0 {name=RSSN1_21 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 1630 0 0 {name=l1237 sig_type=std_logic lab=RSSN1_21}
C {devices/lab_pin.sym} 4200 1570 0 0 {name=l1238 sig_type=std_logic lab=RSSN1_22}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l1239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4400 1600 0 0 {name=RSSN1_22 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 1630 0 0 {name=l1240 sig_type=std_logic lab=RSSN1_22}
C {devices/lab_pin.sym} 4400 1570 0 0 {name=l1241 sig_type=std_logic lab=RSSN1_23}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l1242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4600 1600 0 0 {name=RSSN1_23 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 1630 0 0 {name=l1243 sig_type=std_logic lab=RSSN1_23}
C {devices/lab_pin.sym} 4600 1570 0 0 {name=l1244 sig_type=std_logic lab=RSSN1_24}
C {devices/lab_pin.sym} 4580 1600 0 0 {name=l1245 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4800 1600 0 0 {name=RSSN1_24 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1630 0 0 {name=l1246 sig_type=std_logic lab=RSSN1_24}
C {devices/lab_pin.sym} 4800 1570 0 0 {name=l1247 sig_type=std_logic lab=RSSN1_25}
C {devices/lab_pin.sym} 4780 1600 0 0 {name=l1248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5000 1600 0 0 {name=RSSN1_25 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5000 1630 0 0 {name=l1249 sig_type=std_logic lab=RSSN1_25}
C {devices/lab_pin.sym} 5000 1570 0 0 {name=l1250 sig_type=std_logic lab=RSSN1_26}
C {devices/lab_pin.sym} 4980 1600 0 0 {name=l1251 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5200 1600 0 0 {name=RSSN1_26 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 1630 0 0 {name=l1252 sig_type=std_logic lab=RSSN1_26}
C {devices/lab_pin.sym} 5200 1570 0 0 {name=l1253 sig_type=std_logic lab=RSSN1_27}
C {devices/lab_pin.sym} 5180 1600 0 0 {name=l1254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5400 1600 0 0 {name=RSSN1_27 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 1630 0 0 {name=l1255 sig_type=std_logic lab=RSSN1_27}
C {devices/lab_pin.sym} 5400 1570 0 0 {name=l1256 sig_type=std_logic lab=RSSN1_28}
C {devices/lab_pin.sym} 5380 1600 0 0 {name=l1257 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5600 1600 0 0 {name=RSSN1_28 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 1630 0 0 {name=l1258 sig_type=std_logic lab=RSSN1_28}
C {devices/lab_pin.sym} 5600 1570 0 0 {name=l1259 sig_type=std_logic lab=RSSN1_29}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l1260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5800 1600 0 0 {name=RSSN1_29 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 1630 0 0 {name=l1261 sig_type=std_logic lab=RSSN1_29}
C {devices/lab_pin.sym} 5800 1570 0 0 {name=l1262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 1600 0 0 {name=l1263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1800 0 0 {name=RSSN2_0 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l1264 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l1265 sig_type=std_logic lab=RSSN2_1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1800 0 0 {name=RSSN2_1 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l1267 sig_type=std_logic lab=RSSN2_1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l1268 sig_type=std_logic lab=RSSN2_2}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l1269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 1800 0 0 {name=RSSN2_2 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l1270 sig_type=std_logic lab=RSSN2_2}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l1271 sig_type=std_logic lab=RSSN2_3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l1272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 1800 0 0 {name=RSSN2_3 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l1273 sig_type=std_logic lab=RSSN2_3}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l1274 sig_type=std_logic lab=RSSN2_4}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l1275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 1800 0 0 {name=RSSN2_4 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l1276 sig_type=std_logic lab=RSSN2_4}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l1277 sig_type=std_logic lab=RSSN2_5}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l1278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 1800 0 0 {name=RSSN2_5 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l1279 sig_type=std_logic lab=RSSN2_5}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l1280 sig_type=std_logic lab=RSSN2_6}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l1281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 1800 0 0 {name=RSSN2_6 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l1282 sig_type=std_logic lab=RSSN2_6}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l1283 sig_type=std_logic lab=RSSN2_7}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l1284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 1800 0 0 {name=RSSN2_7 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l1285 sig_type=std_logic lab=RSSN2_7}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l1286 sig_type=std_logic lab=RSSN2_8}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l1287 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 1800 0 0 {name=RSSN2_8 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l1288 sig_type=std_logic lab=RSSN2_8}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l1289 sig_type=std_logic lab=RSSN2_9}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l1290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 1800 0 0 {name=RSSN2_9 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l1291 sig_type=std_logic lab=RSSN2_9}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l1292 sig_type=std_logic lab=RSSN2_10}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 1800 0 0 {name=RSSN2_10 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l1294 sig_type=std_logic lab=RSSN2_10}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l1295 sig_type=std_logic lab=RSSN2_11}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l1296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2200 1800 0 0 {name=RSSN2_11 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l1297 sig_type=std_logic lab=RSSN2_11}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l1298 sig_type=std_logic lab=RSSN2_12}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l1299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 1800 0 0 {name=RSSN2_12 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l1300 sig_type=std_logic lab=RSSN2_12}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l1301 sig_type=std_logic lab=RSSN2_13}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l1302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2600 1800 0 0 {name=RSSN2_13 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l1303 sig_type=std_logic lab=RSSN2_13}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l1304 sig_type=std_logic lab=RSSN2_14}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l1305 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2800 1800 0 0 {name=RSSN2_14 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l1306 sig_type=std_logic lab=RSSN2_14}
C {devices/lab_pin.sym} 2800 1770 0 0 {name=l1307 sig_type=std_logic lab=RSSN2_15}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l1308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3000 1800 0 0 {name=RSSN2_15 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l1309 sig_type=std_logic lab=RSSN2_15}
C {devices/lab_pin.sym} 3000 1770 0 0 {name=l1310 sig_type=std_logic lab=RSSN2_16}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l1311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3200 1800 0 0 {name=RSSN2_16 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1830 0 0 {name=l1312 sig_type=std_logic lab=RSSN2_16}
C {devices/lab_pin.sym} 3200 1770 0 0 {name=l1313 sig_type=std_logic lab=RSSN2_17}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l1314 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3400 1800 0 0 {name=RSSN2_17 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 1830 0 0 {name=l1315 sig_type=std_logic lab=RSSN2_17}
C {devices/lab_pin.sym} 3400 1770 0 0 {name=l1316 sig_type=std_logic lab=RSSN2_18}
C {devices/lab_pin.sym} 3380 1800 0 0 {name=l1317 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3600 1800 0 0 {name=RSSN2_18 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1830 0 0 {name=l1318 sig_type=std_logic lab=RSSN2_18}
C {devices/lab_pin.sym} 3600 1770 0 0 {name=l1319 sig_type=std_logic lab=RSSN2_19}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l1320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3800 1800 0 0 {name=RSSN2_19 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 1830 0 0 {name=l1321 sig_type=std_logic lab=RSSN2_19}
C {devices/lab_pin.sym} 3800 1770 0 0 {name=l1322 sig_type=std_logic lab=RSSN2_20}
C {devices/lab_pin.sym} 3780 1800 0 0 {name=l1323 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4000 1800 0 0 {name=RSSN2_20 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 1830 0 0 {name=l1324 sig_type=std_logic lab=RSSN2_20}
C {devices/lab_pin.sym} 4000 1770 0 0 {name=l1325 sig_type=std_logic lab=RSSN2_21}
C {devices/lab_pin.sym} 3980 1800 0 0 {name=l1326 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4200 1800 0 0 {name=RSSN2_21 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 1830 0 0 {name=l1327 sig_type=std_logic lab=RSSN2_21}
C {devices/lab_pin.sym} 4200 1770 0 0 {name=l1328 sig_type=std_logic lab=RSSN2_22}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l1329 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4400 1800 0 0 {name=RSSN2_22 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 1830 0 0 {name=l1330 sig_type=std_logic lab=RSSN2_22}
C {devices/lab_pin.sym} 4400 1770 0 0 {name=l1331 sig_type=std_logic lab=RSSN2_23}
C {devices/lab_pin.sym} 4380 1800 0 0 {name=l1332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4600 1800 0 0 {name=RSSN2_23 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 1830 0 0 {name=l1333 sig_type=std_logic lab=RSSN2_23}
C {devices/lab_pin.sym} 4600 1770 0 0 {name=l1334 sig_type=std_logic lab=RSSN2_24}
C {devices/lab_pin.sym} 4580 1800 0 0 {name=l1335 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 4800 1800 0 0 {name=RSSN2_24 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1830 0 0 {name=l1336 sig_type=std_logic lab=RSSN2_24}
C {devices/lab_pin.sym} 4800 1770 0 0 {name=l1337 sig_type=std_logic lab=RSSN2_25}
C {devices/lab_pin.sym} 4780 1800 0 0 {name=l1338 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5000 1800 0 0 {name=RSSN2_25 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5000 1830 0 0 {name=l1339 sig_type=std_logic lab=RSSN2_25}
C {devices/lab_pin.sym} 5000 1770 0 0 {name=l1340 sig_type=std_logic lab=RSSN2_26}
C {devices/lab_pin.sym} 4980 1800 0 0 {name=l1341 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5200 1800 0 0 {name=RSSN2_26 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 1830 0 0 {name=l1342 sig_type=std_logic lab=RSSN2_26}
C {devices/lab_pin.sym} 5200 1770 0 0 {name=l1343 sig_type=std_logic lab=RSSN2_27}
C {devices/lab_pin.sym} 5180 1800 0 0 {name=l1344 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5400 1800 0 0 {name=RSSN2_27 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 1830 0 0 {name=l1345 sig_type=std_logic lab=RSSN2_27}
C {devices/lab_pin.sym} 5400 1770 0 0 {name=l1346 sig_type=std_logic lab=RSSN2_28}
C {devices/lab_pin.sym} 5380 1800 0 0 {name=l1347 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5600 1800 0 0 {name=RSSN2_28 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 1830 0 0 {name=l1348 sig_type=std_logic lab=RSSN2_28}
C {devices/lab_pin.sym} 5600 1770 0 0 {name=l1349 sig_type=std_logic lab=RSSN2_29}
C {devices/lab_pin.sym} 5580 1800 0 0 {name=l1350 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 5800 1800 0 0 {name=RSSN2_29 L=LRN model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 1830 0 0 {name=l1351 sig_type=std_logic lab=RSSN2_29}
C {devices/lab_pin.sym} 5800 1770 0 0 {name=l1352 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 1800 0 0 {name=l1353 sig_type=std_logic lab=VSS}
