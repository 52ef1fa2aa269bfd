* every kit device the tile uses, one small circuit each; used to prove the trimmed library equals the
* kit's full library (tests/test_trimmed_lib.py).  The harness prepends the model header.
VDD vdd 0 1.2 ac 1
* xhigh_po strips of every width the kit wraps, each feeding a diode-connected FET
XR35 vdd n1 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
XR69 vdd p1 0 sky130_fd_pr__res_xhigh_po_0p69 l=20
XR141 vdd q1 0 sky130_fd_pr__res_xhigh_po_1p41 l=40
XR285 vdd e1 0 sky130_fd_pr__res_xhigh_po_2p85 l=80
XR573 vdd r2 0 sky130_fd_pr__res_xhigh_po_5p73 l=10
Rl r2 0 100k
XMN n1 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMNV q1 q1 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9
XQ 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQs 0 0 e1s sky130_fd_pr__pnp_05v5_W0p68L0p68 m=36
Iqs 0 e1s 2u
* pfet_01v8_lvt diode pulled down by an nfet mirror of XMN
XMM p2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMP p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Rp p1 0 200k
XC p1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
op
let vn = v(n1)
let vq = v(q1)
let ve = v(e1)
let vp = v(p2)
let vr = v(r2)
let vc = v(p1)
let idd = -i(VDD)
let vqs = v(e1s)
print vn vq ve vp vr vc idd vqs
dc temp -40 125 55
let tn_hot = v(n1)[3]
let te_cold = v(e1)[0]
let te_hot = v(e1)[3]
let tr_hot = v(r2)[3]
let tp_cold = v(p2)[0]
print tn_hot te_cold te_hot tr_hot tp_cold
ac dec 10 10k 1meg
meas ac ac_c find vm(p1) at=100k
meas ac ac_p find vm(p2) at=100k
print ac_c ac_p
.endc
.end
