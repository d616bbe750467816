v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clocked latch} -40 -130 0 0 0.3 0.3 {}
T {strobe, no current in reset} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2 um2 each, 8 mv sigma offset} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=side_p}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {2 um2 each, 8 mv sigma offset} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=side_n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {small, little kickback} 1320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=side_p}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {small, little kickback} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=side_n}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {latch load, same as nmos} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 240 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 400 240 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 440 270 0 1 {name=l23 lab=out_p}
C {lab_pin.sym} 440 240 0 1 {name=l24 lab=VDD}
T {latch load, same as nmos} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 240 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 240 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 860 240 0 1 {name=l28 lab=VDD}
T {minimum, half a clock to reset} 1320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 240 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1240 240 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1280 270 0 1 {name=l31 lab=out_p}
C {lab_pin.sym} 1280 240 0 1 {name=l32 lab=VDD}
T {minimum, half a clock to reset} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VDD}
T {minimum, clears the last decision} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 400 480 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 440 510 0 1 {name=l39 lab=side_p}
C {lab_pin.sym} 440 480 0 1 {name=l40 lab=VDD}
T {minimum, clears the last decision} 900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 860 510 0 1 {name=l43 lab=side_n}
C {lab_pin.sym} 860 480 0 1 {name=l44 lab=VDD}
T {sr latch} -40 710 0 0 0.3 0.3 {}
T {equal fixed load on both outputs} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=set}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=VDD}
T {equal fixed load on both outputs} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l49 lab=set}
C {lab_pin.sym} 400 840 0 0 {name=l50 lab=out_p}
C {lab_pin.sym} 440 870 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 440 840 0 1 {name=l52 lab=VSS}
T {equal fixed load on both outputs} 900 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 820 840 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 860 870 0 1 {name=l55 lab=clear}
C {lab_pin.sym} 860 840 0 1 {name=l56 lab=VDD}
T {equal fixed load on both outputs} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l57 lab=clear}
C {lab_pin.sym} 1240 840 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 1280 870 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l60 lab=VSS}
T {output latch: cross-coupled inverters, no stacked node; set or clear overpowers them} -40 950 0 0 0.3 0.3 {}
T {weak keeper, long: a pull-down has 8 times its W/L} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=M16 l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=DB}
C {lab_pin.sym} 20 1110 0 1 {name=l63 lab=D}
C {lab_pin.sym} 20 1080 0 1 {name=l64 lab=VDD}
T {keeper, holds d low between decisions} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1080 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l65 lab=D}
C {lab_pin.sym} 400 1080 0 0 {name=l66 lab=DB}
C {lab_pin.sym} 440 1110 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440 1080 0 1 {name=l68 lab=VSS}
T {clear pulls d low over the keeper, no series device} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1080 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l69 lab=D}
C {lab_pin.sym} 820 1080 0 0 {name=l70 lab=clear}
C {lab_pin.sym} 860 1110 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 860 1080 0 1 {name=l72 lab=VSS}
T {weak keeper, long: a pull-down has 8 times its W/L} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M19 l=0.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l74 lab=D}
C {lab_pin.sym} 20 1350 0 1 {name=l75 lab=DB}
C {lab_pin.sym} 20 1320 0 1 {name=l76 lab=VDD}
T {keeper, holds db low between decisions} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1320 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l77 lab=DB}
C {lab_pin.sym} 400 1320 0 0 {name=l78 lab=D}
C {lab_pin.sym} 440 1350 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 1320 0 1 {name=l80 lab=VSS}
T {set pulls db low over the keeper, no series device} 900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l81 lab=DB}
C {lab_pin.sym} 820 1320 0 0 {name=l82 lab=set}
C {lab_pin.sym} 860 1350 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 1320 0 1 {name=l84 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -50 0 0 {name=p6 lab=D}
C {opin.sym} -400 -20 0 0 {name=p7 lab=DB}
