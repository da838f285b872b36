v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pg0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pg1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pg2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pcas}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ng0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ng1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ng2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ncas}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vctrl}
C {iopin.sym} -400 520 0 0 {name=p14 lab=dummy}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
T {up source} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=us}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {15 ua unit, l = 1 um for matching and flicker noise} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=us}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pg1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {code0 slice} 45 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=us}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=pg2}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {code1 slice, two units} 45 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=0.5u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=uc}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=us}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {cascode in weak inversion, so codes 0 to 3 move its gate voltage little; four fingers keep the drain capacitance small} 45 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=uc}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {switch, ron near 1 kohm keeps the cascode in saturation at 60 ua and vctrl = vdd - 0.3; same size as the n switch so their feedthrough cancels} 45 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=dummy}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=up}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=uc}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
T {dn sink} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M7 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l25 lab=ds}
C {lab_pin.sym} 380 800 0 0 {name=l26 lab=ng0}
C {lab_pin.sym} 420 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l28 lab=vss}
T {three 5 ua units, l = 1 um for matching and flicker noise} 445 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M8 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l29 lab=ds}
C {lab_pin.sym} 380 640 0 0 {name=l30 lab=ng1}
C {lab_pin.sym} 420 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 640 0 1 {name=l32 lab=vss}
T {code0 slice} 445 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M9 l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l33 lab=ds}
C {lab_pin.sym} 380 480 0 0 {name=l34 lab=ng2}
C {lab_pin.sym} 420 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l36 lab=vss}
T {code1 slice} 445 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M10 l=0.5u w=8u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l37 lab=dc}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 420 350 0 1 {name=l39 lab=ds}
C {lab_pin.sym} 420 320 0 1 {name=l40 lab=vss}
T {cascode in weak inversion, two fingers} 445 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 380 160 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 420 190 0 1 {name=l43 lab=dc}
C {lab_pin.sym} 420 160 0 1 {name=l44 lab=vss}
T {switch, as wide as the p switch} 445 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l45 lab=dummy}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=dnb}
C {lab_pin.sym} 420 30 0 1 {name=l47 lab=dc}
C {lab_pin.sym} 420 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l49 lab=vctrl}
C {lab_pin.sym} 800 30 0 1 {name=l50 lab=vss}
T {wire to the filter} 845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 160 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l51 lab=dummy}
C {lab_pin.sym} 800 190 0 1 {name=l52 lab=vss}
T {wire to the amplifier} 845 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 320 0 0 {name=C3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l53 lab=pg0}
C {lab_pin.sym} 800 350 0 1 {name=l54 lab=vss}
T {bias line share} 845 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=C4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l55 lab=pg1}
C {lab_pin.sym} 800 510 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=C5 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l57 lab=pg2}
C {lab_pin.sym} 800 670 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=C6 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l59 lab=pcas}
C {lab_pin.sym} 800 830 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 960 0 0 {name=C7 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l61 lab=ng0}
C {lab_pin.sym} 800 990 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1120 0 0 {name=C8 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l63 lab=ng1}
C {lab_pin.sym} 800 1150 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1280 0 0 {name=C9 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l65 lab=ng2}
C {lab_pin.sym} 800 1310 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1440 0 0 {name=C10 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l67 lab=ncas}
C {lab_pin.sym} 800 1470 0 1 {name=l68 lab=vss}
