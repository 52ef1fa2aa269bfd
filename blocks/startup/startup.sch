v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=VREF}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=PG}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=A}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=X}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=GC}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=NB}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=PB}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU0 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MU5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MU6 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MU7 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=U8}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MU8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=U9}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=U8}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MU9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=U10}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=U9}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MU10 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=U11}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 sig_type=std_logic lab=U10}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MU11 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l45 sig_type=std_logic lab=U12}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l47 sig_type=std_logic lab=U11}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MU12 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=U13}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=U12}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MU13 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l53 sig_type=std_logic lab=U14}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 170 0 0 {name=l55 sig_type=std_logic lab=U13}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MU14 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 sig_type=std_logic lab=U15}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l59 sig_type=std_logic lab=U14}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MU15 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 0 {name=l61 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 170 0 0 {name=l63 sig_type=std_logic lab=U15}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CX model=cap_mim_m3_1 W=21.6 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l65 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 800 230 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MS W=60 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l67 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 980 200 0 0 {name=l68 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l69 sig_type=std_logic lab=KM}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MSL W=24 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l71 sig_type=std_logic lab=KM}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l72 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MLT W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l75 sig_type=std_logic lab=KM}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l76 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MI1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l79 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l80 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MI2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l83 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l84 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MI3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l87 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l88 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MI4 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l91 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l92 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPE W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l95 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l96 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPE2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l99 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 180 400 0 0 {name=l100 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 220 370 0 0 {name=l101 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=R0_0 L=28 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 430 0 0 {name=l103 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 400 370 0 0 {name=l104 sig_type=std_logic lab=R0_1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=R0_1 L=28 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 430 0 0 {name=l106 sig_type=std_logic lab=R0_1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l107 sig_type=std_logic lab=R0_2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=R0_2 L=28 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l109 sig_type=std_logic lab=R0_2}
C {devices/lab_pin.sym} 800 370 0 0 {name=l110 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MR0 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l112 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l113 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MD0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l116 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l117 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MSX W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l120 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l121 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l122 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MT W=15 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l124 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l125 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MCA W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l128 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l129 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l130 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MCB W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l132 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l133 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l134 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MLA W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l136 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l137 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MLB W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l140 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l141 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MOS W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l144 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l145 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 220 570 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MOB W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l148 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 380 600 0 0 {name=l149 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 570 0 0 {name=l150 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} 420 600 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MOA W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l152 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l153 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 620 570 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MND W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l156 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l157 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 630 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MNO W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l160 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 980 600 0 0 {name=l161 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MDN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l164 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l165 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MDA W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l168 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l169 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MDB W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l172 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l173 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MZP W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l176 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l177 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l178 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MZN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l180 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l181 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=MKZ W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l184 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l185 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCS W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l188 sig_type=std_logic lab=SCL}
C {devices/lab_pin.sym} -20 800 0 0 {name=l189 sig_type=std_logic lab=KXB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MCL W=12 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 830 0 0 {name=l192 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 180 800 0 0 {name=l193 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 770 0 0 {name=l194 sig_type=std_logic lab=SCL}
C {devices/lab_pin.sym} 220 800 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MPB2 W=4 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 0 {name=l196 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 800 0 0 {name=l197 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l198 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MPBS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l200 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l201 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MGC W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l204 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 780 800 0 0 {name=l205 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 830 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l207 sig_type=std_logic lab=VSS}
