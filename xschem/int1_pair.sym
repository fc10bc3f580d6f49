v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 -30 50 -30 70 {}
L 4 30 50 30 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=DN dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=TAIL dir=inout}
B 5 -32.5 67.5 -27.5 72.5 {name=BODY dir=inout}
B 5 27.5 67.5 32.5 72.5 {name=VSS dir=inout}
T {INP} -55 -26 0 0 0.2 0.2 {}
T {INN} -55 14 0 0 0.2 0.2 {}
T {DP} 35 -26 0 0 0.2 0.2 {}
T {DN} 35 14 0 0 0.2 0.2 {}
T {TAIL} -12 -46 0 0 0.2 0.2 {}
T {BODY} -45 32 0 0 0.2 0.2 {}
T {VSS} 18 32 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
