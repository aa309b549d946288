v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 7 -80 -60 -60 -60 {}
L 7 60 -60 80 -60 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 -80 20 -60 20 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VOUT dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=X dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=FBO dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=N dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RANGEB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VOUT} -55 -66 0 0 0.2 0.2 {}
T {X} 45 -66 0 0 0.2 0.2 {}
T {FBO} 30 -26 0 0 0.2 0.2 {}
T {N} 45 14 0 0 0.2 0.2 {}
T {RANGEB} -55 14 0 0 0.2 0.2 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.25 0.25 {}
