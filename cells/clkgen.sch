v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock input} -40 -130 0 0 0.3 0.3 {}
T {light load on the 1 kohm pad} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {light load on the 1 kohm pad} 520 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
T {drives the phase 1 gates} 980 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 940 30 0 1 {name=l11 lab=clk_p}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=VDD}
T {drives the phase 1 gates} 1440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=clk_p}
C {lab_pin.sym} 1360 0 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 1400 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1400 0 0 1 {name=l16 lab=VSS}
T {phase 1, on while CLK is high} -40 350 0 0 0.3 0.3 {}
T {the non-overlap is timed by two weak nmos pull-downs into mos gate loads, which follow the mos corners where a cmim would run against them} -40 380 0 0 0.2 0.2 {}
T {each stack has its late input next to the output, and a small pmos holds the stack node at VDD while the clock input is low, so no stack node is left floating} -40 410 0 0 0.2 0.2 {}
T {the latch starts with phase 2 on, as a low clock asks. the phase 1 set node is loaded by a pmos gate to VDD and rises with the supply, the phase 2 set node by an nmos gate to VSS} -40 440 0 0 0.2 0.2 {}
T {the pmos load is 1.5 times wider because its gate is depleted near VDD} -40 470 0 0 0.2 0.2 {}
T {ends the phase at the clock edge} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=clk_p}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=p1_set}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
T {holds set high while the other phase is on} 520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 600 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 480 630 0 1 {name=l23 lab=p1_set}
C {lab_pin.sym} 480 600 0 1 {name=l24 lab=VDD}
T {weak, times the first half of the non-overlap} 980 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 600 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l25 lab=p1_set}
C {lab_pin.sym} 900 600 0 0 {name=l26 lab=P2B}
C {lab_pin.sym} 940 630 0 1 {name=l27 lab=p1_set_stack}
C {lab_pin.sym} 940 600 0 1 {name=l28 lab=VSS}
T {clock input next to the rail} 1440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 600 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l29 lab=p1_set_stack}
C {lab_pin.sym} 1360 600 0 0 {name=l30 lab=clk_p}
C {lab_pin.sym} 1400 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1400 600 0 1 {name=l32 lab=VSS}
T {holds the stack node while the clock is low} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l34 lab=clk_p}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=p1_set_stack}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=VDD}
T {pmos gate load, lifts set with the supply} 520 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 840 0 0 {name=M10 l=0.4u w=78u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 810 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 440 840 0 0 {name=l38 lab=p1_set}
C {lab_pin.sym} 480 870 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 840 0 1 {name=l40 lab=VDD}
T {small receiver for the slow set edge} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 840 0 0 {name=M11 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 810 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 900 840 0 0 {name=l42 lab=p1_set}
C {lab_pin.sym} 940 870 0 1 {name=l43 lab=p1_buf}
C {lab_pin.sym} 940 840 0 1 {name=l44 lab=VDD}
T {small receiver for the slow set edge} 1440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 840 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 810 0 1 {name=l45 lab=p1_buf}
C {lab_pin.sym} 1360 840 0 0 {name=l46 lab=p1_set}
C {lab_pin.sym} 1400 870 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1400 840 0 1 {name=l48 lab=VSS}
T {ends the phase at the clock edge} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=M13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l50 lab=clk_p}
C {lab_pin.sym} 20 1110 0 1 {name=l51 lab=p1_delay}
C {lab_pin.sym} 20 1080 0 1 {name=l52 lab=VDD}
T {holds delay high until set has fallen} 520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1080 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1050 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 440 1080 0 0 {name=l54 lab=p1_buf}
C {lab_pin.sym} 480 1110 0 1 {name=l55 lab=p1_delay}
C {lab_pin.sym} 480 1080 0 1 {name=l56 lab=VDD}
T {weak, times the second half of the non-overlap} 980 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1080 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1050 0 1 {name=l57 lab=p1_delay}
C {lab_pin.sym} 900 1080 0 0 {name=l58 lab=p1_buf}
C {lab_pin.sym} 940 1110 0 1 {name=l59 lab=p1_delay_stack}
C {lab_pin.sym} 940 1080 0 1 {name=l60 lab=VSS}
T {clock input next to the rail} 1440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1080 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1050 0 1 {name=l61 lab=p1_delay_stack}
C {lab_pin.sym} 1360 1080 0 0 {name=l62 lab=clk_p}
C {lab_pin.sym} 1400 1110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1400 1080 0 1 {name=l64 lab=VSS}
T {holds the stack node while the clock is low} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M17 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l66 lab=clk_p}
C {lab_pin.sym} 20 1350 0 1 {name=l67 lab=p1_delay_stack}
C {lab_pin.sym} 20 1320 0 1 {name=l68 lab=VDD}
T {gate load of the second half} 520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1320 0 0 {name=M18 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 440 1320 0 0 {name=l70 lab=p1_delay}
C {lab_pin.sym} 480 1350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 480 1320 0 1 {name=l72 lab=VSS}
T {about 35 fF of switch gates and wire} 980 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1320 0 0 {name=M19 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 900 1320 0 0 {name=l74 lab=p1_delay}
C {lab_pin.sym} 940 1350 0 1 {name=l75 lab=P1E}
C {lab_pin.sym} 940 1320 0 1 {name=l76 lab=VDD}
T {about 35 fF of switch gates and wire} 1440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1320 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1290 0 1 {name=l77 lab=P1E}
C {lab_pin.sym} 1360 1320 0 0 {name=l78 lab=p1_delay}
C {lab_pin.sym} 1400 1350 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1400 1320 0 1 {name=l80 lab=VSS}
T {about 38 fF of switch gates and wire} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l82 lab=P1E}
C {lab_pin.sym} 20 1590 0 1 {name=l83 lab=P1EB}
C {lab_pin.sym} 20 1560 0 1 {name=l84 lab=VDD}
T {about 38 fF of switch gates and wire} 520 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1560 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1530 0 1 {name=l85 lab=P1EB}
C {lab_pin.sym} 440 1560 0 0 {name=l86 lab=P1E}
C {lab_pin.sym} 480 1590 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 480 1560 0 1 {name=l88 lab=VSS}
T {weak, times the early lead} 980 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1560 0 0 {name=M23 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1530 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 900 1560 0 0 {name=l90 lab=P1E}
C {lab_pin.sym} 940 1590 0 1 {name=l91 lab=p1_late}
C {lab_pin.sym} 940 1560 0 1 {name=l92 lab=VDD}
T {weak, times the early lead} 1440 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1560 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1530 0 1 {name=l93 lab=p1_late}
C {lab_pin.sym} 1360 1560 0 0 {name=l94 lab=P1E}
C {lab_pin.sym} 1400 1590 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1400 1560 0 1 {name=l96 lab=VSS}
T {gate load of the early lead} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M25 l=0.45u w=22u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=p1_late}
C {lab_pin.sym} 20 1830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=VSS}
T {about 62 fF of switch and comparator gates and wire} 520 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1800 0 0 {name=M26 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 440 1800 0 0 {name=l102 lab=p1_late}
C {lab_pin.sym} 480 1830 0 1 {name=l103 lab=P1}
C {lab_pin.sym} 480 1800 0 1 {name=l104 lab=VDD}
T {about 62 fF of switch and comparator gates and wire} 980 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1800 0 0 {name=M27 l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1770 0 1 {name=l105 lab=P1}
C {lab_pin.sym} 900 1800 0 0 {name=l106 lab=p1_late}
C {lab_pin.sym} 940 1830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 940 1800 0 1 {name=l108 lab=VSS}
T {about 61 fF, switches last and feeds phase 2} 1440 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1800 0 0 {name=M28 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1360 1800 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 1400 1830 0 1 {name=l111 lab=P1B}
C {lab_pin.sym} 1400 1800 0 1 {name=l112 lab=VDD}
T {about 61 fF, switches last and feeds phase 2} 60 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2040 0 0 {name=M29 l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l113 lab=P1B}
C {lab_pin.sym} -20 2040 0 0 {name=l114 lab=P1}
C {lab_pin.sym} 20 2070 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 2040 0 1 {name=l116 lab=VSS}
T {phase 2, on while CLK is low} -40 2390 0 0 0.3 0.3 {}
T {ends the phase at the clock edge} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=M30 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -20 2520 0 0 {name=l118 lab=clk_n}
C {lab_pin.sym} 20 2550 0 1 {name=l119 lab=p2_set}
C {lab_pin.sym} 20 2520 0 1 {name=l120 lab=VDD}
T {holds set high while the other phase is on} 520 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2520 0 0 {name=M31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2490 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 440 2520 0 0 {name=l122 lab=P1B}
C {lab_pin.sym} 480 2550 0 1 {name=l123 lab=p2_set}
C {lab_pin.sym} 480 2520 0 1 {name=l124 lab=VDD}
T {weak, times the first half of the non-overlap} 980 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2520 0 0 {name=M32 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2490 0 1 {name=l125 lab=p2_set}
C {lab_pin.sym} 900 2520 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 940 2550 0 1 {name=l127 lab=p2_set_stack}
C {lab_pin.sym} 940 2520 0 1 {name=l128 lab=VSS}
T {clock input next to the rail} 1440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2520 0 0 {name=M33 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2490 0 1 {name=l129 lab=p2_set_stack}
C {lab_pin.sym} 1360 2520 0 0 {name=l130 lab=clk_n}
C {lab_pin.sym} 1400 2550 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1400 2520 0 1 {name=l132 lab=VSS}
T {holds the stack node while the clock is low} 60 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2760 0 0 {name=M34 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 2760 0 0 {name=l134 lab=clk_n}
C {lab_pin.sym} 20 2790 0 1 {name=l135 lab=p2_set_stack}
C {lab_pin.sym} 20 2760 0 1 {name=l136 lab=VDD}
T {nmos gate load, keeps set low through the supply ramp} 520 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2760 0 0 {name=M35 l=0.45u w=52u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2730 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 440 2760 0 0 {name=l138 lab=p2_set}
C {lab_pin.sym} 480 2790 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 480 2760 0 1 {name=l140 lab=VSS}
T {small receiver for the slow set edge} 980 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2760 0 0 {name=M36 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2730 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 900 2760 0 0 {name=l142 lab=p2_set}
C {lab_pin.sym} 940 2790 0 1 {name=l143 lab=p2_buf}
C {lab_pin.sym} 940 2760 0 1 {name=l144 lab=VDD}
T {small receiver for the slow set edge} 1440 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2760 0 0 {name=M37 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2730 0 1 {name=l145 lab=p2_buf}
C {lab_pin.sym} 1360 2760 0 0 {name=l146 lab=p2_set}
C {lab_pin.sym} 1400 2790 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1400 2760 0 1 {name=l148 lab=VSS}
T {ends the phase at the clock edge} 60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=M38 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l150 lab=clk_n}
C {lab_pin.sym} 20 3030 0 1 {name=l151 lab=p2_delay}
C {lab_pin.sym} 20 3000 0 1 {name=l152 lab=VDD}
T {holds delay high until set has fallen} 520 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3000 0 0 {name=M39 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2970 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 440 3000 0 0 {name=l154 lab=p2_buf}
C {lab_pin.sym} 480 3030 0 1 {name=l155 lab=p2_delay}
C {lab_pin.sym} 480 3000 0 1 {name=l156 lab=VDD}
T {weak, times the second half of the non-overlap} 980 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3000 0 0 {name=M40 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2970 0 1 {name=l157 lab=p2_delay}
C {lab_pin.sym} 900 3000 0 0 {name=l158 lab=p2_buf}
C {lab_pin.sym} 940 3030 0 1 {name=l159 lab=p2_delay_stack}
C {lab_pin.sym} 940 3000 0 1 {name=l160 lab=VSS}
T {clock input next to the rail} 1440 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3000 0 0 {name=M41 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2970 0 1 {name=l161 lab=p2_delay_stack}
C {lab_pin.sym} 1360 3000 0 0 {name=l162 lab=clk_n}
C {lab_pin.sym} 1400 3030 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1400 3000 0 1 {name=l164 lab=VSS}
T {holds the stack node while the clock is low} 60 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3240 0 0 {name=M42 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} -20 3240 0 0 {name=l166 lab=clk_n}
C {lab_pin.sym} 20 3270 0 1 {name=l167 lab=p2_delay_stack}
C {lab_pin.sym} 20 3240 0 1 {name=l168 lab=VDD}
T {gate load of the second half} 520 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3240 0 0 {name=M43 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3210 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 440 3240 0 0 {name=l170 lab=p2_delay}
C {lab_pin.sym} 480 3270 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 480 3240 0 1 {name=l172 lab=VSS}
T {about 35 fF of switch gates and wire} 980 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 3240 0 0 {name=M44 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 3210 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 900 3240 0 0 {name=l174 lab=p2_delay}
C {lab_pin.sym} 940 3270 0 1 {name=l175 lab=P2E}
C {lab_pin.sym} 940 3240 0 1 {name=l176 lab=VDD}
T {about 35 fF of switch gates and wire} 1440 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3240 0 0 {name=M45 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3210 0 1 {name=l177 lab=P2E}
C {lab_pin.sym} 1360 3240 0 0 {name=l178 lab=p2_delay}
C {lab_pin.sym} 1400 3270 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1400 3240 0 1 {name=l180 lab=VSS}
T {about 38 fF of switch gates and wire} 60 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3480 0 0 {name=M46 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3450 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} -20 3480 0 0 {name=l182 lab=P2E}
C {lab_pin.sym} 20 3510 0 1 {name=l183 lab=P2EB}
C {lab_pin.sym} 20 3480 0 1 {name=l184 lab=VDD}
T {about 38 fF of switch gates and wire} 520 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3480 0 0 {name=M47 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3450 0 1 {name=l185 lab=P2EB}
C {lab_pin.sym} 440 3480 0 0 {name=l186 lab=P2E}
C {lab_pin.sym} 480 3510 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 480 3480 0 1 {name=l188 lab=VSS}
T {weak, times the early lead} 980 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 3480 0 0 {name=M48 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 3450 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 900 3480 0 0 {name=l190 lab=P2E}
C {lab_pin.sym} 940 3510 0 1 {name=l191 lab=p2_late}
C {lab_pin.sym} 940 3480 0 1 {name=l192 lab=VDD}
T {weak, times the early lead} 1440 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3480 0 0 {name=M49 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3450 0 1 {name=l193 lab=p2_late}
C {lab_pin.sym} 1360 3480 0 0 {name=l194 lab=P2E}
C {lab_pin.sym} 1400 3510 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1400 3480 0 1 {name=l196 lab=VSS}
T {gate load of the early lead} 60 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3720 0 0 {name=M50 l=0.45u w=22u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} -20 3720 0 0 {name=l198 lab=p2_late}
C {lab_pin.sym} 20 3750 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 20 3720 0 1 {name=l200 lab=VSS}
T {about 55 fF of switch and dacsel gates and wire} 520 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3720 0 0 {name=M51 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3690 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 440 3720 0 0 {name=l202 lab=p2_late}
C {lab_pin.sym} 480 3750 0 1 {name=l203 lab=P2}
C {lab_pin.sym} 480 3720 0 1 {name=l204 lab=VDD}
T {about 55 fF of switch and dacsel gates and wire} 980 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3720 0 0 {name=M52 l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3690 0 1 {name=l205 lab=P2}
C {lab_pin.sym} 900 3720 0 0 {name=l206 lab=p2_late}
C {lab_pin.sym} 940 3750 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 940 3720 0 1 {name=l208 lab=VSS}
T {about 52 fF, switches last and feeds phase 1} 1440 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 3720 0 0 {name=M53 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3690 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1360 3720 0 0 {name=l210 lab=P2}
C {lab_pin.sym} 1400 3750 0 1 {name=l211 lab=P2B}
C {lab_pin.sym} 1400 3720 0 1 {name=l212 lab=VDD}
T {about 52 fF, switches last and feeds phase 1} 60 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3960 0 0 {name=M54 l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l213 lab=P2B}
C {lab_pin.sym} -20 3960 0 0 {name=l214 lab=P2}
C {lab_pin.sym} 20 3990 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 20 3960 0 1 {name=l216 lab=VSS}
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
