v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=band0}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=band1}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=band2}
C {opin.sym} -600 -240 0 0 {name=p4 lab=unit1}
C {opin.sym} -600 -200 0 0 {name=p5 lab=unit2}
C {opin.sym} -600 -160 0 0 {name=p6 lab=unit3}
C {opin.sym} -600 -120 0 0 {name=p7 lab=unit4}
C {opin.sym} -600 -80 0 0 {name=p8 lab=unit5}
C {opin.sym} -600 -40 0 0 {name=p9 lab=unit6}
C {opin.sym} -600 0 0 0 {name=p10 lab=unit7}
C {iopin.sym} -600 40 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -270 0 1 {name=l1 lab=unit1}
C {lab_pin.sym} 140 -300 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 180 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l4 lab=vdd}
T {unit1: nand3, on below band 7} 200 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l5 lab=unit1}
C {lab_pin.sym} 300 -300 0 0 {name=l6 lab=band1}
C {lab_pin.sym} 340 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l9 lab=unit1}
C {lab_pin.sym} 460 -300 0 0 {name=l10 lab=band2}
C {lab_pin.sym} 500 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 500 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l13 lab=unit1}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=band2}
C {lab_pin.sym} 660 330 0 1 {name=l15 lab=x1a}
C {lab_pin.sym} 660 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=x1a}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=x1b}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l21 lab=x1b}
C {lab_pin.sym} 940 300 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 980 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 1 {name=l25 lab=unit2}
C {lab_pin.sym} 1100 -300 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 1140 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1140 -300 0 1 {name=l28 lab=vdd}
T {unit2: nand2} 1160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l29 lab=unit2}
C {lab_pin.sym} 1260 -300 0 0 {name=l30 lab=band2}
C {lab_pin.sym} 1300 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1300 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l33 lab=unit2}
C {lab_pin.sym} 1420 300 0 0 {name=l34 lab=band2}
C {lab_pin.sym} 1460 330 0 1 {name=l35 lab=x2a}
C {lab_pin.sym} 1460 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=x2a}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=l41 lab=unit3}
C {lab_pin.sym} 1740 -300 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 1780 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 -300 0 1 {name=l44 lab=vdd}
T {unit3: oai21} 1800 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -270 0 1 {name=l45 lab=y3a}
C {lab_pin.sym} 1900 -300 0 0 {name=l46 lab=band1}
C {lab_pin.sym} 1940 -330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1940 -300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -270 0 1 {name=l49 lab=unit3}
C {lab_pin.sym} 2060 -300 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 2100 -330 0 1 {name=l51 lab=y3a}
C {lab_pin.sym} 2100 -300 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l53 lab=unit3}
C {lab_pin.sym} 2220 300 0 0 {name=l54 lab=band2}
C {lab_pin.sym} 2260 330 0 1 {name=l55 lab=x3a}
C {lab_pin.sym} 2260 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=x3a}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=band1}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l61 lab=x3a}
C {lab_pin.sym} 2540 300 0 0 {name=l62 lab=band0}
C {lab_pin.sym} 2580 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2580 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -270 0 1 {name=l65 lab=unit4}
C {lab_pin.sym} 2700 -300 0 0 {name=l66 lab=band2}
C {lab_pin.sym} 2740 -330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2740 -300 0 1 {name=l68 lab=vdd}
T {unit4: inverter} 2760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 300 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l69 lab=unit4}
C {lab_pin.sym} 2860 300 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 2900 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2900 300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -270 0 1 {name=l73 lab=y5a}
C {lab_pin.sym} 3020 -300 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 3060 -330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3060 -300 0 1 {name=l76 lab=vdd}
T {unit5: aoi21} 3080 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l77 lab=y5a}
C {lab_pin.sym} 3180 -300 0 0 {name=l78 lab=band0}
C {lab_pin.sym} 3220 -330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3220 -300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -270 0 1 {name=l81 lab=unit5}
C {lab_pin.sym} 3340 -300 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 3380 -330 0 1 {name=l83 lab=y5a}
C {lab_pin.sym} 3380 -300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 270 0 1 {name=l85 lab=unit5}
C {lab_pin.sym} 3500 300 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 3540 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3540 300 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 270 0 1 {name=l89 lab=unit5}
C {lab_pin.sym} 3660 300 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 3700 330 0 1 {name=l91 lab=x5a}
C {lab_pin.sym} 3700 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 270 0 1 {name=l93 lab=x5a}
C {lab_pin.sym} 3820 300 0 0 {name=l94 lab=band0}
C {lab_pin.sym} 3860 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3860 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 1 {name=l97 lab=y6a}
C {lab_pin.sym} 3980 -300 0 0 {name=l98 lab=band2}
C {lab_pin.sym} 4020 -330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 4020 -300 0 1 {name=l100 lab=vdd}
T {unit6: nor2} 4040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -300 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -270 0 1 {name=l101 lab=unit6}
C {lab_pin.sym} 4140 -300 0 0 {name=l102 lab=band1}
C {lab_pin.sym} 4180 -330 0 1 {name=l103 lab=y6a}
C {lab_pin.sym} 4180 -300 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 300 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 270 0 1 {name=l105 lab=unit6}
C {lab_pin.sym} 4300 300 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 4340 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4340 300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 270 0 1 {name=l109 lab=unit6}
C {lab_pin.sym} 4460 300 0 0 {name=l110 lab=band1}
C {lab_pin.sym} 4500 330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4500 300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -300 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -270 0 1 {name=l113 lab=y7a}
C {lab_pin.sym} 4620 -300 0 0 {name=l114 lab=band2}
C {lab_pin.sym} 4660 -330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 4660 -300 0 1 {name=l116 lab=vdd}
T {unit7: nor3, on in band 0 only} 4680 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 1 {name=l117 lab=y7b}
C {lab_pin.sym} 4780 -300 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 4820 -330 0 1 {name=l119 lab=y7a}
C {lab_pin.sym} 4820 -300 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -270 0 1 {name=l121 lab=unit7}
C {lab_pin.sym} 4940 -300 0 0 {name=l122 lab=band0}
C {lab_pin.sym} 4980 -330 0 1 {name=l123 lab=y7b}
C {lab_pin.sym} 4980 -300 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 270 0 1 {name=l125 lab=unit7}
C {lab_pin.sym} 5100 300 0 0 {name=l126 lab=band2}
C {lab_pin.sym} 5140 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5140 300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 300 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 270 0 1 {name=l129 lab=unit7}
C {lab_pin.sym} 5260 300 0 0 {name=l130 lab=band1}
C {lab_pin.sym} 5300 330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 5300 300 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 300 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 270 0 1 {name=l133 lab=unit7}
C {lab_pin.sym} 5420 300 0 0 {name=l134 lab=band0}
C {lab_pin.sym} 5460 330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 5460 300 0 1 {name=l136 lab=vss}
