v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 60 0 80 0 {}
L 7 -80 50 -60 50 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VIN dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=IBIAS dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=HOLD dir=in}
T {VIN} -55 -56 0 0 0.2 0.2 {}
T {VSS} -55 -36 0 0 0.2 0.2 {}
T {INP} -55 -16 0 0 0.2 0.2 {}
T {INN} -55 4 0 0 0.2 0.2 {}
T {OUT} 25 -6 0 0 0.2 0.2 {}
T {IBIAS} -55 44 0 0 0.2 0.2 {}
T {HOLD} -55 24 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
