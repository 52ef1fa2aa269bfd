v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname WPR=@WPR LPR=@LPR WFO=@WFO LFO=@LFO WMI=@WMI LMI=@LMI WLD=@WLD LLD=@LLD WN3=@WN3 LN3=@LN3 WTA=@WTA LTA=@LTA WCA=@WCA LCA=@LCA WCC=@WCC LRF=@LRF LRN=@LRN LRP=@LRP LRZ=@LRZ"
template="name=x1 WPR=12 LPR=2.5 WFO=7.9 LFO=3.5 WMI=8 LMI=10 WLD=22.5 LLD=5 WN3=8 LN3=2 WTA=4 LTA=8 WCA=10 LCA=1 WCC=56 LRF=28 LRN=28 LRP=28 LRZ=20"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 140 -60 140 -60 -10 {}
T {amp: two-stage Miller} -30 145 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
T {inp} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
T {inn} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=PB dir=in}
T {PB} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=NB dir=in}
T {NB} -55 64 0 0 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
T {out} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
T {VDD} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {VSS} 55 44 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=x dir=out}
T {x} 55 64 0 1 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=CH1N dir=in}
T {CH1N} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=CH2N dir=in}
T {CH2N} -55 104 0 0 0.2 0.2 {}
