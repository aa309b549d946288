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
L 4 -70 100 70 100 {}
L 4 -70 -60 -70 100 {}
L 4 70 -60 70 100 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 0 -70 0 {}
L 7 -90 20 -70 20 {}
L 7 70 -30 90 -30 {}
L 7 70 -10 90 -10 {}
L 7 70 10 90 10 {}
L 7 70 30 90 30 {}
L 7 70 50 90 50 {}
L 7 70 70 90 70 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VIN dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=RANGE dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=OFF dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=IBEA dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=IBAUX dir=out}
B 5 87.5 7.5 92.5 12.5 {name=IBSK dir=out}
B 5 87.5 27.5 92.5 32.5 {name=RANGEB dir=out}
B 5 87.5 47.5 92.5 52.5 {name=IBST dir=out}
B 5 87.5 67.5 92.5 72.5 {name=IBRG dir=out}
T {VIN} -65 -46 0 0 0.2 0.2 {}
T {VSS} -65 -26 0 0 0.2 0.2 {}
T {RANGE} -65 -6 0 0 0.2 0.2 {}
T {OFF} -65 14 0 0 0.2 0.2 {}
T {IBEA} 30 -36 0 0 0.2 0.2 {}
T {IBAUX} 25 -16 0 0 0.2 0.2 {}
T {IBSK} 30 4 0 0 0.2 0.2 {}
T {RANGEB} 15 24 0 0 0.2 0.2 {}
T {IBST} 30 44 0 0 0.2 0.2 {}
T {IBRG} 30 64 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 104 0 0 0.2 0.2 {}
