v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock input} -40 -130 0 0 0.3 0.3 {}
T {small load on the 1 kohm source} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small load on the 1 kohm source} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {drives two nor inputs} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=clk_p}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {drives two nor inputs} 1320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clk_p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {phase 1} -40 230 0 0 0.3 0.3 {}
T {the receiver gate replaces a cmim on go because the cmim wcs corner would add to the slow mos corner. its high trip offsets part of the supply dependence.} 200 235 0 0 0.2 0.2 {}
T {long pair charges go, sets the non-overlap} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M5 l=3.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=clk_n}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=p1_stack}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDD}
T {long pair charges go, sets the non-overlap} 480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 360 0 0 {name=M6 l=3.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l21 lab=p1_stack}
C {lab_pin.sym} 400 360 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 440 390 0 1 {name=l23 lab=p1_go}
C {lab_pin.sym} 440 360 0 1 {name=l24 lab=VDD}
T {short, the phase turns off fast} 900 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 360 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l25 lab=p1_go}
C {lab_pin.sym} 820 360 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 860 390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 360 0 1 {name=l28 lab=VSS}
T {short, the phase turns off fast} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 360 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l29 lab=p1_go}
C {lab_pin.sym} 1240 360 0 0 {name=l30 lab=P2}
C {lab_pin.sym} 1280 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l32 lab=VSS}
T {gate is the delay load, trips high} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M9 l=0.6u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=p1_go}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=p1_a}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {weak, keeps the trip high} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=M10 l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l37 lab=p1_a}
C {lab_pin.sym} 400 600 0 0 {name=l38 lab=p1_go}
C {lab_pin.sym} 440 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l40 lab=VSS}
T {predriver, light load} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=p1_a}
C {lab_pin.sym} 860 630 0 1 {name=l43 lab=p1_b}
C {lab_pin.sym} 860 600 0 1 {name=l44 lab=VDD}
T {predriver, light load} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l45 lab=p1_b}
C {lab_pin.sym} 1240 600 0 0 {name=l46 lab=p1_a}
C {lab_pin.sym} 1280 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l48 lab=VSS}
T {predriver, light load} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l50 lab=p1_b}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=p1_c}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=VDD}
T {predriver, light load} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l53 lab=p1_c}
C {lab_pin.sym} 400 840 0 0 {name=l54 lab=p1_b}
C {lab_pin.sym} 440 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 840 0 1 {name=l56 lab=VSS}
T {100 ff load in under 2 ns} 900 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 820 840 0 0 {name=l58 lab=p1_c}
C {lab_pin.sym} 860 870 0 1 {name=l59 lab=P1E}
C {lab_pin.sym} 860 840 0 1 {name=l60 lab=VDD}
T {100 ff load in under 2 ns} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l61 lab=P1E}
C {lab_pin.sym} 1240 840 0 0 {name=l62 lab=p1_c}
C {lab_pin.sym} 1280 870 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 840 0 1 {name=l64 lab=VSS}
T {100 ff load in under 2 ns} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l66 lab=p1_b}
C {lab_pin.sym} 20 1110 0 1 {name=l67 lab=P1EB}
C {lab_pin.sym} 20 1080 0 1 {name=l68 lab=VDD}
T {100 ff load in under 2 ns} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1080 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l69 lab=P1EB}
C {lab_pin.sym} 400 1080 0 0 {name=l70 lab=p1_b}
C {lab_pin.sym} 440 1110 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 440 1080 0 1 {name=l72 lab=VSS}
T {2.9 um length sets early to late} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1080 0 0 {name=M19 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 820 1080 0 0 {name=l74 lab=p1_c}
C {lab_pin.sym} 860 1110 0 1 {name=l75 lab=p1_d}
C {lab_pin.sym} 860 1080 0 1 {name=l76 lab=VDD}
T {2.9 um length sets early to late} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1080 0 0 {name=M20 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l77 lab=p1_d}
C {lab_pin.sym} 1240 1080 0 0 {name=l78 lab=p1_c}
C {lab_pin.sym} 1280 1110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 1080 0 1 {name=l80 lab=VSS}
T {2.9 um length sets early to late} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M21 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l82 lab=p1_d}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=p1_f}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=VDD}
T {2.9 um length sets early to late} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1320 0 0 {name=M22 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l85 lab=p1_f}
C {lab_pin.sym} 400 1320 0 0 {name=l86 lab=p1_d}
C {lab_pin.sym} 440 1350 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 1320 0 1 {name=l88 lab=VSS}
T {predriver, light load} 900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1320 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 820 1320 0 0 {name=l90 lab=p1_f}
C {lab_pin.sym} 860 1350 0 1 {name=l91 lab=p1_g}
C {lab_pin.sym} 860 1320 0 1 {name=l92 lab=VDD}
T {predriver, light load} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1320 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l93 lab=p1_g}
C {lab_pin.sym} 1240 1320 0 0 {name=l94 lab=p1_f}
C {lab_pin.sym} 1280 1350 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1280 1320 0 1 {name=l96 lab=VSS}
T {predriver, light load} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=p1_g}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=p1_h}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VDD}
T {predriver, light load} 480 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l101 lab=p1_h}
C {lab_pin.sym} 400 1560 0 0 {name=l102 lab=p1_g}
C {lab_pin.sym} 440 1590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=l104 lab=VSS}
T {100 ff load in under 2 ns} 900 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1560 0 0 {name=l106 lab=p1_h}
C {lab_pin.sym} 860 1590 0 1 {name=l107 lab=P1}
C {lab_pin.sym} 860 1560 0 1 {name=l108 lab=VDD}
T {100 ff load in under 2 ns} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l109 lab=P1}
C {lab_pin.sym} 1240 1560 0 0 {name=l110 lab=p1_h}
C {lab_pin.sym} 1280 1590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=l112 lab=VSS}
T {100 ff load in under 2 ns} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=p1_g}
C {lab_pin.sym} 20 1830 0 1 {name=l115 lab=P1B}
C {lab_pin.sym} 20 1800 0 1 {name=l116 lab=VDD}
T {100 ff load in under 2 ns} 480 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l117 lab=P1B}
C {lab_pin.sym} 400 1800 0 0 {name=l118 lab=p1_g}
C {lab_pin.sym} 440 1830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 440 1800 0 1 {name=l120 lab=VSS}
T {phase 2} -40 2030 0 0 0.3 0.3 {}
T {long pair charges go, sets the non-overlap} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=M31 l=3.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=l122 lab=clk_p}
C {lab_pin.sym} 20 2190 0 1 {name=l123 lab=p2_stack}
C {lab_pin.sym} 20 2160 0 1 {name=l124 lab=VDD}
T {long pair charges go, sets the non-overlap} 480 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2160 0 0 {name=M32 l=3.2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2130 0 1 {name=l125 lab=p2_stack}
C {lab_pin.sym} 400 2160 0 0 {name=l126 lab=P1}
C {lab_pin.sym} 440 2190 0 1 {name=l127 lab=p2_go}
C {lab_pin.sym} 440 2160 0 1 {name=l128 lab=VDD}
T {short, the phase turns off fast} 900 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2160 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 1 {name=l129 lab=p2_go}
C {lab_pin.sym} 820 2160 0 0 {name=l130 lab=clk_p}
C {lab_pin.sym} 860 2190 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 2160 0 1 {name=l132 lab=VSS}
T {short, the phase turns off fast} 1320 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2160 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l133 lab=p2_go}
C {lab_pin.sym} 1240 2160 0 0 {name=l134 lab=P1}
C {lab_pin.sym} 1280 2190 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 2160 0 1 {name=l136 lab=VSS}
T {gate is the delay load, trips high} 60 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=M35 l=0.6u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l138 lab=p2_go}
C {lab_pin.sym} 20 2430 0 1 {name=l139 lab=p2_a}
C {lab_pin.sym} 20 2400 0 1 {name=l140 lab=VDD}
T {weak, keeps the trip high} 480 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=M36 l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l141 lab=p2_a}
C {lab_pin.sym} 400 2400 0 0 {name=l142 lab=p2_go}
C {lab_pin.sym} 440 2430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 440 2400 0 1 {name=l144 lab=VSS}
T {predriver, light load} 900 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 820 2400 0 0 {name=l146 lab=p2_a}
C {lab_pin.sym} 860 2430 0 1 {name=l147 lab=p2_b}
C {lab_pin.sym} 860 2400 0 1 {name=l148 lab=VDD}
T {predriver, light load} 1320 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2400 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l149 lab=p2_b}
C {lab_pin.sym} 1240 2400 0 0 {name=l150 lab=p2_a}
C {lab_pin.sym} 1280 2430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1280 2400 0 1 {name=l152 lab=VSS}
T {predriver, light load} 60 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l154 lab=p2_b}
C {lab_pin.sym} 20 2670 0 1 {name=l155 lab=p2_c}
C {lab_pin.sym} 20 2640 0 1 {name=l156 lab=VDD}
T {predriver, light load} 480 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2640 0 0 {name=M40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2610 0 1 {name=l157 lab=p2_c}
C {lab_pin.sym} 400 2640 0 0 {name=l158 lab=p2_b}
C {lab_pin.sym} 440 2670 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 440 2640 0 1 {name=l160 lab=VSS}
T {100 ff load in under 2 ns} 900 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2640 0 0 {name=M41 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2610 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 820 2640 0 0 {name=l162 lab=p2_c}
C {lab_pin.sym} 860 2670 0 1 {name=l163 lab=P2E}
C {lab_pin.sym} 860 2640 0 1 {name=l164 lab=VDD}
T {100 ff load in under 2 ns} 1320 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2640 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l165 lab=P2E}
C {lab_pin.sym} 1240 2640 0 0 {name=l166 lab=p2_c}
C {lab_pin.sym} 1280 2670 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1280 2640 0 1 {name=l168 lab=VSS}
T {100 ff load in under 2 ns} 60 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=M43 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=l170 lab=p2_b}
C {lab_pin.sym} 20 2910 0 1 {name=l171 lab=P2EB}
C {lab_pin.sym} 20 2880 0 1 {name=l172 lab=VDD}
T {100 ff load in under 2 ns} 480 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2880 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2850 0 1 {name=l173 lab=P2EB}
C {lab_pin.sym} 400 2880 0 0 {name=l174 lab=p2_b}
C {lab_pin.sym} 440 2910 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 440 2880 0 1 {name=l176 lab=VSS}
T {2.9 um length sets early to late} 900 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2880 0 0 {name=M45 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 820 2880 0 0 {name=l178 lab=p2_c}
C {lab_pin.sym} 860 2910 0 1 {name=l179 lab=p2_d}
C {lab_pin.sym} 860 2880 0 1 {name=l180 lab=VDD}
T {2.9 um length sets early to late} 1320 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2880 0 0 {name=M46 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 1 {name=l181 lab=p2_d}
C {lab_pin.sym} 1240 2880 0 0 {name=l182 lab=p2_c}
C {lab_pin.sym} 1280 2910 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 2880 0 1 {name=l184 lab=VSS}
T {2.9 um length sets early to late} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=M47 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l186 lab=p2_d}
C {lab_pin.sym} 20 3150 0 1 {name=l187 lab=p2_f}
C {lab_pin.sym} 20 3120 0 1 {name=l188 lab=VDD}
T {2.9 um length sets early to late} 480 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3120 0 0 {name=M48 l=2.9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 1 {name=l189 lab=p2_f}
C {lab_pin.sym} 400 3120 0 0 {name=l190 lab=p2_d}
C {lab_pin.sym} 440 3150 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 440 3120 0 1 {name=l192 lab=VSS}
T {predriver, light load} 900 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3120 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 820 3120 0 0 {name=l194 lab=p2_f}
C {lab_pin.sym} 860 3150 0 1 {name=l195 lab=p2_g}
C {lab_pin.sym} 860 3120 0 1 {name=l196 lab=VDD}
T {predriver, light load} 1320 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3120 0 0 {name=M50 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l197 lab=p2_g}
C {lab_pin.sym} 1240 3120 0 0 {name=l198 lab=p2_f}
C {lab_pin.sym} 1280 3150 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1280 3120 0 1 {name=l200 lab=VSS}
T {predriver, light load} 60 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3360 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 3360 0 0 {name=l202 lab=p2_g}
C {lab_pin.sym} 20 3390 0 1 {name=l203 lab=p2_h}
C {lab_pin.sym} 20 3360 0 1 {name=l204 lab=VDD}
T {predriver, light load} 480 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3360 0 0 {name=M52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3330 0 1 {name=l205 lab=p2_h}
C {lab_pin.sym} 400 3360 0 0 {name=l206 lab=p2_g}
C {lab_pin.sym} 440 3390 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 440 3360 0 1 {name=l208 lab=VSS}
T {100 ff load in under 2 ns} 900 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3360 0 0 {name=M53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3330 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 820 3360 0 0 {name=l210 lab=p2_h}
C {lab_pin.sym} 860 3390 0 1 {name=l211 lab=P2}
C {lab_pin.sym} 860 3360 0 1 {name=l212 lab=VDD}
T {100 ff load in under 2 ns} 1320 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3360 0 0 {name=M54 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3330 0 1 {name=l213 lab=P2}
C {lab_pin.sym} 1240 3360 0 0 {name=l214 lab=p2_h}
C {lab_pin.sym} 1280 3390 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1280 3360 0 1 {name=l216 lab=VSS}
T {100 ff load in under 2 ns} 60 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=M55 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l218 lab=p2_g}
C {lab_pin.sym} 20 3630 0 1 {name=l219 lab=P2B}
C {lab_pin.sym} 20 3600 0 1 {name=l220 lab=VDD}
T {100 ff load in under 2 ns} 480 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3600 0 0 {name=M56 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 1 {name=l221 lab=P2B}
C {lab_pin.sym} 400 3600 0 0 {name=l222 lab=p2_g}
C {lab_pin.sym} 440 3630 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 440 3600 0 1 {name=l224 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -110 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -80 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -50 0 0 {name=p6 lab=P1E}
C {opin.sym} -400 -20 0 0 {name=p7 lab=P1EB}
C {opin.sym} -400 10 0 0 {name=p8 lab=P2}
C {opin.sym} -400 40 0 0 {name=p9 lab=P2B}
C {opin.sym} -400 70 0 0 {name=p10 lab=P2E}
C {opin.sym} -400 100 0 0 {name=p11 lab=P2EB}
