v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {150 ff sense, divider about 0.7 at cmc} 60 -80 0 0 0.2 0.2 {}
T {50 ff, a quarter of the error per clock} 560 -80 0 0 0.2 0.2 {}
T {150 ff sense, divider about 0.7 at cmc} 1060 -80 0 0 0.2 0.2 {}
T {50 ff, a quarter of the error per clock} 1560 -80 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 60 220 0 0 0.2 0.2 {}
T {half the pmos width} 560 220 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 1060 220 0 0 0.2 0.2 {}
T {half the pmos width} 1560 220 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 60 520 0 0 0.2 0.2 {}
T {half the pmos width} 560 520 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 1060 520 0 0 0.2 0.2 {}
T {half the pmos width} 1560 520 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 60 820 0 0 0.2 0.2 {}
T {half the pmos width} 560 820 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 1060 820 0 0 0.2 0.2 {}
T {half the pmos width} 1560 820 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 60 1120 0 0 0.2 0.2 {}
T {half the pmos width} 560 1120 0 0 0.2 0.2 {}
T {small pmos, little charge on 50 ff} 1060 1120 0 0 0.2 0.2 {}
T {half the pmos width} 1560 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CMC}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=rpt}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=rpb}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=CMC}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l7 lab=rnt}
C {lab_pin.sym} 1500 30 0 1 {name=l8 lab=rnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=rpb}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=P2B}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l13 lab=rpb}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 520 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l17 lab=rpt}
C {lab_pin.sym} 980 300 0 0 {name=l18 lab=P2B}
C {lab_pin.sym} 1020 330 0 1 {name=l19 lab=CMREF}
C {lab_pin.sym} 1020 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l21 lab=rpt}
C {lab_pin.sym} 1480 300 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 1520 330 0 1 {name=l23 lab=CMREF}
C {lab_pin.sym} 1520 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=rpb}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=P1B}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l29 lab=rpb}
C {lab_pin.sym} 480 600 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 520 630 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 520 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l33 lab=rpt}
C {lab_pin.sym} 980 600 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 1020 630 0 1 {name=l35 lab=CMC}
C {lab_pin.sym} 1020 600 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l37 lab=rpt}
C {lab_pin.sym} 1480 600 0 0 {name=l38 lab=P1}
C {lab_pin.sym} 1520 630 0 1 {name=l39 lab=CMC}
C {lab_pin.sym} 1520 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=rnb}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l45 lab=rnb}
C {lab_pin.sym} 480 900 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 520 930 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 520 900 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l49 lab=rnt}
C {lab_pin.sym} 980 900 0 0 {name=l50 lab=P2B}
C {lab_pin.sym} 1020 930 0 1 {name=l51 lab=CMREF}
C {lab_pin.sym} 1020 900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l53 lab=rnt}
C {lab_pin.sym} 1480 900 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 1520 930 0 1 {name=l55 lab=CMREF}
C {lab_pin.sym} 1520 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=rnb}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=P1B}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l61 lab=rnb}
C {lab_pin.sym} 480 1200 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 520 1230 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 520 1200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l65 lab=rnt}
C {lab_pin.sym} 980 1200 0 0 {name=l66 lab=P1B}
C {lab_pin.sym} 1020 1230 0 1 {name=l67 lab=CMC}
C {lab_pin.sym} 1020 1200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l69 lab=rnt}
C {lab_pin.sym} 1480 1200 0 0 {name=l70 lab=P1}
C {lab_pin.sym} 1520 1230 0 1 {name=l71 lab=CMC}
C {lab_pin.sym} 1520 1200 0 1 {name=l72 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=CMREF}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 10 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 40 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 70 0 0 {name=p10 lab=P2}
C {ipin.sym} -400 100 0 0 {name=p11 lab=P2B}
