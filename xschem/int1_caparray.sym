v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 7 -100 20 -80 20 {bus=true}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 0 60 0 80 {}
B 5 102.5 -42.5 97.5 -37.5 {name=TOP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=BD[14..0] dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=BI dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {TOP} 75 -44 0 1 0.2 0.2 {}
T {BS} -75 -4 0 0 0.2 0.2 {}
T {BD[14..0]} -75 16 0 0 0.2 0.2 {}
T {BI} -75 36 0 0 0.2 0.2 {}
T {VSS} -8 42 0 0 0.2 0.2 {}
T {@symname} -50 -55 0 0 0.25 0.25 {}
T {@name} 0 -80 0 0 0.25 0.25 {}
