v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS input pair of the int1 OTA (drawn ABBA over BAAB with end dummies, which tie to BODY)} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA
l=0.13u
w=192.000u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 1 {name=MB
l=0.13u
w=192.000u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -20 0 0 1 {name=p1 lab=INP}
C {iopin.sym} 260 0 0 0 {name=p2 lab=INN}
C {iopin.sym} 20 30 0 1 {name=p3 lab=DP}
C {iopin.sym} 220 30 0 0 {name=p4 lab=DN}
C {iopin.sym} 20 -30 0 1 {name=p5 lab=TAIL}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {iopin.sym} 20 0 0 0 {name=p6 lab=BODY}
C {lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=BODY}
C {iopin.sym} 120 100 0 0 {name=p7 lab=VSS}
