v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 200 -60 200 -60 -10 {}
T {start-up} -30 205 0 0 0.3 0.3 {}
T {@name} -30 -30 0 0 0.3 0.3 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=in}
T {VREF} -55 4 0 0 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=PG dir=inout}
T {PG} 55 4 0 1 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=A dir=in}
T {A} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=B dir=in}
T {B} -55 44 0 0 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=X dir=inout}
T {X} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=GC dir=inout}
T {GC} 55 44 0 1 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=NB dir=in}
T {NB} -55 64 0 0 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=PB dir=inout}
T {PB} 55 64 0 1 0.2 0.2 {}
L 7 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=VDD dir=inout}
T {VDD} 55 84 0 1 0.2 0.2 {}
L 7 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
T {VSS} 55 104 0 1 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=EN dir=out}
T {EN} -55 84 0 0 0.2 0.2 {}
