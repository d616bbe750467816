v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {minimum length, 2 um keeps ron under 7 kohm at every corner} 80 -80 0 0 0.2 0.2 {}
T {half the pmos width, nmos mobility is about twice} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=B}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
