v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddh}
T {core mirror unit, 2.5 ua} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M4 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vddh}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vddh}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {1:8 emitters} 880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 w=1u l=83u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 lab=e2}
C {lab_pin.sym} 1680 30 0 1 {name=l18 lab=vss}
T {vt ln8 / 2.5 ua} 1720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 w=18.3u l=18.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=vddh}
C {lab_pin.sym} 2100 30 0 1 {name=l20 lab=pg}
T {gates ride on vddh} 2140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M5 l=4u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vddh}
C {lab_pin.sym} 20 320 0 1 {name=l24 lab=vddh}
T {ptat sense, 0.6 ua} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=M6 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 400 320 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 440 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l29 lab=k}
C {lab_pin.sym} 820 320 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 860 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 320 0 1 {name=l32 lab=vss}
T {start-up off above 1/5 current} 880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=M8 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l33 lab=k}
C {lab_pin.sym} 1240 320 0 0 {name=l34 lab=en_hb}
C {lab_pin.sym} 1280 290 0 1 {name=l35 lab=vddh}
C {lab_pin.sym} 1280 320 0 1 {name=l36 lab=vddh}
T {weak pull-up, 0.5 ua} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l37 lab=k}
C {lab_pin.sym} 1660 320 0 0 {name=l38 lab=en_hb}
C {lab_pin.sym} 1700 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 2080 320 0 0 {name=l42 lab=k}
C {lab_pin.sym} 2120 350 0 1 {name=l43 lab=a}
C {lab_pin.sym} 2120 320 0 1 {name=l44 lab=vss}
T {start-up injector} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M11 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=pg}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=en_h}
C {lab_pin.sym} 20 610 0 1 {name=l47 lab=vddh}
C {lab_pin.sym} 20 640 0 1 {name=l48 lab=vddh}
T {disable} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l49 lab=a}
C {lab_pin.sym} 400 640 0 0 {name=l50 lab=en_hb}
C {lab_pin.sym} 440 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l53 lab=en_hb}
C {lab_pin.sym} 820 640 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 860 610 0 1 {name=l55 lab=vddh}
C {lab_pin.sym} 860 640 0 1 {name=l56 lab=vddh}
T {en level shift, off without vdd} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l57 lab=en_hb}
C {lab_pin.sym} 1240 640 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1280 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1280 640 0 1 {name=l60 lab=vss}
T {wide, en may be a weak high} 1300 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=M15 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l61 lab=en_h}
C {lab_pin.sym} 1660 640 0 0 {name=l62 lab=en_hb}
C {lab_pin.sym} 1700 610 0 1 {name=l63 lab=vddh}
C {lab_pin.sym} 1700 640 0 1 {name=l64 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 640 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l65 lab=en_h}
C {lab_pin.sym} 2080 640 0 0 {name=l66 lab=en_hb}
C {lab_pin.sym} 2120 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M17 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l69 lab=z}
C {lab_pin.sym} -20 960 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=vddh}
C {lab_pin.sym} 20 960 0 1 {name=l72 lab=vddh}
T {vbe at 1.25 ua ptat} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 960 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 930 0 1 {name=l73 lab=z}
C {lab_pin.sym} 400 960 0 0 {name=l74 lab=x}
C {lab_pin.sym} 440 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 440 960 0 1 {name=l76 lab=vss}
T {8 emitters lower vbe for headroom} 460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=R2 w=0.5u l=54u model=rppd body=sub! spiceprefix=X b=9 m=1}
C {lab_pin.sym} 840 930 0 1 {name=l77 lab=x}
C {lab_pin.sym} 840 990 0 1 {name=l78 lab=vss}
T {vbe / 2.5 ua} 880 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=M18 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l79 lab=w}
C {lab_pin.sym} 1240 960 0 0 {name=l80 lab=z}
C {lab_pin.sym} 1280 990 0 1 {name=l81 lab=x}
C {lab_pin.sym} 1280 960 0 1 {name=l82 lab=vss}
T {follower drives vbe onto r2} 1300 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=M19 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l83 lab=w}
C {lab_pin.sym} 1660 960 0 0 {name=l84 lab=w}
C {lab_pin.sym} 1700 930 0 1 {name=l85 lab=vddh}
C {lab_pin.sym} 1700 960 0 1 {name=l86 lab=vddh}
T {senses vbe/r2} 1720 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l87 lab=z}
C {lab_pin.sym} 2080 960 0 0 {name=l88 lab=en_hb}
C {lab_pin.sym} 2120 990 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=M37 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l91 lab=w}
C {lab_pin.sym} -20 1280 0 0 {name=l92 lab=en_h}
C {lab_pin.sym} 20 1250 0 1 {name=l93 lab=vddh}
C {lab_pin.sym} 20 1280 0 1 {name=l94 lab=vddh}
C {sg13g2_pr/cap_cmim.sym} 420 1280 0 0 {name=C2 w=18.3u l=18.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l95 lab=z}
C {lab_pin.sym} 420 1310 0 1 {name=l96 lab=vss}
T {dominant pole of the vbe loop, 0.5 pf} 460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=M21 l=4u w=4.865u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 1 {name=l97 lab=ibias_ring}
C {lab_pin.sym} 820 1280 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 860 1250 0 1 {name=l99 lab=vddh}
C {lab_pin.sym} 860 1280 0 1 {name=l100 lab=vddh}
T {8 units trimmed to 20 ua} 880 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=M22 l=4u w=4.865u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 1 {name=l101 lab=ibias_cml0}
C {lab_pin.sym} 1240 1280 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 1280 1250 0 1 {name=l103 lab=vddh}
C {lab_pin.sym} 1280 1280 0 1 {name=l104 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=M23 l=4u w=4.865u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 1 {name=l105 lab=ibias_cml1}
C {lab_pin.sym} 1660 1280 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1700 1250 0 1 {name=l107 lab=vddh}
C {lab_pin.sym} 1700 1280 0 1 {name=l108 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=M24 l=4u w=4.865u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 1 {name=l109 lab=ibias_cml2}
C {lab_pin.sym} 2080 1280 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 2120 1250 0 1 {name=l111 lab=vddh}
C {lab_pin.sym} 2120 1280 0 1 {name=l112 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M25 l=8u w=1.962u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l113 lab=ibias_cp}
C {lab_pin.sym} -20 1600 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 20 1570 0 1 {name=l115 lab=vddh}
C {lab_pin.sym} 20 1600 0 1 {name=l116 lab=vddh}
T {ptat share of 10 ua, 8 units} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=M26 l=8u w=13.907u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l117 lab=ibias_cp}
C {lab_pin.sym} 400 1600 0 0 {name=l118 lab=w}
C {lab_pin.sym} 440 1570 0 1 {name=l119 lab=vddh}
C {lab_pin.sym} 440 1600 0 1 {name=l120 lab=vddh}
T {vbe/r share, 8 units} 460 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=M27 l=8u w=1.962u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 1 {name=l121 lab=nf}
C {lab_pin.sym} 820 1600 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 860 1570 0 1 {name=l123 lab=vddh}
C {lab_pin.sym} 860 1600 0 1 {name=l124 lab=vddh}
T {flat 1.25 ua rail} 880 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=M28 l=8u w=13.907u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 1 {name=l125 lab=nf}
C {lab_pin.sym} 1240 1600 0 0 {name=l126 lab=w}
C {lab_pin.sym} 1280 1570 0 1 {name=l127 lab=vddh}
C {lab_pin.sym} 1280 1600 0 1 {name=l128 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l129 lab=nf}
C {lab_pin.sym} 1660 1600 0 0 {name=l130 lab=nf}
C {lab_pin.sym} 1700 1630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=M30 l=8u w=1.962u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l133 lab=vth}
C {lab_pin.sym} 2080 1600 0 0 {name=l134 lab=pg}
C {lab_pin.sym} 2120 1570 0 1 {name=l135 lab=vddh}
C {lab_pin.sym} 2120 1600 0 1 {name=l136 lab=vddh}
T {flat 1.25 ua into r3} 2140 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M31 l=8u w=13.907u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l137 lab=vth}
C {lab_pin.sym} -20 1920 0 0 {name=l138 lab=w}
C {lab_pin.sym} 20 1890 0 1 {name=l139 lab=vddh}
C {lab_pin.sym} 20 1920 0 1 {name=l140 lab=vddh}
C {sg13g2_pr/rppd.sym} 420 1920 0 0 {name=R3 w=0.5u l=131.1u model=rppd body=sub! spiceprefix=X b=9 m=1}
C {lab_pin.sym} 420 1890 0 1 {name=l141 lab=vth}
C {lab_pin.sym} 420 1950 0 1 {name=l142 lab=vss}
T {vddh trip reference} 460 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=M32 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l143 lab=j}
C {lab_pin.sym} 820 1920 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 860 1890 0 1 {name=l145 lab=vddh}
C {lab_pin.sym} 860 1920 0 1 {name=l146 lab=vddh}
T {core current against flat} 880 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1920 0 0 {name=M33 l=4u w=0.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l147 lab=j}
C {lab_pin.sym} 1240 1920 0 0 {name=l148 lab=nf}
C {lab_pin.sym} 1280 1950 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1280 1920 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=M34 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l151 lab=j}
C {lab_pin.sym} 1660 1920 0 0 {name=l152 lab=en_hb}
C {lab_pin.sym} 1700 1950 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1700 1920 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1920 0 0 {name=C3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 1 {name=l155 lab=pg}
C {lab_pin.sym} 2100 1950 0 1 {name=l156 lab=vss}
T {wire loads} 2140 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=C4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2210 0 1 {name=l157 lab=w}
C {lab_pin.sym} 0 2270 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=C5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=l159 lab=ibias_ring}
C {lab_pin.sym} 420 2270 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2240 0 0 {name=C6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 2210 0 1 {name=l161 lab=ibias_cml0}
C {lab_pin.sym} 840 2270 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2240 0 0 {name=C7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 1 {name=l163 lab=ibias_cml1}
C {lab_pin.sym} 1260 2270 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2240 0 0 {name=C8 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 1 {name=l165 lab=ibias_cml2}
C {lab_pin.sym} 1680 2270 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=C9 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 2210 0 1 {name=l167 lab=ibias_cp}
C {lab_pin.sym} 2100 2270 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=M35 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l169 lab=core_okb}
C {lab_pin.sym} -20 2560 0 0 {name=l170 lab=j}
C {lab_pin.sym} 20 2530 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l172 lab=vdd}
T {j may reach vddh} 40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2560 0 0 {name=M36 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l173 lab=core_okb}
C {lab_pin.sym} 400 2560 0 0 {name=l174 lab=j}
C {lab_pin.sym} 440 2590 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 2560 0 1 {name=l176 lab=vss}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vddh}
C {iopin.sym} -600 50 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 150 0 0 {name=p4 lab=en}
C {opin.sym} -600 200 0 0 {name=p5 lab=ibias_ring}
C {opin.sym} -600 250 0 0 {name=p6 lab=ibias_cml0}
C {opin.sym} -600 300 0 0 {name=p7 lab=ibias_cml1}
C {opin.sym} -600 350 0 0 {name=p8 lab=ibias_cml2}
C {opin.sym} -600 400 0 0 {name=p9 lab=ibias_cp}
C {opin.sym} -600 450 0 0 {name=p10 lab=nf}
C {opin.sym} -600 500 0 0 {name=p11 lab=vth}
C {opin.sym} -600 550 0 0 {name=p12 lab=z}
C {opin.sym} -600 600 0 0 {name=p13 lab=core_okb}
