v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4.7 kohm, zero at 0.36 MHz with c1} -330 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -160 0 0 {name=R1 w=2e-6 l=36e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -190 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -300 -130 0 0 {name=l2 lab=zero}
T {94 pf, 25 squares of 50 um} -330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -20 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=25 spiceprefix=X}
C {lab_pin.sym} -300 -50 0 0 {name=l3 lab=zero}
C {lab_pin.sym} -300 10 0 0 {name=l4 lab=vss}
T {1.26 pf puts the ripple pole near 27 mhz, well above the crossover} -130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -20 0 0 {name=C2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -50 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} -100 10 0 0 {name=l6 lab=vss}
T {third pole near 40 mhz} 70 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=R3 w=1e-6 l=19.2e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -190 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 100 -130 0 0 {name=l8 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 100 -20 0 0 {name=C3 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -50 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 100 10 0 0 {name=l10 lab=vss}
T {c1 switch: ron under 100 ohm at mid-rail at ss, so ron c1 stays under 10 ns} -330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M1 l=0.15u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l11 lab=zero}
C {lab_pin.sym} -320 200 0 0 {name=l12 lab=hold}
C {lab_pin.sym} -280 230 0 1 {name=l13 lab=vref_mid}
C {lab_pin.sym} -280 200 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=M2 l=0.15u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 290 0 1 {name=l15 lab=zero}
C {lab_pin.sym} -320 320 0 0 {name=l16 lab=holdb}
C {lab_pin.sym} -280 350 0 1 {name=l17 lab=vref_mid}
C {lab_pin.sym} -280 320 0 1 {name=l18 lab=vdd}
T {vctrl switch} -130 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M3 l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} -120 200 0 0 {name=l20 lab=hold}
C {lab_pin.sym} -80 230 0 1 {name=l21 lab=vref_mid}
C {lab_pin.sym} -80 200 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 320 0 0 {name=M4 l=0.15u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 290 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} -120 320 0 0 {name=l24 lab=holdb}
C {lab_pin.sym} -80 350 0 1 {name=l25 lab=vref_mid}
C {lab_pin.sym} -80 320 0 1 {name=l26 lab=vdd}
T {hold inverter} 70 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 120 230 0 1 {name=l29 lab=holdb}
C {lab_pin.sym} 120 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l31 lab=holdb}
C {lab_pin.sym} 80 320 0 0 {name=l32 lab=hold}
C {lab_pin.sym} 120 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -20 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 300 -50 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 300 10 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -20 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -50 0 0 {name=l37 lab=vtune}
C {lab_pin.sym} 400 10 0 0 {name=l38 lab=vss}
T {wire loads} 300 -100 0 0 0.2 0.2 {}
C {iopin.sym} 500 -200 0 0 {name=p1 lab=vctrl}
C {opin.sym} 500 -160 0 0 {name=p2 lab=vtune}
C {ipin.sym} 500 -120 0 0 {name=p3 lab=hold}
C {iopin.sym} 500 -80 0 0 {name=p4 lab=vref_mid}
C {iopin.sym} 500 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 0 0 0 {name=p6 lab=vss}
