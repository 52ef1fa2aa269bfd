v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=PG}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=PB}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=A}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=B}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=X}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=GC}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=CH1N}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=CH2N}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=RT0N}
C {devices/ipin.sym} -400 520 0 0 {name=p13 lab=RT1N}
C {devices/ipin.sym} -400 560 0 0 {name=p14 lab=RT2N}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2_0 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q2_1 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q2_2 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=Q2_3 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=Q2_4 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l18 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=Q2_5 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 1400 0 0 0 {name=Q2_6 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l24 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/pnp_05v5.sym} 1600 0 0 0 {name=Q2_7 model=pnp_05v5_W0p68L0p68 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l27 sig_type=std_logic lab=BQ}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 0 0 0 {name=R1a_0 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l28 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=R1a_1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 0 0 0 {name=R1a_1 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l31 sig_type=std_logic lab=R1a_1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l32 sig_type=std_logic lab=R1a_2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 0 0 0 {name=R1a_2 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l34 sig_type=std_logic lab=R1a_2}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l35 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 200 0 0 {name=R1b_0 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 170 0 0 {name=l38 sig_type=std_logic lab=R1b_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 200 0 0 {name=R1b_1 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l40 sig_type=std_logic lab=R1b_1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l41 sig_type=std_logic lab=R1b_2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 200 0 0 {name=R1b_2 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l43 sig_type=std_logic lab=R1b_2}
C {devices/lab_pin.sym} 400 170 0 0 {name=l44 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 380 200 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 200 0 0 {name=R1c_0 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 600 170 0 0 {name=l47 sig_type=std_logic lab=R1c_1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 200 0 0 {name=R1c_1 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l49 sig_type=std_logic lab=R1c_1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l50 sig_type=std_logic lab=R1c_2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 200 0 0 {name=R1c_2 L=27.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l52 sig_type=std_logic lab=R1c_2}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l53 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 200 0 0 {name=R2a_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l55 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l56 sig_type=std_logic lab=R2a_1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 200 0 0 {name=R2a_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l58 sig_type=std_logic lab=R2a_1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l59 sig_type=std_logic lab=R2a_2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 200 0 0 {name=R2a_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l61 sig_type=std_logic lab=R2a_2}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l62 sig_type=std_logic lab=R2a_3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 200 0 0 {name=R2a_3 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l64 sig_type=std_logic lab=R2a_3}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l65 sig_type=std_logic lab=R2a_4}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 200 0 0 {name=R2a_4 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l67 sig_type=std_logic lab=R2a_4}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l68 sig_type=std_logic lab=R2a_5}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 200 0 0 {name=R2a_5 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l70 sig_type=std_logic lab=R2a_5}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l71 sig_type=std_logic lab=R2a_6}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 400 0 0 {name=R2a_6 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l73 sig_type=std_logic lab=R2a_6}
C {devices/lab_pin.sym} 0 370 0 0 {name=l74 sig_type=std_logic lab=R2a_7}
C {devices/lab_pin.sym} -20 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 400 0 0 {name=R2a_7 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l76 sig_type=std_logic lab=R2a_7}
C {devices/lab_pin.sym} 200 370 0 0 {name=l77 sig_type=std_logic lab=R2a_8}
C {devices/lab_pin.sym} 180 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 400 0 0 {name=R2a_8 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 430 0 0 {name=l79 sig_type=std_logic lab=R2a_8}
C {devices/lab_pin.sym} 400 370 0 0 {name=l80 sig_type=std_logic lab=R2a_9}
C {devices/lab_pin.sym} 380 400 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 400 0 0 {name=R2a_9 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 430 0 0 {name=l82 sig_type=std_logic lab=R2a_9}
C {devices/lab_pin.sym} 600 370 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 400 0 0 {name=R2b_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l85 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 370 0 0 {name=l86 sig_type=std_logic lab=R2b_1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 400 0 0 {name=R2b_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l88 sig_type=std_logic lab=R2b_1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l89 sig_type=std_logic lab=R2b_2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 400 0 0 {name=R2b_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l91 sig_type=std_logic lab=R2b_2}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l92 sig_type=std_logic lab=R2b_3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 400 0 0 {name=R2b_3 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l94 sig_type=std_logic lab=R2b_3}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l95 sig_type=std_logic lab=R2b_4}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 400 0 0 {name=R2b_4 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l97 sig_type=std_logic lab=R2b_4}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l98 sig_type=std_logic lab=R2b_5}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 400 0 0 {name=R2b_5 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l100 sig_type=std_logic lab=R2b_5}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l101 sig_type=std_logic lab=R2b_6}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 400 0 0 {name=R2b_6 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l103 sig_type=std_logic lab=R2b_6}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l104 sig_type=std_logic lab=R2b_7}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 400 0 0 {name=R2b_7 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l106 sig_type=std_logic lab=R2b_7}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l107 sig_type=std_logic lab=R2b_8}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 600 0 0 {name=R2b_8 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l109 sig_type=std_logic lab=R2b_8}
C {devices/lab_pin.sym} 0 570 0 0 {name=l110 sig_type=std_logic lab=R2b_9}
C {devices/lab_pin.sym} -20 600 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 600 0 0 {name=R2b_9 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l112 sig_type=std_logic lab=R2b_9}
C {devices/lab_pin.sym} 200 570 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 600 0 0 {name=R3a_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 630 0 0 {name=l115 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 400 570 0 0 {name=l116 sig_type=std_logic lab=R3a_1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 600 0 0 {name=R3a_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l118 sig_type=std_logic lab=R3a_1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l119 sig_type=std_logic lab=R3a_2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 600 0 0 {name=R3a_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l121 sig_type=std_logic lab=R3a_2}
C {devices/lab_pin.sym} 800 570 0 0 {name=l122 sig_type=std_logic lab=R3a_3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 600 0 0 {name=R3a_3 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l124 sig_type=std_logic lab=R3a_3}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l125 sig_type=std_logic lab=R3a_4}
C {devices/lab_pin.sym} 980 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 600 0 0 {name=R3a_4 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l127 sig_type=std_logic lab=R3a_4}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l128 sig_type=std_logic lab=R3a_5}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 600 0 0 {name=R3a_5 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l130 sig_type=std_logic lab=R3a_5}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l131 sig_type=std_logic lab=R3a_6}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 600 0 0 {name=R3a_6 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l133 sig_type=std_logic lab=R3a_6}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l134 sig_type=std_logic lab=R3a_7}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 600 0 0 {name=R3a_7 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l136 sig_type=std_logic lab=R3a_7}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 600 0 0 {name=R3b_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l139 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l140 sig_type=std_logic lab=R3b_1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 600 0 0 {name=R3b_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l142 sig_type=std_logic lab=R3b_1}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l143 sig_type=std_logic lab=R3b_2}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 800 0 0 {name=R3b_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l145 sig_type=std_logic lab=R3b_2}
C {devices/lab_pin.sym} 0 770 0 0 {name=l146 sig_type=std_logic lab=R3b_3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 800 0 0 {name=R3b_3 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l148 sig_type=std_logic lab=R3b_3}
C {devices/lab_pin.sym} 200 770 0 0 {name=l149 sig_type=std_logic lab=R3b_4}
C {devices/lab_pin.sym} 180 800 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 800 0 0 {name=R3b_4 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 830 0 0 {name=l151 sig_type=std_logic lab=R3b_4}
C {devices/lab_pin.sym} 400 770 0 0 {name=l152 sig_type=std_logic lab=R3b_5}
C {devices/lab_pin.sym} 380 800 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 800 0 0 {name=R3b_5 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 830 0 0 {name=l154 sig_type=std_logic lab=R3b_5}
C {devices/lab_pin.sym} 600 770 0 0 {name=l155 sig_type=std_logic lab=R3b_6}
C {devices/lab_pin.sym} 580 800 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 800 0 0 {name=R3b_6 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 830 0 0 {name=l157 sig_type=std_logic lab=R3b_6}
C {devices/lab_pin.sym} 800 770 0 0 {name=l158 sig_type=std_logic lab=R3b_7}
C {devices/lab_pin.sym} 780 800 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 800 0 0 {name=R3b_7 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l160 sig_type=std_logic lab=R3b_7}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 800 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MM0 W=100 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l163 sig_type=std_logic lab=DM0}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l164 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l165 sig_type=std_logic lab=SM0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 800 0 0 {name=RSM0a_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l168 sig_type=std_logic lab=SM0}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 800 0 0 {name=RSM0b_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l171 sig_type=std_logic lab=SM0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 800 0 0 {name=RSM0c_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l174 sig_type=std_logic lab=SM0}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 800 0 0 {name=RSM0d_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l177 sig_type=std_logic lab=SM0}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=SW0A W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l179 sig_type=std_logic lab=DM0}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l180 sig_type=std_logic lab=RT0N}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l181 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=SW0B W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l183 sig_type=std_logic lab=DM0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l184 sig_type=std_logic lab=RT1N}
C {devices/lab_pin.sym} 20 970 0 0 {name=l185 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=SW0O W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l187 sig_type=std_logic lab=DM0}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l188 sig_type=std_logic lab=RT2N}
C {devices/lab_pin.sym} 220 970 0 0 {name=l189 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MM1 W=100 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l191 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l192 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 420 970 0 0 {name=l193 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 1000 0 0 {name=RSM1a_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 970 0 0 {name=l196 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 1000 0 0 {name=RSM1b_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 970 0 0 {name=l199 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 1000 0 0 {name=RSM1c_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l202 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1000 0 0 {name=RSM1d_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l205 sig_type=std_logic lab=SM1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=SW1A W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l207 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l208 sig_type=std_logic lab=RT2N}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l209 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=SW1B W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l211 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l212 sig_type=std_logic lab=RT0N}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l213 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=SW1O W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l215 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l216 sig_type=std_logic lab=RT1N}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l217 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MM2 W=100 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l219 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l220 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l221 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 1000 0 0 {name=RSM2a_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l224 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1200 0 0 {name=RSM2b_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l227 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1200 0 0 {name=RSM2c_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l230 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 1200 0 0 {name=RSM2d_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l233 sig_type=std_logic lab=SM2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=SW2A W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l235 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l236 sig_type=std_logic lab=RT1N}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l237 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=SW2B W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l239 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l240 sig_type=std_logic lab=RT2N}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l241 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=SW2O W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l243 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l244 sig_type=std_logic lab=RT0N}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l245 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MOC W=90 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l247 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l248 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l249 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l250 sig_type=std_logic lab=OD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MRA W=2.3 L=6.3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l251 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l252 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l253 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l254 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MRB W=2.3 L=6.3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l255 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l256 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l257 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l258 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MNS W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l259 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l260 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MXR W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l263 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l264 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l265 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1200 0 0 {name=MPN W=8 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l267 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l268 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l269 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1400 0 0 {name=RSNa_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l272 sig_type=std_logic lab=RSNa_1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1400 0 0 {name=RSNa_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l274 sig_type=std_logic lab=RSNa_1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l275 sig_type=std_logic lab=RSNa_2}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 1400 0 0 {name=RSNa_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l277 sig_type=std_logic lab=RSNa_2}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l278 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 1400 0 0 {name=RSNb_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l281 sig_type=std_logic lab=RSNb_1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 1400 0 0 {name=RSNb_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l283 sig_type=std_logic lab=RSNb_1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l284 sig_type=std_logic lab=RSNb_2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 1400 0 0 {name=RSNb_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l286 sig_type=std_logic lab=RSNb_2}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l287 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MNB W=2 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l289 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l290 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MNPB W=2 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l293 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l294 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MPB W=7.5 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l297 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l298 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l299 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 1400 0 0 {name=RSPB_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l302 sig_type=std_logic lab=RSPB_1}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 1400 0 0 {name=RSPB_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=l304 sig_type=std_logic lab=RSPB_1}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=l305 sig_type=std_logic lab=RSPB_2}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 1400 0 0 {name=RSPB_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1430 0 0 {name=l307 sig_type=std_logic lab=RSPB_2}
C {devices/lab_pin.sym} 2200 1370 0 0 {name=l308 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CT model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l310 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=CPG model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l312 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=CGC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l314 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {amp/amp.sym} 600 1600 0 0 {name=XAMP WCC=36 LRZ=60}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l316 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l317 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 520 1650 0 0 {name=l318 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l319 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 680 1610 0 0 {name=l320 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 680 1630 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 1670 0 0 {name=l323 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 1690 0 0 {name=l324 sig_type=std_logic lab=CH1N}
C {devices/lab_pin.sym} 520 1710 0 0 {name=l325 sig_type=std_logic lab=CH2N}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 1600 0 0 {name=RF_0 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l326 sig_type=std_logic lab=VRI}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l327 sig_type=std_logic lab=RF_1}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 1600 0 0 {name=RF_1 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l329 sig_type=std_logic lab=RF_1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l330 sig_type=std_logic lab=RF_2}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1600 0 0 {name=RF_2 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l332 sig_type=std_logic lab=RF_2}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l333 sig_type=std_logic lab=RF_3}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 1600 0 0 {name=RF_3 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l335 sig_type=std_logic lab=RF_3}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l336 sig_type=std_logic lab=RF_4}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 1600 0 0 {name=RF_4 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l338 sig_type=std_logic lab=RF_4}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l339 sig_type=std_logic lab=RF_5}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 1600 0 0 {name=RF_5 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l341 sig_type=std_logic lab=RF_5}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l342 sig_type=std_logic lab=RF_6}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 1600 0 0 {name=RF_6 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l344 sig_type=std_logic lab=RF_6}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l345 sig_type=std_logic lab=RF_7}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 1600 0 0 {name=RF_7 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l347 sig_type=std_logic lab=RF_7}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l348 sig_type=std_logic lab=RF_8}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1800 0 0 {name=RF_8 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l350 sig_type=std_logic lab=RF_8}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l351 sig_type=std_logic lab=RF_9}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1800 0 0 {name=RF_9 L=28 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l353 sig_type=std_logic lab=RF_9}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l354 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l355 sig_type=std_logic lab=VSS}
