v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 120 70 120 {}
L 4 -70 -60 -70 120 {}
L 4 70 -60 70 120 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 0 -70 0 {}
L 7 -90 40 -70 40 {}
L 7 70 -30 90 -30 {}
L 7 70 -10 90 -10 {}
L 7 70 10 90 10 {}
L 7 70 30 90 30 {}
L 7 -90 70 -70 70 {}
L 7 70 60 90 60 {}
L 7 70 80 90 80 {}
L 7 -90 90 -70 90 {}
L 7 -90 110 -70 110 {}
L 7 70 100 90 100 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VIN dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=RANGE dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=IBEA dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=IBAUX dir=out}
B 5 87.5 7.5 92.5 12.5 {name=ISINK dir=out}
B 5 87.5 27.5 92.5 32.5 {name=RANGEB dir=out}
B 5 -92.5 67.5 -87.5 72.5 {name=REF dir=in}
B 5 87.5 57.5 92.5 62.5 {name=REFSS dir=out}
B 5 87.5 77.5 92.5 82.5 {name=HOLD dir=out}
B 5 -92.5 87.5 -87.5 92.5 {name=FB dir=in}
B 5 -92.5 107.5 -87.5 112.5 {name=FBDIV dir=in}
B 5 87.5 97.5 92.5 102.5 {name=FBEA dir=out}
B 5 -92.5 -22.5 -87.5 -17.5 {name=GATE dir=inout}
T {VIN} -65 -46 0 0 0.2 0.2 {}
T {RANGE} -65 -6 0 0 0.2 0.2 {}
T {VSS} -65 34 0 0 0.2 0.2 {}
T {IBEA} 30 -36 0 0 0.2 0.2 {}
T {IBAUX} 25 -16 0 0 0.2 0.2 {}
T {ISINK} 25 4 0 0 0.2 0.2 {}
T {RANGEB} 15 24 0 0 0.2 0.2 {}
T {REF} -65 64 0 0 0.2 0.2 {}
T {REFSS} 20 54 0 0 0.2 0.2 {}
T {HOLD} 30 74 0 0 0.2 0.2 {}
T {FB} -65 84 0 0 0.2 0.2 {}
T {FBDIV} -65 104 0 0 0.2 0.2 {}
T {FBEA} 25 94 0 0 0.2 0.2 {}
T {GATE} -65 -26 0 0 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.25 0.25 {}
