v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=hm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hm}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddh}
T {vddh/2, matched diodes, own wells} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=hm}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=hm}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=hm}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vc1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vth}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vc1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=zh}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {larger of vth and zh wins} 1720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M24 l=20u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=zh}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=zh}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=z}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=z}
T {zh above z/2, so vddh must clear z} 2140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M25 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=zh}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=zh}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l33 lab=vc1}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=M7 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=cs}
C {lab_pin.sym} 1240 320 0 0 {name=l38 lab=nf}
C {lab_pin.sym} 1280 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l40 lab=vss}
T {1 ua} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l41 lab=vc}
C {lab_pin.sym} 1660 320 0 0 {name=l42 lab=vc1}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1700 320 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=M9 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=vc}
C {lab_pin.sym} 2080 320 0 0 {name=l46 lab=nf}
C {lab_pin.sym} 2120 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=enb}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=en}
C {lab_pin.sym} 440 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M12 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l57 lab=t0}
C {lab_pin.sym} 820 640 0 0 {name=l58 lab=vp}
C {lab_pin.sym} 860 610 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 640 0 1 {name=l60 lab=vdd}
T {0.25 ua charges the timer} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 1240 640 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1280 610 0 1 {name=l63 lab=t0}
C {lab_pin.sym} 1280 640 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l65 lab=t2}
C {lab_pin.sym} 1660 640 0 0 {name=l66 lab=core_okb}
C {lab_pin.sym} 1700 610 0 1 {name=l67 lab=t1}
C {lab_pin.sym} 1700 640 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l69 lab=t3}
C {lab_pin.sym} 2080 640 0 0 {name=l70 lab=vc}
C {lab_pin.sym} 2120 610 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 2120 640 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=tm}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l77 lab=tm}
C {lab_pin.sym} 400 960 0 0 {name=l78 lab=core_okb}
C {lab_pin.sym} 440 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 960 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l81 lab=tm}
C {lab_pin.sym} 820 960 0 0 {name=l82 lab=vc}
C {lab_pin.sym} 860 990 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 960 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l85 lab=tm}
C {lab_pin.sym} 1260 990 0 1 {name=l86 lab=vss}
T {settling timer, 1 pf, about 2 us} 1300 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l87 lab=tmb}
C {lab_pin.sym} 1660 960 0 0 {name=l88 lab=tm}
C {lab_pin.sym} 1700 930 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1700 960 0 1 {name=l90 lab=vdd}
T {long l against the slow edge} 1720 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=M20 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l91 lab=tmb}
C {lab_pin.sym} 2080 960 0 0 {name=l92 lab=tm}
C {lab_pin.sym} 2120 990 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=C4 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 0 1310 0 1 {name=l96 lab=tmb}
T {holds bias_ok low through a vdd step} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1310 0 1 {name=l97 lab=bias_ok}
C {lab_pin.sym} 400 1280 0 0 {name=l98 lab=tmb}
C {lab_pin.sym} 440 1250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 440 1280 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l101 lab=bias_ok}
C {lab_pin.sym} 820 1280 0 0 {name=l102 lab=tmb}
C {lab_pin.sym} 860 1310 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 1280 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1280 0 0 {name=C2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1250 0 1 {name=l105 lab=vth}
C {lab_pin.sym} 1260 1310 0 1 {name=l106 lab=vss}
T {wire loads} 1300 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1280 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 1 {name=l107 lab=core_okb}
C {lab_pin.sym} 1680 1310 0 1 {name=l108 lab=vss}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vddh}
C {iopin.sym} -600 50 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 150 0 0 {name=p4 lab=en}
C {ipin.sym} -600 200 0 0 {name=p5 lab=vth}
C {ipin.sym} -600 250 0 0 {name=p6 lab=z}
C {ipin.sym} -600 300 0 0 {name=p7 lab=core_okb}
C {ipin.sym} -600 350 0 0 {name=p8 lab=nf}
C {ipin.sym} -600 400 0 0 {name=p9 lab=vp}
C {opin.sym} -600 450 0 0 {name=p10 lab=bias_ok}
C {opin.sym} -600 500 0 0 {name=p11 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=M40 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l109 lab=vd}
C {lab_pin.sym} -20 1680 0 0 {name=l110 lab=vd}
C {lab_pin.sym} 20 1650 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l112 lab=vdd}
T {3/4 vdd, matched diodes, own wells} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1680 0 0 {name=M41 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1710 0 1 {name=l113 lab=vq2}
C {lab_pin.sym} 680 1680 0 0 {name=l114 lab=vq2}
C {lab_pin.sym} 720 1650 0 1 {name=l115 lab=vd}
C {lab_pin.sym} 720 1680 0 1 {name=l116 lab=vd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1680 0 0 {name=M42 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1710 0 1 {name=l117 lab=vq1}
C {lab_pin.sym} 1380 1680 0 0 {name=l118 lab=vq1}
C {lab_pin.sym} 1420 1650 0 1 {name=l119 lab=vq2}
C {lab_pin.sym} 1420 1680 0 1 {name=l120 lab=vq2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1680 0 0 {name=M43 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2080 1680 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 2120 1650 0 1 {name=l123 lab=vq1}
C {lab_pin.sym} 2120 1680 0 1 {name=l124 lab=vq1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l125 lab=e1}
C {lab_pin.sym} -20 1980 0 0 {name=l126 lab=vd}
C {lab_pin.sym} 20 2010 0 1 {name=l127 lab=cs2}
C {lab_pin.sym} 20 1980 0 1 {name=l128 lab=vss}
T {vdd comparator: trips near 4/3 vth, 1.11 v} 60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1980 0 0 {name=M45 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l129 lab=vdc1}
C {lab_pin.sym} 680 1980 0 0 {name=l130 lab=vth}
C {lab_pin.sym} 720 2010 0 1 {name=l131 lab=cs2}
C {lab_pin.sym} 720 1980 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1980 0 0 {name=M46 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2010 0 1 {name=l133 lab=e1}
C {lab_pin.sym} 1380 1980 0 0 {name=l134 lab=e1}
C {lab_pin.sym} 1420 1950 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1420 1980 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=M47 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 1 {name=l137 lab=vdc1}
C {lab_pin.sym} 2080 1980 0 0 {name=l138 lab=e1}
C {lab_pin.sym} 2120 1950 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2120 1980 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1980 0 0 {name=M48 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1950 0 1 {name=l141 lab=cs2}
C {lab_pin.sym} 2780 1980 0 0 {name=l142 lab=nf}
C {lab_pin.sym} 2820 2010 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 1980 0 1 {name=l144 lab=vss}
T {1 ua} 2860 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l145 lab=vdc}
C {lab_pin.sym} -20 2280 0 0 {name=l146 lab=vdc1}
C {lab_pin.sym} 20 2250 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 2280 0 1 {name=l148 lab=vdd}
T {2/0.13 um: wins over the 1 ua sink while vdd is too low for the comparator} 60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2280 0 0 {name=M50 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2250 0 1 {name=l149 lab=vdc}
C {lab_pin.sym} 680 2280 0 0 {name=l150 lab=nf}
C {lab_pin.sym} 720 2310 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 720 2280 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2280 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 1 {name=l153 lab=tm}
C {lab_pin.sym} 1380 2280 0 0 {name=l154 lab=vdc}
C {lab_pin.sym} 1420 2250 0 1 {name=l155 lab=t3}
C {lab_pin.sym} 1420 2280 0 1 {name=l156 lab=vdd}
T {timer runs only with vdd good} 1460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2280 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 1 {name=l157 lab=tm}
C {lab_pin.sym} 2080 2280 0 0 {name=l158 lab=vdc}
C {lab_pin.sym} 2120 2310 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2120 2280 0 1 {name=l160 lab=vss}
