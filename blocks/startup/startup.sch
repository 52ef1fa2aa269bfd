v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: a weak always-on pull-up stack (MU0..MU7) charges KX; MS (gate on VREF) holds KX at VSS
once the core runs. While VREF is low, KX is high and MK pulls the core's mirror gate line PG down.
CX (KX to VDD) lifts KX with VDD at power-up and slows re-triggering on a VREF dip.} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=PG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU0 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MU5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MU6 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MU7 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MS W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MK W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l41 sig_type=std_logic lab=KX}
C {devices/lab_pin.sym} 400 330 0 0 {name=l42 sig_type=std_logic lab=VDD}
