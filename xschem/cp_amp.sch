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
C {iopin.sym} -400 200 0 0 {name=p6 lab=rep}
C {opin.sym} -400 240 0 0 {name=p7 lab=pg0}
C {opin.sym} -400 280 0 0 {name=p8 lab=pg1}
C {opin.sym} -400 320 0 0 {name=p9 lab=pg2}
C {opin.sym} -400 360 0 0 {name=p10 lab=pcas}
C {opin.sym} -400 400 0 0 {name=p11 lab=ng0}
C {opin.sym} -400 440 0 0 {name=p12 lab=ng1}
C {opin.sym} -400 480 0 0 {name=p13 lab=ng2}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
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
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=pg0}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=vdd}
T {one 15 ua unit} 445 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M4 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 380 160 0 0 {name=l16 lab=pcas}
C {lab_pin.sym} 420 190 0 1 {name=l17 lab=pg0}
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
T {trim n pair, works above about 0.4 v} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {weak inversion} 845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 780 160 0 0 {name=l34 lab=rep}
C {lab_pin.sym} 820 190 0 1 {name=l35 lab=nt}
C {lab_pin.sym} 820 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M9 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l37 lab=nt}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=ng0}
C {lab_pin.sym} 820 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l40 lab=vss}
T {1.5 ua tail limits the trim to about 10 percent of the replica} 845 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l42 lab=na}
C {lab_pin.sym} 820 510 0 1 {name=l43 lab=na}
C {lab_pin.sym} 820 480 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l46 lab=na}
C {lab_pin.sym} 820 670 0 1 {name=l47 lab=nc}
C {lab_pin.sym} 820 640 0 1 {name=l48 lab=vdd}
T {vctrl side current into the sink mirror} 845 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 820 830 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 820 990 0 1 {name=l55 lab=pcas}
C {lab_pin.sym} 820 960 0 1 {name=l56 lab=vdd}
T {rep side current into the replica node} 845 950 0 0 0.2 0.2 {}
T {trim p pair, works below about 0.55 v} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pg0}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=pt}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdd}
T {tail from the replica bias} 1245 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l61 lab=pt}
C {lab_pin.sym} 1180 160 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1220 190 0 1 {name=l63 lab=pcas}
C {lab_pin.sym} 1220 160 0 1 {name=l64 lab=vdd}
T {vctrl side feeds the replica node} 1245 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l65 lab=pt}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=rep}
C {lab_pin.sym} 1220 350 0 1 {name=l67 lab=nc}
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
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C1 w=29u l=29u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l77 lab=rep}
C {lab_pin.sym} 1200 830 0 1 {name=l78 lab=vctrl}
T {1.25 pf to vctrl rather than ground, so rep follows vctrl steps and the trim sees only the mismatch} 1245 790 0 0 0.2 0.2 {}
T {code lines} 1560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l80 lab=code0}
C {lab_pin.sym} 1620 30 0 1 {name=l81 lab=code0b}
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
C {lab_pin.sym} 1620 770 0 1 {name=l99 lab=pg0}
C {lab_pin.sym} 1580 800 0 0 {name=l100 lab=code0b}
C {lab_pin.sym} 1620 830 0 1 {name=l101 lab=pg1}
C {lab_pin.sym} 1620 800 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 960 0 0 {name=l104 lab=code0}
C {lab_pin.sym} 1620 990 0 1 {name=l105 lab=pg1}
C {lab_pin.sym} 1620 960 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 1120 0 0 {name=l108 lab=code1}
C {lab_pin.sym} 1620 1150 0 1 {name=l109 lab=code1b}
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
C {lab_pin.sym} 1620 1890 0 1 {name=l127 lab=pg0}
C {lab_pin.sym} 1580 1920 0 0 {name=l128 lab=code1b}
C {lab_pin.sym} 1620 1950 0 1 {name=l129 lab=pg2}
C {lab_pin.sym} 1620 1920 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 2080 0 0 {name=l132 lab=code1}
C {lab_pin.sym} 1620 2110 0 1 {name=l133 lab=pg2}
C {lab_pin.sym} 1620 2080 0 1 {name=l134 lab=vdd}
T {dummy buffer, tail and input pairs} 1960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M33 l=1u w=5.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l136 lab=pg0}
C {lab_pin.sym} 2020 30 0 1 {name=l137 lab=btail}
C {lab_pin.sym} 2020 0 0 1 {name=l138 lab=vdd}
T {16 ua per code step, so the drive follows the element current} 2045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M34 l=1u w=5.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1980 160 0 0 {name=l140 lab=pg1}
C {lab_pin.sym} 2020 190 0 1 {name=l141 lab=btail}
C {lab_pin.sym} 2020 160 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=M35 l=1u w=5.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l144 lab=pg2}
C {lab_pin.sym} 2020 350 0 1 {name=l145 lab=btail}
C {lab_pin.sym} 2020 320 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=M36 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l147 lab=btail}
C {lab_pin.sym} 1980 480 0 0 {name=l148 lab=bswitch}
C {lab_pin.sym} 2020 510 0 1 {name=l149 lab=bsteer}
C {lab_pin.sym} 2020 480 0 1 {name=l150 lab=vdd}
T {hands the tail to the n pair once vctrl is above bswitch} 2045 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M37 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l151 lab=bsteer}
C {lab_pin.sym} 1980 640 0 0 {name=l152 lab=bsteer}
C {lab_pin.sym} 2020 670 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2020 640 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M38 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l155 lab=bntail}
C {lab_pin.sym} 1980 800 0 0 {name=l156 lab=bsteer}
C {lab_pin.sym} 2020 830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=M39 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l159 lab=bup}
C {lab_pin.sym} 1980 960 0 0 {name=l160 lab=vctrl}
C {lab_pin.sym} 2020 990 0 1 {name=l161 lab=bntail}
C {lab_pin.sym} 2020 960 0 1 {name=l162 lab=vss}
T {weak inversion} 2045 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=M40 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l163 lab=bupx}
C {lab_pin.sym} 1980 1120 0 0 {name=l164 lab=dummy}
C {lab_pin.sym} 2020 1150 0 1 {name=l165 lab=bntail}
C {lab_pin.sym} 2020 1120 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1280 0 0 {name=M41 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l167 lab=btail}
C {lab_pin.sym} 1980 1280 0 0 {name=l168 lab=vctrl}
C {lab_pin.sym} 2020 1310 0 1 {name=l169 lab=bdn}
C {lab_pin.sym} 2020 1280 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1440 0 0 {name=M42 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l171 lab=btail}
C {lab_pin.sym} 1980 1440 0 0 {name=l172 lab=dummy}
C {lab_pin.sym} 2020 1470 0 1 {name=l173 lab=bdnx}
C {lab_pin.sym} 2020 1440 0 1 {name=l174 lab=vdd}
T {dummy buffer, mirrors and output} 2360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M43 l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l176 lab=bup}
C {lab_pin.sym} 2420 30 0 1 {name=l177 lab=bup}
C {lab_pin.sym} 2420 0 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=M44 l=0.35u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2380 160 0 0 {name=l180 lab=bup}
C {lab_pin.sym} 2420 190 0 1 {name=l181 lab=dummy}
C {lab_pin.sym} 2420 160 0 1 {name=l182 lab=vdd}
T {five times, up to 80 ua per code step} 2445 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=M45 l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2380 320 0 0 {name=l184 lab=bupx}
C {lab_pin.sym} 2420 350 0 1 {name=l185 lab=bupx}
C {lab_pin.sym} 2420 320 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 480 0 0 {name=M46 l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2380 480 0 0 {name=l188 lab=bupx}
C {lab_pin.sym} 2420 510 0 1 {name=l189 lab=bdn}
C {lab_pin.sym} 2420 480 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=M47 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=l191 lab=bdnx}
C {lab_pin.sym} 2380 640 0 0 {name=l192 lab=bdnx}
C {lab_pin.sym} 2420 670 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2420 640 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M48 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l195 lab=bup}
C {lab_pin.sym} 2380 800 0 0 {name=l196 lab=bdnx}
C {lab_pin.sym} 2420 830 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=M49 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l199 lab=bdn}
C {lab_pin.sym} 2380 960 0 0 {name=l200 lab=bdn}
C {lab_pin.sym} 2420 990 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2420 960 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=M50 l=0.5u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 1 {name=l203 lab=dummy}
C {lab_pin.sym} 2380 1120 0 0 {name=l204 lab=bdn}
C {lab_pin.sym} 2420 1150 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2420 1120 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1280 0 0 {name=M66 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2380 1280 0 0 {name=l208 lab=pg0}
C {lab_pin.sym} 2420 1310 0 1 {name=l209 lab=bswitch}
C {lab_pin.sym} 2420 1280 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=M67 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l211 lab=bswitch}
C {lab_pin.sym} 2380 1440 0 0 {name=l212 lab=bswitch}
C {lab_pin.sym} 2420 1470 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2420 1440 0 1 {name=l214 lab=vss}
T {about 0.5 v on a line of its own, because the switch gate couples the tail swing into its driver} 2445 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=C8 w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l215 lab=dummy}
C {lab_pin.sym} 2400 1630 0 1 {name=l216 lab=vss}
T {5 pf carries the steered current for the first ns and sets the buffer's dominant pole} 2445 1590 0 0 0.2 0.2 {}
T {offset null, n pair} 2760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M51 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l217 lab=nulla}
C {lab_pin.sym} 2780 0 0 0 {name=l218 lab=vctrl}
C {lab_pin.sym} 2820 30 0 1 {name=l219 lab=nullnt}
C {lab_pin.sym} 2820 0 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=M52 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l221 lab=nullb}
C {lab_pin.sym} 2780 160 0 0 {name=l222 lab=dummy}
C {lab_pin.sym} 2820 190 0 1 {name=l223 lab=nullnt}
C {lab_pin.sym} 2820 160 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=M53 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l225 lab=nullnt}
C {lab_pin.sym} 2780 320 0 0 {name=l226 lab=ng0}
C {lab_pin.sym} 2820 350 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2820 320 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=M54 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2780 480 0 0 {name=l230 lab=nulla}
C {lab_pin.sym} 2820 510 0 1 {name=l231 lab=nulla}
C {lab_pin.sym} 2820 480 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 640 0 0 {name=M55 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2780 640 0 0 {name=l234 lab=nulla}
C {lab_pin.sym} 2820 670 0 1 {name=l235 lab=offset}
C {lab_pin.sym} 2820 640 0 1 {name=l236 lab=vdd}
T {long devices on the integrator node for gain} 2845 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=M56 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l238 lab=nullb}
C {lab_pin.sym} 2820 830 0 1 {name=l239 lab=nullb}
C {lab_pin.sym} 2820 800 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=M57 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2780 960 0 0 {name=l242 lab=nullb}
C {lab_pin.sym} 2820 990 0 1 {name=l243 lab=nullc}
C {lab_pin.sym} 2820 960 0 1 {name=l244 lab=vdd}
T {offset null, p pair and injection} 3160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M58 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l246 lab=pg0}
C {lab_pin.sym} 3220 30 0 1 {name=l247 lab=nullpt}
C {lab_pin.sym} 3220 0 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 160 0 0 {name=M59 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l249 lab=nullpt}
C {lab_pin.sym} 3180 160 0 0 {name=l250 lab=vctrl}
C {lab_pin.sym} 3220 190 0 1 {name=l251 lab=nullc}
C {lab_pin.sym} 3220 160 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 320 0 0 {name=M60 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l253 lab=nullpt}
C {lab_pin.sym} 3180 320 0 0 {name=l254 lab=dummy}
C {lab_pin.sym} 3220 350 0 1 {name=l255 lab=offset}
C {lab_pin.sym} 3220 320 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=M61 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 450 0 1 {name=l257 lab=nullc}
C {lab_pin.sym} 3180 480 0 0 {name=l258 lab=nullc}
C {lab_pin.sym} 3220 510 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 3220 480 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 640 0 0 {name=M62 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 610 0 1 {name=l261 lab=offset}
C {lab_pin.sym} 3180 640 0 0 {name=l262 lab=nullc}
C {lab_pin.sym} 3220 670 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3220 640 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=M63 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l265 lab=bup}
C {lab_pin.sym} 3180 800 0 0 {name=l266 lab=offset}
C {lab_pin.sym} 3220 830 0 1 {name=l267 lab=nulls}
C {lab_pin.sym} 3220 800 0 1 {name=l268 lab=vss}
T {pulls the output up as offset rises} 3245 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=M65 l=1u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 1 {name=l269 lab=nulls}
C {lab_pin.sym} 3180 960 0 0 {name=l270 lab=ng0}
C {lab_pin.sym} 3220 990 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3220 960 0 1 {name=l272 lab=vss}
T {caps the injection at 16 ua, so a wound-up null cannot push the buffer far} 3245 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1120 0 0 {name=M64 l=1u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3180 1120 0 0 {name=l274 lab=pg0}
C {lab_pin.sym} 3220 1150 0 1 {name=l275 lab=bdn}
C {lab_pin.sym} 3220 1120 0 1 {name=l276 lab=vdd}
T {6 ua standing current balances the injection} 3245 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1280 0 0 {name=C9 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 1250 0 1 {name=l277 lab=offset}
C {lab_pin.sym} 3200 1310 0 1 {name=l278 lab=vss}
T {0.5 pf puts the null loop near 1 mhz, far below the buffer} 3245 1270 0 0 0.2 0.2 {}
T {local wiring} 3560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l279 lab=pg0}
C {lab_pin.sym} 3600 30 0 1 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 160 0 0 {name=C3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 130 0 1 {name=l281 lab=pcas}
C {lab_pin.sym} 3600 190 0 1 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 320 0 0 {name=C4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 290 0 1 {name=l283 lab=ng0}
C {lab_pin.sym} 3600 350 0 1 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 480 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 450 0 1 {name=l285 lab=ibias_cp}
C {lab_pin.sym} 3600 510 0 1 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 640 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 610 0 1 {name=l287 lab=dummy}
C {lab_pin.sym} 3600 670 0 1 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 800 0 0 {name=C7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 770 0 1 {name=l289 lab=vctrl}
C {lab_pin.sym} 3600 830 0 1 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 960 0 0 {name=C10 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3600 930 0 1 {name=l291 lab=rep}
C {lab_pin.sym} 3600 990 0 1 {name=l292 lab=vss}
