v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, ic 0.5 slow and 9 fast} 60 -80 0 0 0.2 0.2 {}
T {eight reference units} 560 -80 0 0 0.2 0.2 {}
T {ic 0.1 slow and 1.6 fast, area for flicker} 1060 -80 0 0 0.2 0.2 {}
T {ic 0.1 slow and 1.6 fast, area for flicker} 1560 -80 0 0 0.2 0.2 {}
T {gate on vbn, ic 0.6 slow, long for flicker and gain} 2060 -80 0 0 0.2 0.2 {}
T {gate on vbn, ic 0.6 slow, long for flicker and gain} 2560 -80 0 0 0.2 0.2 {}
T {twice m26, cmc trims the class-ab feed} 60 220 0 0 0.2 0.2 {}
T {twice m26, cmc trims the class-ab feed} 560 220 0 0 0.2 0.2 {}
T {floating class-ab control, replica m18} 1060 220 0 0 0.2 0.2 {}
T {floating class-ab control, replica m18} 1560 220 0 0 0.2 0.2 {}
T {floating class-ab control, replica m21} 2060 220 0 0 0.2 0.2 {}
T {floating class-ab control, replica m21} 2560 220 0 0 0.2 0.2 {}
T {ten units of m20} 60 520 0 0 0.2 0.2 {}
T {ten units of m20} 560 520 0 0 0.2 0.2 {}
T {ten units of m19} 1060 520 0 0 0.2 0.2 {}
T {ten units of m19} 1560 520 0 0 0.2 0.2 {}
T {one unit feeds the nmos stack} 2060 520 0 0 0.2 0.2 {}
T {replica of m9} 2560 520 0 0 0.2 0.2 {}
T {output nmos unit, sets vbn1} 60 820 0 0 0.2 0.2 {}
T {output pmos unit, sets vbp1} 560 820 0 0 0.2 0.2 {}
T {replica of m11} 1060 820 0 0 0.2 0.2 {}
T {output nmos unit as sink} 1560 820 0 0 0.2 0.2 {}
T {half unit, feeds the sink bias vbn} 2060 820 0 0 0.2 0.2 {}
T {vbn diode, one twelfth of a load at equal density} 2560 820 0 0 0.2 0.2 {}
T {two load fingers, cmc sets the class-ab feed} 60 1120 0 0 0.2 0.2 {}
T {unit diode mirrored into m7 and m8} 560 1120 0 0 0.2 0.2 {}
T {nulling resistor with m28, 15 to 30 kohm over swing and corners} 1060 1120 0 0 0.2 0.2 {}
T {nulling resistor with m30, 15 to 30 kohm over swing and corners} 1560 1120 0 0 0.2 0.2 {}
T {pmos half keeps the resistance flat at high output} 1060 1720 0 0 0.2 0.2 {}
T {pmos half keeps the resistance flat at high output} 1560 1720 0 0 0.2 0.2 {}
T {miller to the nmos gate, sets gbw, top plate on xp} 2060 1120 0 0 0.2 0.2 {}
T {miller to the nmos gate, sets gbw, top plate on xp} 2560 1120 0 0 0.2 0.2 {}
T {miller to the pmos gate, top plate on gp} 60 1420 0 0 0.2 0.2 {}
T {miller to the pmos gate, top plate on gp} 560 1420 0 0 0.2 0.2 {}
T {copy of m23 for the cmfb reference alone} 1060 1420 0 0 0.2 0.2 {}
T {cmref diode, takes the cmfb charge sharing off vbn} 1560 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M2 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M3 l=1.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M4 l=1.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M5 l=6.5u w=15.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M6 l=6.5u w=15.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=gp}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M8 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=gp}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vbn2}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=gn}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=vbn2}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=vbp2}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 300 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=vbp2}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M13 l=2u w=18u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=M14 l=2u w=18u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M15 l=2u w=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M16 l=2u w=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=vbn2}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l69 lab=vbn2}
C {lab_pin.sym} 2480 600 0 0 {name=l70 lab=vbn2}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=vbn1}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M19 l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=vbn1}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=vbn1}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=M20 l=2u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l78 lab=vbp1}
C {lab_pin.sym} 520 930 0 1 {name=l79 lab=vbp1}
C {lab_pin.sym} 520 900 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l81 lab=vbp1}
C {lab_pin.sym} 980 900 0 0 {name=l82 lab=vbp2}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=vbp2}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=M22 l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l85 lab=vbp2}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=vbn1}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=M23 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=IREF}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=M24 l=6.5u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l93 lab=vbn}
C {lab_pin.sym} 2480 900 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2520 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M25 l=6.5u w=2.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=pd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=CMC}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=pd}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=M27 l=2u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1020 1230 0 1 {name=l117 lab=zp}
C {lab_pin.sym} 1020 1200 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=M28 l=2u w=1.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 980 1800 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1020 1830 0 1 {name=l121 lab=zp}
C {lab_pin.sym} 1020 1800 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=M29 l=2u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l107 lab=OUTN}
C {lab_pin.sym} 1480 1200 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1520 1230 0 1 {name=l123 lab=zn}
C {lab_pin.sym} 1520 1200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=M30 l=2u w=1.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l125 lab=OUTN}
C {lab_pin.sym} 1480 1800 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1520 1830 0 1 {name=l127 lab=zn}
C {lab_pin.sym} 1520 1800 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C1 model=cap_cmim w=13.3e-6 l=13.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l109 lab=xp}
C {lab_pin.sym} 2000 1230 0 1 {name=l110 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 2500 1200 0 0 {name=C2 model=cap_cmim w=13.3e-6 l=13.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 1 {name=l111 lab=xn}
C {lab_pin.sym} 2500 1230 0 1 {name=l112 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C3 model=cap_cmim w=13.3e-6 l=13.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l113 lab=gp}
C {lab_pin.sym} 0 1530 0 1 {name=l114 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 500 1500 0 0 {name=C4 model=cap_cmim w=13.3e-6 l=13.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l115 lab=gn}
C {lab_pin.sym} 500 1530 0 1 {name=l116 lab=zn}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -50 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=CMC}
C {opin.sym} -400 10 0 0 {name=p8 lab=CMREF}
C {iopin.sym} -400 40 0 0 {name=p9 lab=IREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=M31 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 980 1500 0 0 {name=l130 lab=IREF}
C {lab_pin.sym} 1020 1530 0 1 {name=l131 lab=CMREF}
C {lab_pin.sym} 1020 1500 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=M32 l=6.5u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l133 lab=CMREF}
C {lab_pin.sym} 1480 1500 0 0 {name=l134 lab=CMREF}
C {lab_pin.sym} 1520 1530 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l136 lab=VSS}
