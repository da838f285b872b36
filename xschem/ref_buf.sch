v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {light load on the reference line} 45 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {drives four pfd inputs and the fanout wire} 45 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l18 lab=vss}
T {star wire to the four pfds, equal lengths} 345 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 160 0 0 {name=C2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 300 190 0 1 {name=l20 lab=vss}
