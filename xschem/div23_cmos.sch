v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=modin}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=xin}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=p}
C {opin.sym} 600 -240 0 0 {name=p5 lab=fo}
C {opin.sym} 600 -200 0 0 {name=p6 lab=modout}
C {opin.sym} 600 -160 0 0 {name=p7 lab=xout}
C {iopin.sym} 600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} 600 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=Mckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -580 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -580 200 0 1 {name=l4 lab=vdd}
T {local complement clock} -560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=Mckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 170 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -360 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -320 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 200 0 0 {name=Mp1aP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 230 0 1 {name=l9 lab=p1u1}
C {lab_pin.sym} -100 200 0 0 {name=l10 lab=fo}
C {lab_pin.sym} -60 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -60 200 0 1 {name=l12 lab=vdd}
T {master, d = nor(fo, sw and p), open while clk low; three pmos in series, so twice the width} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 200 0 0 {name=Mp1bP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 230 0 1 {name=l13 lab=p1u2}
C {lab_pin.sym} 160 200 0 0 {name=l14 lab=sw}
C {lab_pin.sym} 200 170 0 1 {name=l15 lab=p1u1}
C {lab_pin.sym} 200 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=Mp1cP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l17 lab=p1u2}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=p}
C {lab_pin.sym} 460 170 0 1 {name=l19 lab=p1u1}
C {lab_pin.sym} 460 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Mp1kP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=p1u2}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=Mp1kN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 390 0 1 {name=l25 lab=n1}
C {lab_pin.sym} -620 420 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} -580 450 0 1 {name=l27 lab=p1d1}
C {lab_pin.sym} -580 420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 420 0 0 {name=Mp1aN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 390 0 1 {name=l29 lab=p1d1}
C {lab_pin.sym} -360 420 0 0 {name=l30 lab=fo}
C {lab_pin.sym} -320 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -320 420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 420 0 0 {name=Mp1bN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 390 0 1 {name=l33 lab=p1d1}
C {lab_pin.sym} -100 420 0 0 {name=l34 lab=sw}
C {lab_pin.sym} -60 450 0 1 {name=l35 lab=p1d2}
C {lab_pin.sym} -60 420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 420 0 0 {name=Mp1cN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 390 0 1 {name=l37 lab=p1d2}
C {lab_pin.sym} 160 420 0 0 {name=l38 lab=p}
C {lab_pin.sym} 200 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 200 420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 420 0 0 {name=Mp2aP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 450 0 1 {name=l41 lab=p2u}
C {lab_pin.sym} 420 420 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 460 390 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 420 0 1 {name=l44 lab=vdd}
T {slave, open while clk high} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=Mp2kP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 680 420 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 720 390 0 1 {name=l47 lab=p2u}
C {lab_pin.sym} 720 420 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 640 0 0 {name=Mp2kN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 610 0 1 {name=l49 lab=n2}
C {lab_pin.sym} -620 640 0 0 {name=l50 lab=clk}
C {lab_pin.sym} -580 670 0 1 {name=l51 lab=p2d}
C {lab_pin.sym} -580 640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 640 0 0 {name=Mp2aN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 610 0 1 {name=l53 lab=p2d}
C {lab_pin.sym} -360 640 0 0 {name=l54 lab=n1}
C {lab_pin.sym} -320 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -320 640 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 640 0 0 {name=Mfop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 670 0 1 {name=l57 lab=fo}
C {lab_pin.sym} -100 640 0 0 {name=l58 lab=n2}
C {lab_pin.sym} -60 610 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -60 640 0 1 {name=l60 lab=vdd}
T {fo drives the next cell clock} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 640 0 0 {name=Mfon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 610 0 1 {name=l61 lab=fo}
C {lab_pin.sym} 160 640 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 200 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 200 640 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 640 0 0 {name=Me1aP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l65 lab=e1u}
C {lab_pin.sym} 420 640 0 0 {name=l66 lab=modin}
C {lab_pin.sym} 460 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 460 640 0 1 {name=l68 lab=vdd}
T {end of cycle, n3 = not(modin and fo)} 480 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=Me1bP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l69 lab=e1u}
C {lab_pin.sym} 680 640 0 0 {name=l70 lab=fo}
C {lab_pin.sym} 720 610 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 860 0 0 {name=Me1kP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 890 0 1 {name=l73 lab=n3}
C {lab_pin.sym} -620 860 0 0 {name=l74 lab=clk}
C {lab_pin.sym} -580 830 0 1 {name=l75 lab=e1u}
C {lab_pin.sym} -580 860 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 860 0 0 {name=Me1kN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 830 0 1 {name=l77 lab=n3}
C {lab_pin.sym} -360 860 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} -320 890 0 1 {name=l79 lab=e1d1}
C {lab_pin.sym} -320 860 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 860 0 0 {name=Me1aN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 830 0 1 {name=l81 lab=e1d1}
C {lab_pin.sym} -100 860 0 0 {name=l82 lab=modin}
C {lab_pin.sym} -60 890 0 1 {name=l83 lab=e1d2}
C {lab_pin.sym} -60 860 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 860 0 0 {name=Me1bN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 830 0 1 {name=l85 lab=e1d2}
C {lab_pin.sym} 160 860 0 0 {name=l86 lab=fo}
C {lab_pin.sym} 200 890 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 200 860 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 860 0 0 {name=Mmop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 890 0 1 {name=l89 lab=modout}
C {lab_pin.sym} 420 860 0 0 {name=l90 lab=n3}
C {lab_pin.sym} 460 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 460 860 0 1 {name=l92 lab=vdd}
T {modulus out} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=Mmon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l93 lab=modout}
C {lab_pin.sym} 680 860 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 720 890 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1080 0 0 {name=Me2aP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1110 0 1 {name=l97 lab=e2u}
C {lab_pin.sym} -620 1080 0 0 {name=l98 lab=n3}
C {lab_pin.sym} -580 1050 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -580 1080 0 1 {name=l100 lab=vdd}
T {swallow latch, p is applied at the master} -560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1080 0 0 {name=Me2kP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1110 0 1 {name=l101 lab=sw}
C {lab_pin.sym} -360 1080 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} -320 1050 0 1 {name=l103 lab=e2u}
C {lab_pin.sym} -320 1080 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1080 0 0 {name=Me2kN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1050 0 1 {name=l105 lab=sw}
C {lab_pin.sym} -100 1080 0 0 {name=l106 lab=clk}
C {lab_pin.sym} -60 1110 0 1 {name=l107 lab=e2d}
C {lab_pin.sym} -60 1080 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1080 0 0 {name=Me2aN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1050 0 1 {name=l109 lab=e2d}
C {lab_pin.sym} 160 1080 0 0 {name=l110 lab=n3}
C {lab_pin.sym} 200 1110 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 200 1080 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1080 0 0 {name=MxaP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1110 0 1 {name=l113 lab=xu}
C {lab_pin.sym} 420 1080 0 0 {name=l114 lab=xin}
C {lab_pin.sym} 460 1050 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 460 1080 0 1 {name=l116 lab=vdd}
T {early modulus copy, n5 = not(xin and n1)} 480 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MxbP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l117 lab=xu}
C {lab_pin.sym} 680 1080 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 720 1050 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 720 1080 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1300 0 0 {name=MxkP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1330 0 1 {name=l121 lab=n5}
C {lab_pin.sym} -620 1300 0 0 {name=l122 lab=clk}
C {lab_pin.sym} -580 1270 0 1 {name=l123 lab=xu}
C {lab_pin.sym} -580 1300 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1300 0 0 {name=MxkN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1270 0 1 {name=l125 lab=n5}
C {lab_pin.sym} -360 1300 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} -320 1330 0 1 {name=l127 lab=xd1}
C {lab_pin.sym} -320 1300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1300 0 0 {name=MxaN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1270 0 1 {name=l129 lab=xd1}
C {lab_pin.sym} -100 1300 0 0 {name=l130 lab=xin}
C {lab_pin.sym} -60 1330 0 1 {name=l131 lab=xd2}
C {lab_pin.sym} -60 1300 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1300 0 0 {name=MxbN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l133 lab=xd2}
C {lab_pin.sym} 160 1300 0 0 {name=l134 lab=n1}
C {lab_pin.sym} 200 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 200 1300 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1300 0 0 {name=Mxop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1330 0 1 {name=l137 lab=xout}
C {lab_pin.sym} 420 1300 0 0 {name=l138 lab=n5}
C {lab_pin.sym} 460 1270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 460 1300 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=Mxon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l141 lab=xout}
C {lab_pin.sym} 680 1300 0 0 {name=l142 lab=n5}
C {lab_pin.sym} 720 1330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 1520 0 0 {name=Cclkb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 1490 0 1 {name=l145 lab=clkb}
C {lab_pin.sym} -600 1550 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 1520 0 0 {name=Cfo model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -340 1490 0 1 {name=l147 lab=fo}
C {lab_pin.sym} -340 1550 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 1520 0 0 {name=Cmodout model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -80 1490 0 1 {name=l149 lab=modout}
C {lab_pin.sym} -80 1550 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1520 0 0 {name=Cxout model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 180 1490 0 1 {name=l151 lab=xout}
C {lab_pin.sym} 180 1550 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1520 0 0 {name=Cn1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 440 1490 0 1 {name=l153 lab=n1}
C {lab_pin.sym} 440 1550 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1520 0 0 {name=Csw model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 1490 0 1 {name=l155 lab=sw}
C {lab_pin.sym} 700 1550 0 1 {name=l156 lab=vss}
