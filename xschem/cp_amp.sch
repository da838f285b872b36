v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=code0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=code1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias_cp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=dummy}
C {opin.sym} -400 200 0 0 {name=p6 lab=pg0}
C {opin.sym} -400 240 0 0 {name=p7 lab=pg1}
C {opin.sym} -400 280 0 0 {name=p8 lab=pg2}
C {opin.sym} -400 320 0 0 {name=p9 lab=pcas}
C {opin.sym} -400 360 0 0 {name=p10 lab=ng0}
C {opin.sym} -400 400 0 0 {name=p11 lab=ng1}
C {opin.sym} -400 440 0 0 {name=p12 lab=ng2}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
T {dn reference, self-biased cascode; the pin is the cascode gate line} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=23u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ibias_cp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ng0}
T {12 kohm gives the dn sinks 0.12 v more drain room than a plain mirror; ibias_cp follows 1/r, so the drop holds over corners} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ng0}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=ibias_cp}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=vss}
T {same cascode unit as the elements} 45 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=nd}
C {lab_pin.sym} -20 320 0 0 {name=l8 lab=ng0}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l10 lab=vss}
T {two 5 ua units take ibias_cp} 45 310 0 0 0.2 0.2 {}
T {up replica, trimmed by the amplifier} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=pg0}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=vdd}
T {one 15 ua unit} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M4 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=pg0}
C {lab_pin.sym} 380 160 0 0 {name=l16 lab=pcas}
C {lab_pin.sym} 420 130 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 420 160 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=R2 w=0.5u l=19u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 290 0 1 {name=l19 lab=pg0}
C {lab_pin.sym} 400 350 0 1 {name=l20 lab=pcas}
T {10 kohm, 0.15 v of drain room for the up sources} 445 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M5 l=0.5u w=8u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l21 lab=pcas}
C {lab_pin.sym} 380 480 0 0 {name=l22 lab=ibias_cp}
C {lab_pin.sym} 420 510 0 1 {name=l23 lab=bd}
C {lab_pin.sym} 420 480 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M6 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l25 lab=bd}
C {lab_pin.sym} 380 640 0 0 {name=l26 lab=ng0}
C {lab_pin.sym} 420 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 640 0 1 {name=l28 lab=vss}
T {15 ua base current} 445 630 0 0 0.2 0.2 {}
T {n pair, works above about 0.4 v} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {weak inversion} 845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 780 160 0 0 {name=l34 lab=dummy}
C {lab_pin.sym} 820 190 0 1 {name=l35 lab=nt}
C {lab_pin.sym} 820 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M9 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l37 lab=nt}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=ng0}
C {lab_pin.sym} 820 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l40 lab=vss}
T {1.5 ua tail limits the trim to about 10 percent of the replica} 845 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l41 lab=na}
C {lab_pin.sym} 780 480 0 0 {name=l42 lab=na}
C {lab_pin.sym} 820 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l45 lab=nc}
C {lab_pin.sym} 780 640 0 0 {name=l46 lab=na}
C {lab_pin.sym} 820 610 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 640 0 1 {name=l48 lab=vdd}
T {vctrl side current into the sink mirror} 845 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 820 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l53 lab=pcas}
C {lab_pin.sym} 780 960 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 960 0 1 {name=l56 lab=vdd}
T {dummy side current into the replica node} 845 950 0 0 0.2 0.2 {}
T {p pair, works below about 0.55 v} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=pt}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pg0}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdd}
T {tail from the replica bias} 1245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l61 lab=pcas}
C {lab_pin.sym} 1180 160 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1220 130 0 1 {name=l63 lab=pt}
C {lab_pin.sym} 1220 160 0 1 {name=l64 lab=vdd}
T {vctrl side feeds the replica node} 1245 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l65 lab=nc}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=dummy}
C {lab_pin.sym} 1220 290 0 1 {name=l67 lab=pt}
C {lab_pin.sym} 1220 320 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l69 lab=nc}
C {lab_pin.sym} 1180 480 0 0 {name=l70 lab=nc}
C {lab_pin.sym} 1220 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l73 lab=pcas}
C {lab_pin.sym} 1180 640 0 0 {name=l74 lab=nc}
C {lab_pin.sym} 1220 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 640 0 1 {name=l76 lab=vss}
T {sinks both raising terms} 1245 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l77 lab=dummy}
C {lab_pin.sym} 1200 830 0 1 {name=l78 lab=vss}
T {5 pf keeps the trim loop crossover below the pg0 pole at code 3} 1245 790 0 0 0.2 0.2 {}
T {code lines} 1560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l79 lab=code0b}
C {lab_pin.sym} 1580 0 0 0 {name=l80 lab=code0}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l83 lab=code0b}
C {lab_pin.sym} 1580 160 0 0 {name=l84 lab=code0}
C {lab_pin.sym} 1620 190 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l87 lab=ng1}
C {lab_pin.sym} 1580 320 0 0 {name=l88 lab=code0}
C {lab_pin.sym} 1620 350 0 1 {name=l89 lab=ng0}
C {lab_pin.sym} 1620 320 0 1 {name=l90 lab=vss}
T {passes ng0 when set} 1645 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l91 lab=ng1}
C {lab_pin.sym} 1580 480 0 0 {name=l92 lab=code0b}
C {lab_pin.sym} 1620 510 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l94 lab=vss}
T {holds the slice off} 1645 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l95 lab=pg1}
C {lab_pin.sym} 1580 640 0 0 {name=l96 lab=code0}
C {lab_pin.sym} 1620 670 0 1 {name=l97 lab=pg0}
C {lab_pin.sym} 1620 640 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l99 lab=pg1}
C {lab_pin.sym} 1580 800 0 0 {name=l100 lab=code0b}
C {lab_pin.sym} 1620 770 0 1 {name=l101 lab=pg0}
C {lab_pin.sym} 1620 800 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l103 lab=pg1}
C {lab_pin.sym} 1580 960 0 0 {name=l104 lab=code0}
C {lab_pin.sym} 1620 930 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 960 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1150 0 1 {name=l107 lab=code1b}
C {lab_pin.sym} 1580 1120 0 0 {name=l108 lab=code1}
C {lab_pin.sym} 1620 1090 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 1120 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 1 {name=l111 lab=code1b}
C {lab_pin.sym} 1580 1280 0 0 {name=l112 lab=code1}
C {lab_pin.sym} 1620 1310 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1620 1280 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l115 lab=ng2}
C {lab_pin.sym} 1580 1440 0 0 {name=l116 lab=code1}
C {lab_pin.sym} 1620 1470 0 1 {name=l117 lab=ng0}
C {lab_pin.sym} 1620 1440 0 1 {name=l118 lab=vss}
T {passes ng0 when set} 1645 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l119 lab=ng2}
C {lab_pin.sym} 1580 1600 0 0 {name=l120 lab=code1b}
C {lab_pin.sym} 1620 1630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l122 lab=vss}
T {holds the slice off} 1645 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=l123 lab=pg2}
C {lab_pin.sym} 1580 1760 0 0 {name=l124 lab=code1}
C {lab_pin.sym} 1620 1790 0 1 {name=l125 lab=pg0}
C {lab_pin.sym} 1620 1760 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l127 lab=pg2}
C {lab_pin.sym} 1580 1920 0 0 {name=l128 lab=code1b}
C {lab_pin.sym} 1620 1890 0 1 {name=l129 lab=pg0}
C {lab_pin.sym} 1620 1920 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 1 {name=l131 lab=pg2}
C {lab_pin.sym} 1580 2080 0 0 {name=l132 lab=code1}
C {lab_pin.sym} 1620 2050 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1620 2080 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l135 lab=pg0}
C {lab_pin.sym} 2000 30 0 1 {name=l136 lab=vss}
T {local wiring} 2045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 160 0 0 {name=C3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 130 0 1 {name=l137 lab=pcas}
C {lab_pin.sym} 2000 190 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 320 0 0 {name=C4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 290 0 1 {name=l139 lab=ng0}
C {lab_pin.sym} 2000 350 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 480 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l141 lab=ibias_cp}
C {lab_pin.sym} 2000 510 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 640 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 610 0 1 {name=l143 lab=dummy}
C {lab_pin.sym} 2000 670 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=C7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l145 lab=vctrl}
C {lab_pin.sym} 2000 830 0 1 {name=l146 lab=vss}
