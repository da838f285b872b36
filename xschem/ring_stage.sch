v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=vmain}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=vlatch}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=vcas}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=slot1}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=slot2}
C {ipin.sym} -600 0 0 0 {name=p10 lab=slot3}
C {ipin.sym} -600 40 0 0 {name=p11 lab=slot4}
C {iopin.sym} -600 80 0 0 {name=p12 lab=vddh}
C {iopin.sym} -600 120 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=4.976u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {680 ohm: i*r about 0.5 v} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=2u l=4.976u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=outn}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=emain}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {nx=1: 0.6 ma is near peak ft} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=emain}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=elatch}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {latch pair: its share of the tail slows the stage} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=elatch}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=emain}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=tmain}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {cascode keeps vddh ripple off the tail} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=tmain}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=vmain}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vss}
T {48/0.5: 6x the main reference} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=elatch}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 1620 30 0 1 {name=l31 lab=tlatch}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=tlatch}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=vlatch}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 0 330 0 1 {name=l38 lab=vss}
T {wire estimates} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 200 330 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l41 lab=emain}
C {lab_pin.sym} 400 330 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l43 lab=elatch}
C {lab_pin.sym} 600 330 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C5 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 800 330 0 1 {name=l46 lab=vss}
T {10 ff in every band} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C6 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 1000 330 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C10 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 1200 330 0 1 {name=l50 lab=bp1}
T {slots 25, 27, 32, 40 ff, sized from the measured band steps} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l51 lab=bp1}
C {lab_pin.sym} 1380 300 0 0 {name=l52 lab=slot1}
C {lab_pin.sym} 1420 330 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l54 lab=vss}
T {ground-side switch, 0.1 um per ff: ron*c under 10 ps} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C11 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1600 330 0 1 {name=l56 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l57 lab=bn1}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=slot1}
C {lab_pin.sym} 1820 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C12 model=cap_cmim w=4.19u l=4.19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 0 630 0 1 {name=l62 lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M12 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l63 lab=bp2}
C {lab_pin.sym} 180 600 0 0 {name=l64 lab=slot2}
C {lab_pin.sym} 220 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C13 model=cap_cmim w=4.19u l=4.19u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 400 630 0 1 {name=l68 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M13 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=bn2}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=slot2}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C14 model=cap_cmim w=4.57u l=4.57u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 800 630 0 1 {name=l74 lab=bp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M14 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l75 lab=bp3}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=slot3}
C {lab_pin.sym} 1020 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C15 model=cap_cmim w=4.57u l=4.57u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 1200 630 0 1 {name=l80 lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M15 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l81 lab=bn3}
C {lab_pin.sym} 1380 600 0 0 {name=l82 lab=slot3}
C {lab_pin.sym} 1420 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C16 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 1600 630 0 1 {name=l86 lab=bp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M16 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l87 lab=bp4}
C {lab_pin.sym} 1780 600 0 0 {name=l88 lab=slot4}
C {lab_pin.sym} 1820 630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C17 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 0 930 0 1 {name=l92 lab=bn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M17 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l93 lab=bn4}
C {lab_pin.sym} 180 900 0 0 {name=l94 lab=slot4}
C {lab_pin.sym} 220 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l96 lab=vss}
