v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {data into vddd} -40 -130 0 0 0.3 0.3 {}
T {small load on d} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=data_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small load on d} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=data_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {wide, only 1.08 v of drive at ss} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=data_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=DOUT}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDDD}
T {full vdd swing on its gate} 1320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=DOUT}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=data_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {decimator clock} -40 230 0 0 0.3 0.3 {}
T {wide, only 1.08 v of drive at ss} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=CLKD}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDDD}
T {full vdd swing on its gate} 480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 360 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l21 lab=CLKD}
C {lab_pin.sym} 400 360 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 440 390 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 360 0 1 {name=l24 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -50 0 0 {name=p6 lab=DOUT}
C {opin.sym} -400 -20 0 0 {name=p7 lab=CLKD}
