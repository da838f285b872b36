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
T {up side, set on the rising edge of ref} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=udelay}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {slow fall sets the pulse to about 100 ps, which must end before the reset does} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=udelay}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=uset}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {set pulse, cut by rstb as soon as both sides are set} 45 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=udelay}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=uset}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=uset}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=uset}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=uset1}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=uset1}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=udelay}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=uset2}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=uset2}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {up state latch and outputs} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=uset}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=ustate}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l38 lab=ustateb}
C {lab_pin.sym} 420 190 0 1 {name=l39 lab=ustate}
C {lab_pin.sym} 420 160 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l41 lab=ustate}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=uset}
C {lab_pin.sym} 420 350 0 1 {name=l43 lab=ustate1}
C {lab_pin.sym} 420 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l45 lab=ustate1}
C {lab_pin.sym} 380 480 0 0 {name=l46 lab=ustateb}
C {lab_pin.sym} 420 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l50 lab=ustate}
C {lab_pin.sym} 420 670 0 1 {name=l51 lab=ustateb}
C {lab_pin.sym} 420 640 0 1 {name=l52 lab=vdd}
T {cleared by rstd, two inverters after the set pulses are cut} 445 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=rstd}
C {lab_pin.sym} 420 830 0 1 {name=l55 lab=ustateb}
C {lab_pin.sym} 420 800 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l57 lab=ustateb}
C {lab_pin.sym} 380 960 0 0 {name=l58 lab=ustate}
C {lab_pin.sym} 420 990 0 1 {name=l59 lab=ustateb1}
C {lab_pin.sym} 420 960 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l61 lab=ustateb1}
C {lab_pin.sym} 380 1120 0 0 {name=l62 lab=rstd}
C {lab_pin.sym} 420 1150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 420 1120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1280 0 0 {name=M17 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 1280 0 0 {name=l66 lab=ustate}
C {lab_pin.sym} 420 1310 0 1 {name=l67 lab=upb}
C {lab_pin.sym} 420 1280 0 1 {name=l68 lab=vdd}
T {fast rise and slow fall, because the latch nodes switch one gate apart and the earlier one's slow fall brings both outputs across mid-rail together} 445 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l69 lab=upb}
C {lab_pin.sym} 380 1440 0 0 {name=l70 lab=ustate}
C {lab_pin.sym} 420 1470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 1440 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M19 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l74 lab=ustateb}
C {lab_pin.sym} 420 1630 0 1 {name=l75 lab=up}
C {lab_pin.sym} 420 1600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l77 lab=up}
C {lab_pin.sym} 380 1760 0 0 {name=l78 lab=ustateb}
C {lab_pin.sym} 420 1790 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 1760 0 1 {name=l80 lab=vss}
T {dn side, set on the rising edge of fb} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 820 30 0 1 {name=l83 lab=ddelay}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M22 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l85 lab=ddelay}
C {lab_pin.sym} 780 160 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 820 190 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 820 350 0 1 {name=l91 lab=dset}
C {lab_pin.sym} 820 320 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l94 lab=ddelay}
C {lab_pin.sym} 820 510 0 1 {name=l95 lab=dset}
C {lab_pin.sym} 820 480 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 820 670 0 1 {name=l99 lab=dset}
C {lab_pin.sym} 820 640 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l101 lab=dset}
C {lab_pin.sym} 780 800 0 0 {name=l102 lab=fb}
C {lab_pin.sym} 820 830 0 1 {name=l103 lab=dset1}
C {lab_pin.sym} 820 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l105 lab=dset1}
C {lab_pin.sym} 780 960 0 0 {name=l106 lab=ddelay}
C {lab_pin.sym} 820 990 0 1 {name=l107 lab=dset2}
C {lab_pin.sym} 820 960 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l109 lab=dset2}
C {lab_pin.sym} 780 1120 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 820 1150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 1120 0 1 {name=l112 lab=vss}
T {dn state latch and outputs} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l114 lab=dset}
C {lab_pin.sym} 1220 30 0 1 {name=l115 lab=dstate}
C {lab_pin.sym} 1220 0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1180 160 0 0 {name=l118 lab=dstateb}
C {lab_pin.sym} 1220 190 0 1 {name=l119 lab=dstate}
C {lab_pin.sym} 1220 160 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l121 lab=dstate}
C {lab_pin.sym} 1180 320 0 0 {name=l122 lab=dset}
C {lab_pin.sym} 1220 350 0 1 {name=l123 lab=dstate1}
C {lab_pin.sym} 1220 320 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l125 lab=dstate1}
C {lab_pin.sym} 1180 480 0 0 {name=l126 lab=dstateb}
C {lab_pin.sym} 1220 510 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l130 lab=dstate}
C {lab_pin.sym} 1220 670 0 1 {name=l131 lab=dstateb}
C {lab_pin.sym} 1220 640 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M34 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l134 lab=rstd}
C {lab_pin.sym} 1220 830 0 1 {name=l135 lab=dstateb}
C {lab_pin.sym} 1220 800 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M35 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l137 lab=dstateb}
C {lab_pin.sym} 1180 960 0 0 {name=l138 lab=dstate}
C {lab_pin.sym} 1220 990 0 1 {name=l139 lab=dstateb1}
C {lab_pin.sym} 1220 960 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l141 lab=dstateb1}
C {lab_pin.sym} 1180 1120 0 0 {name=l142 lab=rstd}
C {lab_pin.sym} 1220 1150 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=M37 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1280 0 0 {name=l146 lab=dstate}
C {lab_pin.sym} 1220 1310 0 1 {name=l147 lab=dnb}
C {lab_pin.sym} 1220 1280 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l149 lab=dnb}
C {lab_pin.sym} 1180 1440 0 0 {name=l150 lab=dstate}
C {lab_pin.sym} 1220 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 1440 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M39 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l154 lab=dstateb}
C {lab_pin.sym} 1220 1630 0 1 {name=l155 lab=dn}
C {lab_pin.sym} 1220 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 1180 1760 0 0 {name=l158 lab=dstateb}
C {lab_pin.sym} 1220 1790 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1760 0 1 {name=l160 lab=vss}
T {reset once both states are set, or while hold is high} 1560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l162 lab=ustate}
C {lab_pin.sym} 1620 30 0 1 {name=l163 lab=rstp}
C {lab_pin.sym} 1620 0 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1580 160 0 0 {name=l166 lab=dstate}
C {lab_pin.sym} 1620 190 0 1 {name=l167 lab=rstp}
C {lab_pin.sym} 1620 160 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l169 lab=rstp}
C {lab_pin.sym} 1580 320 0 0 {name=l170 lab=hold}
C {lab_pin.sym} 1620 350 0 1 {name=l171 lab=rstb}
C {lab_pin.sym} 1620 320 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l173 lab=rstb}
C {lab_pin.sym} 1580 480 0 0 {name=l174 lab=ustate}
C {lab_pin.sym} 1620 510 0 1 {name=l175 lab=rst1}
C {lab_pin.sym} 1620 480 0 1 {name=l176 lab=vss}
T {sets how soon the late side's pulse is cut, and a faster cut trades linearity near zero for a shorter reset} 1645 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l177 lab=rst1}
C {lab_pin.sym} 1580 640 0 0 {name=l178 lab=dstate}
C {lab_pin.sym} 1620 670 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l181 lab=rstb}
C {lab_pin.sym} 1580 800 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 1620 830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 960 0 0 {name=l186 lab=rstb}
C {lab_pin.sym} 1620 990 0 1 {name=l187 lab=rsti}
C {lab_pin.sym} 1620 960 0 1 {name=l188 lab=vdd}
T {reset delay, so both states end together after the late one has latched} 1645 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l189 lab=rsti}
C {lab_pin.sym} 1580 1120 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 1620 1150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1620 1120 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1580 1280 0 0 {name=l194 lab=rsti}
C {lab_pin.sym} 1620 1310 0 1 {name=l195 lab=rstd}
C {lab_pin.sym} 1620 1280 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=M50 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l197 lab=rstd}
C {lab_pin.sym} 1580 1440 0 0 {name=l198 lab=rsti}
C {lab_pin.sym} 1620 1470 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1620 1440 0 1 {name=l200 lab=vss}
T {wire to the pump} 1960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l201 lab=up}
C {lab_pin.sym} 2000 30 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 160 0 0 {name=C2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 130 0 1 {name=l203 lab=upb}
C {lab_pin.sym} 2000 190 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 320 0 0 {name=C3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 290 0 1 {name=l205 lab=dn}
C {lab_pin.sym} 2000 350 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 480 0 0 {name=C4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l207 lab=dnb}
C {lab_pin.sym} 2000 510 0 1 {name=l208 lab=vss}
