v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -100 0 0 0 {name=V1 value=1.2 savecurrent=false}
C {devices/res.sym} 0 0 0 0 {name=R1 value=30k footprint=1206 device=resistor m=1}
C {devices/res.sym} 0 60 0 0 {name=R2 value=10k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=p3 sig_type=std_logic lab=mid}
C {devices/gnd.sym} -100 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 0 90 0 0 {name=l2 lab=GND}
