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
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2u l=4.976u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outp}
T {680 ohm: i*r about 0.5 v, 0.33 to 0.46 v swing at tt} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2u l=4.976u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=emain}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {nx=1: 0.6 ma is near peak ft} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=emain}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=elatch}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vss}
T {latch pair: its share of the tail slows the stage} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=elatch}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=emain}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=tmain}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {cascode keeps vddh ripple off the tail} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=tmain}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vmain}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {48/0.5: 6x the main reference} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=elatch}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=tlatch}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=tlatch}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=vlatch}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 800 -370 0 1 {name=l38 lab=vss}
T {wire estimates} 840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 1000 -370 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l41 lab=emain}
C {lab_pin.sym} 800 30 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l43 lab=elatch}
C {lab_pin.sym} 1000 30 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C14 model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 0 430 0 1 {name=l46 lab=bp1}
T {slots 17, 23, 32, 44 ff, sized from the measured band steps} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M12 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=bp1}
C {lab_pin.sym} -20 560 0 0 {name=l48 lab=slot1}
C {lab_pin.sym} 20 590 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l50 lab=vss}
T {ground-side switch, 0.1 um per ff: ron*c under 10 ps} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=C15 model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 0 790 0 1 {name=l52 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M13 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l53 lab=bn1}
C {lab_pin.sym} -20 920 0 0 {name=l54 lab=slot1}
C {lab_pin.sym} 20 950 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C18 model=cap_cmim w=3.86u l=3.86u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 200 430 0 1 {name=l58 lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=M14 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l59 lab=bp2}
C {lab_pin.sym} 180 560 0 0 {name=l60 lab=slot2}
C {lab_pin.sym} 220 590 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=C19 model=cap_cmim w=3.86u l=3.86u m=1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 200 790 0 1 {name=l64 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=M15 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l65 lab=bn2}
C {lab_pin.sym} 180 920 0 0 {name=l66 lab=slot2}
C {lab_pin.sym} 220 950 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 920 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C22 model=cap_cmim w=4.57u l=4.57u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 400 430 0 1 {name=l70 lab=bp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M16 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l71 lab=bp3}
C {lab_pin.sym} 380 560 0 0 {name=l72 lab=slot3}
C {lab_pin.sym} 420 590 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=C23 model=cap_cmim w=4.57u l=4.57u m=1 spiceprefix=X}
C {lab_pin.sym} 400 730 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 400 790 0 1 {name=l76 lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=M17 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l77 lab=bn3}
C {lab_pin.sym} 380 920 0 0 {name=l78 lab=slot3}
C {lab_pin.sym} 420 950 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 920 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C26 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 600 430 0 1 {name=l82 lab=bp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=M18 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l83 lab=bp4}
C {lab_pin.sym} 580 560 0 0 {name=l84 lab=slot4}
C {lab_pin.sym} 620 590 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 560 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=C27 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 600 790 0 1 {name=l88 lab=bn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M19 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l89 lab=bn4}
C {lab_pin.sym} 580 920 0 0 {name=l90 lab=slot4}
C {lab_pin.sym} 620 950 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 920 0 1 {name=l92 lab=vss}
