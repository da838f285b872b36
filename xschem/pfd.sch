v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {up side} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inu}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, the core acts on falling edges} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=inu}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=gu}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=inu}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {input gate, held set while the state is set} 45 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=gu}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=ur}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=gu}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=inu}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=gu_1}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=gu_1}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ur}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=hu}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=inu}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {copy of the input gate for the reset gate, so its miller load does not slow the late state} 45 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l29 lab=hu}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ur}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=hu}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=inu}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=hu_1}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=hu_1}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=ur}
C {lab_pin.sym} 20 1470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l41 lab=lu}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=gu}
C {lab_pin.sym} 20 1570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=vdd}
T {lockout latch, drives three gates} 45 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l45 lab=lu}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=ku}
C {lab_pin.sym} 20 1730 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l49 lab=lu}
C {lab_pin.sym} -20 1920 0 0 {name=l50 lab=gu}
C {lab_pin.sym} 20 1950 0 1 {name=l51 lab=lu_1}
C {lab_pin.sym} 20 1920 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l53 lab=lu_1}
C {lab_pin.sym} -20 2080 0 0 {name=l54 lab=ku}
C {lab_pin.sym} 20 2110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l57 lab=ku}
C {lab_pin.sym} -20 2240 0 0 {name=l58 lab=lu}
C {lab_pin.sym} 20 2210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l60 lab=vdd}
T {clears the latch on reset} 45 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l61 lab=ku}
C {lab_pin.sym} -20 2400 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 20 2370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l65 lab=ku}
C {lab_pin.sym} -20 2560 0 0 {name=l66 lab=lu}
C {lab_pin.sym} 20 2590 0 1 {name=l67 lab=ku_1}
C {lab_pin.sym} 20 2560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2720 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l69 lab=ku_1}
C {lab_pin.sym} -20 2720 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 20 2750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 2720 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=M19 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l73 lab=ur}
C {lab_pin.sym} -20 2880 0 0 {name=l74 lab=rstd}
C {lab_pin.sym} 20 2850 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 2880 0 1 {name=l76 lab=vdd}
T {state, active low; reset device on top so the end edge is sharp} 45 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3040 0 0 {name=M20 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l77 lab=ur}
C {lab_pin.sym} -20 3040 0 0 {name=l78 lab=gu}
C {lab_pin.sym} 20 3010 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 3040 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l81 lab=ur}
C {lab_pin.sym} -20 3200 0 0 {name=l82 lab=lu}
C {lab_pin.sym} 20 3170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M22 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l85 lab=ur}
C {lab_pin.sym} -20 3360 0 0 {name=l86 lab=rstd}
C {lab_pin.sym} 20 3390 0 1 {name=l87 lab=ur_1}
C {lab_pin.sym} 20 3360 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=M23 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l89 lab=ur_1}
C {lab_pin.sym} -20 3520 0 0 {name=l90 lab=gu}
C {lab_pin.sym} 20 3550 0 1 {name=l91 lab=ur_2}
C {lab_pin.sym} 20 3520 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3680 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3650 0 1 {name=l93 lab=ur_2}
C {lab_pin.sym} -20 3680 0 0 {name=l94 lab=lu}
C {lab_pin.sym} 20 3710 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 3680 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l97 lab=ut}
C {lab_pin.sym} -20 3840 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 3870 0 1 {name=l99 lab=ur}
C {lab_pin.sym} 20 3840 0 1 {name=l100 lab=vss}
T {matches one inverter delay} 45 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l101 lab=ut}
C {lab_pin.sym} -20 4000 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 3970 0 1 {name=l103 lab=ur}
C {lab_pin.sym} 20 4000 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l105 lab=up}
C {lab_pin.sym} -20 4160 0 0 {name=l106 lab=ut}
C {lab_pin.sym} 20 4130 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 4160 0 1 {name=l108 lab=vdd}
T {drives one pump switch; the p switches get a fast fall and the n switches a fast rise, so each steering pair crosses with both devices on} 45 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4320 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l109 lab=up}
C {lab_pin.sym} -20 4320 0 0 {name=l110 lab=ut}
C {lab_pin.sym} 20 4350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 4320 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4480 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4510 0 1 {name=l113 lab=ui}
C {lab_pin.sym} -20 4480 0 0 {name=l114 lab=ur}
C {lab_pin.sym} 20 4450 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 4480 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4640 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l117 lab=ui}
C {lab_pin.sym} -20 4640 0 0 {name=l118 lab=ur}
C {lab_pin.sym} 20 4670 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 4640 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l121 lab=upb}
C {lab_pin.sym} -20 4800 0 0 {name=l122 lab=ui}
C {lab_pin.sym} 20 4770 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 4800 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4960 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4930 0 1 {name=l125 lab=upb}
C {lab_pin.sym} -20 4960 0 0 {name=l126 lab=ui}
C {lab_pin.sym} 20 4990 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 4960 0 1 {name=l128 lab=vss}
T {dn side} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l129 lab=ind}
C {lab_pin.sym} 280 0 0 0 {name=l130 lab=fb}
C {lab_pin.sym} 320 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l132 lab=vdd}
T {input inverter, the core acts on falling edges} 345 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l133 lab=ind}
C {lab_pin.sym} 280 160 0 0 {name=l134 lab=fb}
C {lab_pin.sym} 320 190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M35 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l137 lab=gd}
C {lab_pin.sym} 280 320 0 0 {name=l138 lab=ind}
C {lab_pin.sym} 320 290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l140 lab=vdd}
T {input gate, held set while the state is set} 345 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l141 lab=gd}
C {lab_pin.sym} 280 480 0 0 {name=l142 lab=dr}
C {lab_pin.sym} 320 450 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l145 lab=gd}
C {lab_pin.sym} 280 640 0 0 {name=l146 lab=ind}
C {lab_pin.sym} 320 670 0 1 {name=l147 lab=gd_1}
C {lab_pin.sym} 320 640 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l149 lab=gd_1}
C {lab_pin.sym} 280 800 0 0 {name=l150 lab=dr}
C {lab_pin.sym} 320 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l153 lab=hd}
C {lab_pin.sym} 280 960 0 0 {name=l154 lab=ind}
C {lab_pin.sym} 320 930 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 320 960 0 1 {name=l156 lab=vdd}
T {copy of the input gate for the reset gate, so its miller load does not slow the late state} 345 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l157 lab=hd}
C {lab_pin.sym} 280 1120 0 0 {name=l158 lab=dr}
C {lab_pin.sym} 320 1090 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 320 1120 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1280 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 1 {name=l161 lab=hd}
C {lab_pin.sym} 280 1280 0 0 {name=l162 lab=ind}
C {lab_pin.sym} 320 1310 0 1 {name=l163 lab=hd_1}
C {lab_pin.sym} 320 1280 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l165 lab=hd_1}
C {lab_pin.sym} 280 1440 0 0 {name=l166 lab=dr}
C {lab_pin.sym} 320 1470 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 320 1440 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l169 lab=ld}
C {lab_pin.sym} 280 1600 0 0 {name=l170 lab=gd}
C {lab_pin.sym} 320 1570 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 320 1600 0 1 {name=l172 lab=vdd}
T {lockout latch, drives three gates} 345 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l173 lab=ld}
C {lab_pin.sym} 280 1760 0 0 {name=l174 lab=kd}
C {lab_pin.sym} 320 1730 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 320 1760 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l177 lab=ld}
C {lab_pin.sym} 280 1920 0 0 {name=l178 lab=gd}
C {lab_pin.sym} 320 1950 0 1 {name=l179 lab=ld_1}
C {lab_pin.sym} 320 1920 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l181 lab=ld_1}
C {lab_pin.sym} 280 2080 0 0 {name=l182 lab=kd}
C {lab_pin.sym} 320 2110 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 320 2080 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=M47 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l185 lab=kd}
C {lab_pin.sym} 280 2240 0 0 {name=l186 lab=ld}
C {lab_pin.sym} 320 2210 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 320 2240 0 1 {name=l188 lab=vdd}
T {clears the latch on reset} 345 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 1 {name=l189 lab=kd}
C {lab_pin.sym} 280 2400 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 320 2370 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 320 2400 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=M49 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 1 {name=l193 lab=kd}
C {lab_pin.sym} 280 2560 0 0 {name=l194 lab=ld}
C {lab_pin.sym} 320 2590 0 1 {name=l195 lab=kd_1}
C {lab_pin.sym} 320 2560 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2690 0 1 {name=l197 lab=kd_1}
C {lab_pin.sym} 280 2720 0 0 {name=l198 lab=rstb}
C {lab_pin.sym} 320 2750 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 320 2720 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=M51 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2910 0 1 {name=l201 lab=dr}
C {lab_pin.sym} 280 2880 0 0 {name=l202 lab=rstd}
C {lab_pin.sym} 320 2850 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 320 2880 0 1 {name=l204 lab=vdd}
T {state, active low; reset device on top so the end edge is sharp} 345 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3040 0 0 {name=M52 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l205 lab=dr}
C {lab_pin.sym} 280 3040 0 0 {name=l206 lab=gd}
C {lab_pin.sym} 320 3010 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 320 3040 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=M53 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3230 0 1 {name=l209 lab=dr}
C {lab_pin.sym} 280 3200 0 0 {name=l210 lab=ld}
C {lab_pin.sym} 320 3170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 320 3200 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=M54 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3330 0 1 {name=l213 lab=dr}
C {lab_pin.sym} 280 3360 0 0 {name=l214 lab=rstd}
C {lab_pin.sym} 320 3390 0 1 {name=l215 lab=dr_1}
C {lab_pin.sym} 320 3360 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3520 0 0 {name=M55 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3490 0 1 {name=l217 lab=dr_1}
C {lab_pin.sym} 280 3520 0 0 {name=l218 lab=gd}
C {lab_pin.sym} 320 3550 0 1 {name=l219 lab=dr_2}
C {lab_pin.sym} 320 3520 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3680 0 0 {name=M56 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3650 0 1 {name=l221 lab=dr_2}
C {lab_pin.sym} 280 3680 0 0 {name=l222 lab=ld}
C {lab_pin.sym} 320 3710 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 320 3680 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3840 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3810 0 1 {name=l225 lab=dt}
C {lab_pin.sym} 280 3840 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 320 3870 0 1 {name=l227 lab=dr}
C {lab_pin.sym} 320 3840 0 1 {name=l228 lab=vss}
T {matches one inverter delay} 345 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=M58 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4030 0 1 {name=l229 lab=dt}
C {lab_pin.sym} 280 4000 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 320 3970 0 1 {name=l231 lab=dr}
C {lab_pin.sym} 320 4000 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4160 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4190 0 1 {name=l233 lab=dn}
C {lab_pin.sym} 280 4160 0 0 {name=l234 lab=dt}
C {lab_pin.sym} 320 4130 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 320 4160 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4320 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4290 0 1 {name=l237 lab=dn}
C {lab_pin.sym} 280 4320 0 0 {name=l238 lab=dt}
C {lab_pin.sym} 320 4350 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 320 4320 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4480 0 0 {name=M61 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4510 0 1 {name=l241 lab=di}
C {lab_pin.sym} 280 4480 0 0 {name=l242 lab=dr}
C {lab_pin.sym} 320 4450 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 320 4480 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4640 0 0 {name=M62 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4610 0 1 {name=l245 lab=di}
C {lab_pin.sym} 280 4640 0 0 {name=l246 lab=dr}
C {lab_pin.sym} 320 4670 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 320 4640 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4800 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4830 0 1 {name=l249 lab=dnb}
C {lab_pin.sym} 280 4800 0 0 {name=l250 lab=di}
C {lab_pin.sym} 320 4770 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 320 4800 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4960 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4930 0 1 {name=l253 lab=dnb}
C {lab_pin.sym} 280 4960 0 0 {name=l254 lab=di}
C {lab_pin.sym} 320 4990 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 320 4960 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l257 lab=rstb_p}
C {lab_pin.sym} 680 0 0 0 {name=l258 lab=lu}
C {lab_pin.sym} 720 -30 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l260 lab=vdd}
T {reset while both sides are set, or on hold; h inputs low in the stack so either side arriving last sees the same delay} 745 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l261 lab=rstb_p}
C {lab_pin.sym} 680 160 0 0 {name=l262 lab=ld}
C {lab_pin.sym} 720 130 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l265 lab=rstb_p}
C {lab_pin.sym} 680 320 0 0 {name=l266 lab=hu}
C {lab_pin.sym} 720 290 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l269 lab=rstb_p}
C {lab_pin.sym} 680 480 0 0 {name=l270 lab=hd}
C {lab_pin.sym} 720 450 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l273 lab=rstb}
C {lab_pin.sym} 680 640 0 0 {name=l274 lab=hold}
C {lab_pin.sym} 720 610 0 1 {name=l275 lab=rstb_p}
C {lab_pin.sym} 720 640 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M70 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l277 lab=rstb}
C {lab_pin.sym} 680 800 0 0 {name=l278 lab=lu}
C {lab_pin.sym} 720 830 0 1 {name=l279 lab=rstb_1}
C {lab_pin.sym} 720 800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=M71 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l281 lab=rstb_1}
C {lab_pin.sym} 680 960 0 0 {name=l282 lab=ld}
C {lab_pin.sym} 720 990 0 1 {name=l283 lab=rstb_2}
C {lab_pin.sym} 720 960 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=M72 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l285 lab=rstb_2}
C {lab_pin.sym} 680 1120 0 0 {name=l286 lab=hu}
C {lab_pin.sym} 720 1150 0 1 {name=l287 lab=rstb_3}
C {lab_pin.sym} 720 1120 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=M73 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l289 lab=rstb_3}
C {lab_pin.sym} 680 1280 0 0 {name=l290 lab=hd}
C {lab_pin.sym} 720 1310 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 720 1280 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=M74 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l293 lab=rstb}
C {lab_pin.sym} 680 1440 0 0 {name=l294 lab=hold}
C {lab_pin.sym} 720 1470 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 720 1440 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1630 0 1 {name=l297 lab=rst1}
C {lab_pin.sym} 680 1600 0 0 {name=l298 lab=rstb}
C {lab_pin.sym} 720 1570 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 720 1600 0 1 {name=l300 lab=vdd}
T {reset delay, lets the late state fall fully; about 150 ps in all at tt} 745 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1760 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l301 lab=rst1}
C {lab_pin.sym} 680 1760 0 0 {name=l302 lab=rstb}
C {lab_pin.sym} 720 1790 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 720 1760 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1920 0 0 {name=M77 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l305 lab=rstd}
C {lab_pin.sym} 680 1920 0 0 {name=l306 lab=rst1}
C {lab_pin.sym} 720 1890 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 720 1920 0 1 {name=l308 lab=vdd}
T {ends both states together} 745 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2080 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l309 lab=rstd}
C {lab_pin.sym} 680 2080 0 0 {name=l310 lab=rst1}
C {lab_pin.sym} 720 2110 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 720 2080 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l313 lab=up}
C {lab_pin.sym} 1000 30 0 1 {name=l314 lab=vss}
T {wire to the pump} 1045 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l315 lab=upb}
C {lab_pin.sym} 1000 230 0 1 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l317 lab=dn}
C {lab_pin.sym} 1000 430 0 1 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l319 lab=dnb}
C {lab_pin.sym} 1000 630 0 1 {name=l320 lab=vss}
