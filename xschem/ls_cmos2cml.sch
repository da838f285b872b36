v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} 600 -360 0 0 {name=p2 lab=outn}
C {iopin.sym} 600 -320 0 0 {name=p3 lab=nb}
C {iopin.sym} 600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} 600 -240 0 0 {name=p5 lab=vddh}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -580 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -580 200 0 1 {name=l4 lab=vdd}
T {complement for the pair} -560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 170 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -360 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -320 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} -80 200 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 170 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -100 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} -60 230 0 1 {name=l11 lab=e}
C {lab_pin.sym} -60 200 0 1 {name=l12 lab=vss}
T {bases swing 0 to vdd, so the pair switches hard} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=vddh}
C {lab_pin.sym} 160 200 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 200 230 0 1 {name=l15 lab=e}
C {lab_pin.sym} 200 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=Mt l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l17 lab=e}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 460 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l20 lab=vss}
T {80 ua and 4.5 k: the latch swing, edges in about 50 ps} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=Rl w=0.5u l=8.62u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 700 170 0 1 {name=l21 lab=vddh}
C {lab_pin.sym} 700 230 0 1 {name=l22 lab=outn}
C {sg13g2_pr/cap_cpara.sym} -600 420 0 0 {name=Cout model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -600 390 0 1 {name=l23 lab=outn}
C {lab_pin.sym} -600 450 0 1 {name=l24 lab=vss}
