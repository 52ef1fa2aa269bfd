v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 200 -60 200 -60 -10 {}
T {clock} -30 205 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=NB dir=in}
T {NB} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=HOLD dir=in}
T {HOLD} -55 64 0 0 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=CH1N dir=out}
T {CH1N} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=CH2N dir=out}
T {CH2N} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=RT0N dir=out}
T {RT0N} 55 44 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=RT1N dir=out}
T {RT1N} 55 64 0 1 0.2 0.2 {}
L 7 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=RT2N dir=out}
T {RT2N} 55 84 0 1 0.2 0.2 {}
