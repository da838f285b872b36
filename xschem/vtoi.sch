v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=vtune}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=ibias}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=flat}
C {opin.sym} -600 -240 0 0 {name=p4 lab=vmain}
C {opin.sym} -600 -200 0 0 {name=p5 lab=vlatch}
C {opin.sym} -600 -160 0 0 {name=p6 lab=vcas}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vddh}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias sink, 20 ua ptat} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=4u w=1u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=pmirror}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=flat}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {flat share: 7 units of the bias's 1.25 ua flat rail} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=1u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=pmirror}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {ptat share, 11.5 ua: the tail rises with temperature} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vddh}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pmirror}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=pmirror}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vddh}
T {10 ua a unit, l = 2 um for low vddh gain} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=vddh}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=pmirror}
T {8.1 pf: holds vsg against vddh ripple at 10 mhz} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=vddh}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=pmirror}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vddh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=1u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=vmid}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=vss}
T {takes the ptat share back out, so vmid is flat} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1 w=0.5u l=120.4u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l27 lab=vmid}
C {lab_pin.sym} 1400 30 0 1 {name=l28 lab=vss}
T {64 kohm: 8.75 ua flat gives 0.6 v} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
T {8.1 pf: vmid stays still at 10 mhz} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 1 {name=l29 lab=vmid}
C {lab_pin.sym} 1600 30 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=2u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 lab=vddh}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=pmirror}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=srca}
C {lab_pin.sym} 1820 0 0 1 {name=l34 lab=vddh}
T {main share: fixed part plus half the steering range} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=vddh}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=pmirror}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=srcb}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M9 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l39 lab=vddh}
C {lab_pin.sym} 180 300 0 0 {name=l40 lab=pmirror}
C {lab_pin.sym} 220 330 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 220 300 0 1 {name=l42 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M10 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l43 lab=srca}
C {lab_pin.sym} 380 300 0 0 {name=l44 lab=vmid}
C {lab_pin.sym} 420 330 0 1 {name=l45 lab=vmain}
C {lab_pin.sym} 420 300 0 1 {name=l46 lab=srca}
T {4:1 like the currents, so equal vsg at the centre} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l47 lab=srcb}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=vtune}
C {lab_pin.sym} 620 330 0 1 {name=l49 lab=vlatch}
C {lab_pin.sym} 620 300 0 1 {name=l50 lab=srcb}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R2 w=0.5u l=34.9u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l51 lab=srca}
C {lab_pin.sym} 800 330 0 1 {name=l52 lab=srcb}
T {18 kohm sets the gain} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l53 lab=vmain}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=vmain}
C {lab_pin.sym} 1020 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l56 lab=vss}
T {1/6 of a stage tail} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l57 lab=vlatch}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=vlatch}
C {lab_pin.sym} 1220 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R3 w=0.5u l=45.5u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l61 lab=vcas}
C {lab_pin.sym} 1400 330 0 1 {name=l62 lab=casd}
T {cascode gate above the tail vgs} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l63 lab=casd}
C {lab_pin.sym} 1580 300 0 0 {name=l64 lab=casd}
C {lab_pin.sym} 1620 330 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l67 lab=vcas}
C {lab_pin.sym} 1800 330 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l69 lab=vmain}
C {lab_pin.sym} 0 630 0 1 {name=l70 lab=vss}
T {bias line wires} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l71 lab=vlatch}
C {lab_pin.sym} 200 630 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l73 lab=vcas}
C {lab_pin.sym} 400 630 0 1 {name=l74 lab=vss}
