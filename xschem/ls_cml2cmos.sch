v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} 600 -320 0 0 {name=p3 lab=out}
C {iopin.sym} 600 -280 0 0 {name=p4 lab=nb}
C {iopin.sym} 600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=vddh}
C {iopin.sym} 600 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 200 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 170 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -580 230 0 1 {name=l3 lab=sp}
C {lab_pin.sym} -580 200 0 1 {name=l4 lab=vss}
T {followers bring the pair near 0.8 v} -560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -340 200 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 170 0 1 {name=l5 lab=vddh}
C {lab_pin.sym} -360 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -320 230 0 1 {name=l7 lab=sn}
C {lab_pin.sym} -320 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=Mda l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l17 lab=mx}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 460 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 460 200 0 1 {name=l20 lab=vss}
T {thin oxide pair on the shifted levels} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mdb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=amp}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=Mdt l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 390 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -620 420 0 0 {name=l26 lab=nb}
C {lab_pin.sym} -580 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=l28 lab=vss}
T {40 ua slews the inverter input fast enough for 925 mhz} -560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 420 0 0 {name=Mla l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 450 0 1 {name=l29 lab=mx}
C {lab_pin.sym} -360 420 0 0 {name=l30 lab=mx}
C {lab_pin.sym} -320 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -320 420 0 1 {name=l32 lab=vdd}
T {mirror load on vdd} -300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 420 0 0 {name=Mlb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 450 0 1 {name=l33 lab=amp}
C {lab_pin.sym} -100 420 0 0 {name=l34 lab=mx}
C {lab_pin.sym} -60 390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -60 420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 420 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 450 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 160 420 0 0 {name=l38 lab=amp}
C {lab_pin.sym} 200 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 200 420 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 420 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 390 0 1 {name=l41 lab=outb}
C {lab_pin.sym} 420 420 0 0 {name=l42 lab=amp}
C {lab_pin.sym} 460 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 420 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=Mi2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l45 lab=out}
C {lab_pin.sym} 680 420 0 0 {name=l46 lab=outb}
C {lab_pin.sym} 720 390 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l48 lab=vdd}
T {drives the clock of the first cmos cell} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 640 0 0 {name=Mi2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 610 0 1 {name=l49 lab=out}
C {lab_pin.sym} -620 640 0 0 {name=l50 lab=outb}
C {lab_pin.sym} -580 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -580 640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 640 0 0 {name=Csp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -340 610 0 1 {name=l53 lab=sp}
C {lab_pin.sym} -340 670 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 640 0 0 {name=Csn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -80 610 0 1 {name=l55 lab=sn}
C {lab_pin.sym} -80 670 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 640 0 0 {name=Cout model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 610 0 1 {name=l57 lab=out}
C {lab_pin.sym} 180 670 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rfp w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 0 1010 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 0 1070 0 1 {name=l60 lab=vss}
T {30 k follower sinks, on without bias: the pair gates stay near 1.2 v at 1.89 v} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1040 0 0 {name=Rfn w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 700 1010 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 700 1070 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 1040 0 0 {name=Rtail w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 1400 1010 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1400 1070 0 1 {name=l64 lab=vss}
T {20 k trickle on the tail} 1460 1090 0 0 0.2 0.2 {}
