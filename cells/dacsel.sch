v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {refp select} -40 -130 0 0 0.3 0.3 {}
T {small load on d} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=p_gate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small load on p2} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=P2}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=p_gate}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {series pair, twice the pmos} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=p_gate}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=p_stack}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {series pair, twice the pmos} 1320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=p_stack}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {predriver, light load} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=p_gate}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=p_gate_b}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VDD}
T {predriver, light load} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 240 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l21 lab=p_gate_b}
C {lab_pin.sym} 400 240 0 0 {name=l22 lab=p_gate}
C {lab_pin.sym} 440 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 240 0 1 {name=l24 lab=VSS}
T {100 ff in under 2 ns} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 240 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 240 0 0 {name=l26 lab=p_gate}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=SELP}
C {lab_pin.sym} 860 240 0 1 {name=l28 lab=VDD}
T {100 ff in under 2 ns} 1320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 240 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l29 lab=SELP}
C {lab_pin.sym} 1240 240 0 0 {name=l30 lab=p_gate}
C {lab_pin.sym} 1280 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 240 0 1 {name=l32 lab=VSS}
T {100 ff in under 2 ns} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=p_gate_b}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=SELPB}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VDD}
T {100 ff in under 2 ns} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l37 lab=SELPB}
C {lab_pin.sym} 400 480 0 0 {name=l38 lab=p_gate_b}
C {lab_pin.sym} 440 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 480 0 1 {name=l40 lab=VSS}
T {refn select} -40 710 0 0 0.3 0.3 {}
T {small load on db} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=n_gate}
C {lab_pin.sym} 20 840 0 1 {name=l44 lab=VDD}
T {small load on p2} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 840 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 400 840 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 440 870 0 1 {name=l47 lab=n_gate}
C {lab_pin.sym} 440 840 0 1 {name=l48 lab=VDD}
T {series pair, twice the pmos} 900 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l49 lab=n_gate}
C {lab_pin.sym} 820 840 0 0 {name=l50 lab=DB}
C {lab_pin.sym} 860 870 0 1 {name=l51 lab=n_stack}
C {lab_pin.sym} 860 840 0 1 {name=l52 lab=VSS}
T {series pair, twice the pmos} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l53 lab=n_stack}
C {lab_pin.sym} 1240 840 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 1280 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l56 lab=VSS}
T {predriver, light load} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l58 lab=n_gate}
C {lab_pin.sym} 20 1110 0 1 {name=l59 lab=n_gate_b}
C {lab_pin.sym} 20 1080 0 1 {name=l60 lab=VDD}
T {predriver, light load} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1080 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l61 lab=n_gate_b}
C {lab_pin.sym} 400 1080 0 0 {name=l62 lab=n_gate}
C {lab_pin.sym} 440 1110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 440 1080 0 1 {name=l64 lab=VSS}
T {100 ff in under 2 ns} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1080 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 820 1080 0 0 {name=l66 lab=n_gate}
C {lab_pin.sym} 860 1110 0 1 {name=l67 lab=SELN}
C {lab_pin.sym} 860 1080 0 1 {name=l68 lab=VDD}
T {100 ff in under 2 ns} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1080 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l69 lab=SELN}
C {lab_pin.sym} 1240 1080 0 0 {name=l70 lab=n_gate}
C {lab_pin.sym} 1280 1110 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 1080 0 1 {name=l72 lab=VSS}
T {100 ff in under 2 ns} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l74 lab=n_gate_b}
C {lab_pin.sym} 20 1350 0 1 {name=l75 lab=SELNB}
C {lab_pin.sym} 20 1320 0 1 {name=l76 lab=VDD}
T {100 ff in under 2 ns} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1320 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l77 lab=SELNB}
C {lab_pin.sym} 400 1320 0 0 {name=l78 lab=n_gate_b}
C {lab_pin.sym} 440 1350 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 1320 0 1 {name=l80 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=DB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=P2}
C {opin.sym} -400 -50 0 0 {name=p6 lab=SELP}
C {opin.sym} -400 -20 0 0 {name=p7 lab=SELPB}
C {opin.sym} -400 10 0 0 {name=p8 lab=SELN}
C {opin.sym} -400 40 0 0 {name=p9 lab=SELNB}
