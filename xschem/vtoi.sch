v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=vtune}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=ibias}
C {opin.sym} -600 -280 0 0 {name=p3 lab=vmain}
C {opin.sym} -600 -240 0 0 {name=p4 lab=vlatch}
C {opin.sym} -600 -200 0 0 {name=p5 lab=vcas}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vddh}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias sink, 20 ua ptat} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ptail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l9 lab=ptail}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=ptail}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=vddh}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vddh}
T {narrow: m2 stays under 1.32 v at 1.89 v} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l13 lab=amptail}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=ptail}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=vddh}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vddh}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=R1 w=0.5u l=97.04u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} -300 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -300 -270 0 1 {name=l18 lab=vmid}
T {vmid = vdd/2, the window centre} -260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R2 w=0.5u l=97.04u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} -300 -130 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} -300 -70 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} -300 130 0 1 {name=l22 lab=vss}
T {1.9 pf: 50 ns filter} -260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=ampd}
C {lab_pin.sym} 380 -100 0 0 {name=l24 lab=vmid}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=amptail}
C {lab_pin.sym} 420 -100 0 1 {name=l26 lab=amptail}
T {vset = vmid, so i = vdd/2 over an rppd} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=ampout}
C {lab_pin.sym} 580 -100 0 0 {name=l28 lab=vset}
C {lab_pin.sym} 620 -130 0 1 {name=l29 lab=amptail}
C {lab_pin.sym} 620 -100 0 1 {name=l30 lab=amptail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l31 lab=ampd}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=ampd}
C {lab_pin.sym} 420 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l35 lab=ampout}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=ampd}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=ampout}
C {lab_pin.sym} 800 230 0 1 {name=l40 lab=vss}
T {dominant pole} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l41 lab=pmirror}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=ampout}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=vset}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R3 w=0.5u l=41.38u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l45 lab=vset}
C {lab_pin.sym} 800 430 0 1 {name=l46 lab=vss}
T {21.4 kohm: 26 ua, flat in temperature} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l47 lab=pmirror}
C {lab_pin.sym} 980 -300 0 0 {name=l48 lab=pmirror}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 lab=vddh}
C {lab_pin.sym} 1020 -300 0 1 {name=l50 lab=vddh}
T {13 ua a unit, l = 2 um for low vddh gain} 1040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=C3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l51 lab=vddh}
C {lab_pin.sym} 1000 -470 0 1 {name=l52 lab=pmirror}
T {holds vsg against vddh ripple} 1040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M11 l=2u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l53 lab=srca}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 lab=pmirror}
C {lab_pin.sym} 1420 -330 0 1 {name=l55 lab=vddh}
C {lab_pin.sym} 1420 -300 0 1 {name=l56 lab=vddh}
T {main share: fixed part plus half the steering range} 1440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M12 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l57 lab=srcb}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 lab=pmirror}
C {lab_pin.sym} 1620 -330 0 1 {name=l59 lab=vddh}
C {lab_pin.sym} 1620 -300 0 1 {name=l60 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M13 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l61 lab=vcas}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 lab=pmirror}
C {lab_pin.sym} 1820 -330 0 1 {name=l63 lab=vddh}
C {lab_pin.sym} 1820 -300 0 1 {name=l64 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M14 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l65 lab=vmain}
C {lab_pin.sym} 1380 -100 0 0 {name=l66 lab=vmid}
C {lab_pin.sym} 1420 -130 0 1 {name=l67 lab=srca}
C {lab_pin.sym} 1420 -100 0 1 {name=l68 lab=srca}
T {4:1 like the currents, so equal vsg at the centre} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M15 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l69 lab=vlatch}
C {lab_pin.sym} 1580 -100 0 0 {name=l70 lab=vtune}
C {lab_pin.sym} 1620 -130 0 1 {name=l71 lab=srcb}
C {lab_pin.sym} 1620 -100 0 1 {name=l72 lab=srcb}
C {sg13g2_pr/rppd.sym} 1500 -500 0 0 {name=R4 w=0.5u l=63.95u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l73 lab=srca}
C {lab_pin.sym} 1500 -470 0 1 {name=l74 lab=srcb}
T {33 kohm sets the gain, about 0.3 f per volt} 1540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l75 lab=vmain}
C {lab_pin.sym} 1380 200 0 0 {name=l76 lab=vmain}
C {lab_pin.sym} 1420 230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l78 lab=vss}
T {1/6 of a stage tail} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l79 lab=vlatch}
C {lab_pin.sym} 1580 200 0 0 {name=l80 lab=vlatch}
C {lab_pin.sym} 1620 230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 w=0.5u l=55.19u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l83 lab=vcas}
C {lab_pin.sym} 1800 30 0 1 {name=l84 lab=casd}
T {28.5 kohm: cascode gate 0.4 v above the tail vgs} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l85 lab=casd}
C {lab_pin.sym} 1780 200 0 0 {name=l86 lab=casd}
C {lab_pin.sym} 1820 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l89 lab=vcas}
C {lab_pin.sym} 2000 130 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 100 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l91 lab=vmain}
C {lab_pin.sym} 2200 130 0 1 {name=l92 lab=vss}
T {bias line wires} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 100 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 70 0 1 {name=l93 lab=vlatch}
C {lab_pin.sym} 2400 130 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 100 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l95 lab=vcas}
C {lab_pin.sym} 2600 130 0 1 {name=l96 lab=vss}
