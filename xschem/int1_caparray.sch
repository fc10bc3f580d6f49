v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummies have both plates on VSS and are not drawn here} 80 140 0 0 0.3 0.3 {}
N 60 -60 380 -60 {lab=TOP}
N 100 -60 100 -30 {lab=TOP}
N 240 -60 240 -30 {lab=TOP}
N 380 -60 380 -30 {lab=TOP}
N 100 30 100 80 {lab=BS}
N 240 30 240 80 {lab=BD[14..0]}
N 380 30 380 80 {lab=BI}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CS
model=cap_cmim
w=5.95e-6
l=5.95e-6
m=15
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CD[14..0]
model=cap_cmim
w=5.95e-6
l=5.95e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=CI
model=cap_cmim
w=5.95e-6
l=5.95e-6
m=23
spiceprefix=X}
C {iopin.sym} 60 -60 0 1 {name=PTOP lab=TOP}
C {iopin.sym} 100 80 1 0 {name=PBS lab=BS}
C {iopin.sym} 240 80 1 0 {name=PBD lab=BD[14..0]}
C {iopin.sym} 380 80 1 0 {name=PBI lab=BI}
C {iopin.sym} 500 80 1 0 {name=PVSS lab=VSS}
