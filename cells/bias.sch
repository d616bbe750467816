v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {eight units take the 1 ua bench current} 60 -80 0 0 0.2 0.2 {}
T {one unit, 125 na into the diode stack} 560 -80 0 0 0.2 0.2 {}
T {cascode replica, sets the sink drains equal to nb} 1060 -80 0 0 0.2 0.2 {}
T {four sink units at 31 na each} 1560 -80 0 0 0.2 0.2 {}
T {cascode at the density of m3} 2060 -80 0 0 0.2 0.2 {}
T {two units, 62.5 na slow reference of ota1} 2560 -80 0 0 0.2 0.2 {}
T {cascode gate switched by mode} 60 220 0 0 0.2 0.2 {}
T {thirty units added for fast} 560 220 0 0 0.2 0.2 {}
T {cascode at the density of m3} 1060 220 0 0 0.2 0.2 {}
T {one unit, 31 na slow reference of ota2} 1560 220 0 0 0.2 0.2 {}
T {cascode gate switched by mode} 2060 220 0 0 0.2 0.2 {}
T {fifteen units added for fast} 2560 220 0 0 0.2 0.2 {}
T {passes vcas in fast} 60 520 0 0 0.2 0.2 {}
T {passes vcas in fast} 560 520 0 0 0.2 0.2 {}
T {grounds the cascode gates in slow} 1060 520 0 0 0.2 0.2 {}
T {mode buffer, minimum hv inverter} 1560 520 0 0 0.2 0.2 {}
T {mode buffer, minimum hv inverter} 2060 520 0 0 0.2 0.2 {}
T {mode buffer, minimum hv inverter} 2560 520 0 0 0.2 0.2 {}
T {mode buffer, minimum hv inverter} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vcas}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M3 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vcas}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M4 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M6 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=IOTA1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=c1}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M5 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=c1}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M8 l=1u w=30u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=IOTA1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=gc}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M7 l=4u w=30u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=f1}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=IOTA2}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=c2}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=c2}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M12 l=1u w=15u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=IOTA2}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=gc}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=f2}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M11 l=4u w=15u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=f2}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vcas}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=modeb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=gc}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=vcas}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=mode}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=gc}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=gc}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=modeb}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=MODE}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=modeb}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=modeb}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=MODE}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 600 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2480 600 0 0 {name=l70 lab=modeb}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=mode}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=mode}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=modeb}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=MODE}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=IOTA1}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=IOTA2}
