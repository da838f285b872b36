v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vm}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {matched diodes, own wells} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vm}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vm}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vm}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=cs}
T {slow loop trims the follower offset} 880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vg}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vref_mid}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {wide, keeps d1 near vg} 1720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vg}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M7 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=cs}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {5 ua tail} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l29 lab=vg}
C {lab_pin.sym} 420 350 0 1 {name=l30 lab=vss}
T {trim loop pole, 0.22 pf} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M8 l=0.25u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l31 lab=x}
C {lab_pin.sym} 820 320 0 0 {name=l32 lab=vg}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=vref_mid}
C {lab_pin.sym} 860 320 0 1 {name=l34 lab=vref_mid}
T {flipped follower, min l for low vth} 880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M9 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l35 lab=vref_mid}
C {lab_pin.sym} 1240 320 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1280 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l38 lab=vss}
T {shunt sink} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=M10 l=4u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1660 320 0 0 {name=l40 lab=nf}
C {lab_pin.sym} 1700 350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l42 lab=vss}
T {7.5 ua follower bias} 1720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=M11 l=2u w=2u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l43 lab=vref_mid}
C {lab_pin.sym} 2080 320 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 320 0 1 {name=l46 lab=vdd}
T {class a pull-up, 72 ua, 58 ua free at ss} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=vp}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=vp}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=M13 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l51 lab=vp}
C {lab_pin.sym} 400 640 0 0 {name=l52 lab=nf}
C {lab_pin.sym} 440 670 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l55 lab=vref_mid}
C {lab_pin.sym} 820 640 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 860 670 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l58 lab=vss}
T {off at en low} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=C2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l59 lab=vref_mid}
C {lab_pin.sym} 1260 670 0 1 {name=l60 lab=vss}
T {wire loads} 1300 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=C3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l61 lab=x}
C {lab_pin.sym} 1680 670 0 1 {name=l62 lab=vss}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 50 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 100 0 0 {name=p3 lab=enb}
C {ipin.sym} -600 150 0 0 {name=p4 lab=nf}
C {opin.sym} -600 200 0 0 {name=p5 lab=vp}
C {opin.sym} -600 250 0 0 {name=p6 lab=vref_mid}
