* dovetail known-answer cases: ideal elements only (no kit), one deck for all measure tests
* --- 1. RC divider: VDD -> R1 -> out -> R2||C2 -> 0  (PSRR, noise, line regulation, supply current)
VDD vdd 0 dc 1.2 ac 1
R1 vdd out 30k
R2 out 0 10k
C2 out 0 10p
* --- 2. second-order loop: L(s) = A/((1+s/p1)(1+s/p2)), A=100, f1=1 kHz, f2=100 kHz, unity feedback
*     through a Tian probe at the break fb|n2: Vi in series with + on the load side (fb), Ii into fb
Vin vin 0 dc 0 pulse(0 1m 1u 1n 1n 1 2)
E1 e 0 vin fb 100
Rp1 e n1 159154.943
Cp1 n1 0 1n
E2 b 0 n1 0 1
Rp2 b n2 1591.54943
Cp2 n2 0 1n
Vi fb n2 dc 0 ac 0
Ii 0 fb dc 0 ac 0
* --- 3. resistor network with tc: 1 mA through R3 (tc1=+1e-3) in series with R4 (tc1=-5e-4)
It 0 t dc 1m
R3 t t2 10k tc1=1e-3
R4 t2 0 5k tc1=-5e-4
* --- 4. ramp: 0 -> 1 V in 10 us then flat
Vr r 0 pwl(0 0 10u 1)
Rr r 0 1k
* --- 5. current mirror with ratio 2.02 against a nominal 2 (error +1 %)
Iref 0 mref dc 10u
Vmr mref 0 dc 0
F1 0 mout Vmr 2.02
Vmo mout 0 dc 0
.control
set wr_singlescale
op
let idd = -i(VDD)
let iref = i(Vmr)
let iout = i(Vmo)
print idd iref iout
dc VDD 1.0 1.3 0.05
wrdata dc_vdd.dat v(out)
dc temp -40 125 5
wrdata dc_temp.dat v(t)
ac dec 7 1 100meg
wrdata ac_psrr.dat v(out)
alter Vi ac=1
ac dec 20 10 100meg
set tp = "$curplot"
let v1 = v(fb)
let i1 = i(Vi)
alter Vi ac=0
alter Ii ac=1
ac dec 20 10 100meg
wrdata tian.dat {$tp}.v1 {$tp}.i1 v(fb) i(Vi)
noise v(out) VDD dec 7 1 100meg
setplot previous
wrdata noise.dat onoise_spectrum
tran 2n 60u 0 2n
wrdata tran_step.dat v(n2)
wrdata tran_ramp.dat v(r)
.endc
.end
