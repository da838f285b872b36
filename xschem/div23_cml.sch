v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clkn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=modinn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=xinn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=pn}
C {opin.sym} 600 -200 0 0 {name=p6 lab=fop}
C {opin.sym} 600 -160 0 0 {name=p7 lab=fon}
C {opin.sym} 600 -120 0 0 {name=p8 lab=modoutp}
C {opin.sym} 600 -80 0 0 {name=p9 lab=modoutn}
C {opin.sym} 600 -40 0 0 {name=p10 lab=xoutp}
C {opin.sym} 600 0 0 0 {name=p11 lab=xoutn}
C {iopin.sym} 600 40 0 0 {name=p12 lab=nb}
C {iopin.sym} 600 80 0 0 {name=p13 lab=vddh}
C {iopin.sym} 600 120 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=Mbias l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -580 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 200 0 1 {name=l4 lab=vss}
T {half of ibias in two units of 5 ua: wide tails keep their headroom at ss and -40 c} -560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 200 0 0 {name=Rrefp w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -340 170 0 1 {name=l5 lab=fop}
C {lab_pin.sym} -340 230 0 1 {name=l6 lab=vref}
T {vref is the common mode of fo, half a swing below vddh at every corner} -300 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 200 0 0 {name=Rrefn w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -80 170 0 1 {name=l7 lab=fon}
C {lab_pin.sym} -80 230 0 1 {name=l8 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 180 200 0 0 {name=Cref model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 180 230 0 1 {name=l10 lab=vddh}
T {150 ff holds vref against base kickback, to vddh so it rides the supply} 220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 200 0 0 {name=Qckp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 170 0 1 {name=l11 lab=vddh}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=clkp}
C {lab_pin.sym} 460 230 0 1 {name=l13 lab=ckp}
C {lab_pin.sym} 460 200 0 1 {name=l14 lab=vss}
T {one vbe down to drive the tail switches} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Qckn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 170 0 1 {name=l15 lab=vddh}
C {lab_pin.sym} 680 200 0 0 {name=l16 lab=clkn}
C {lab_pin.sym} 720 230 0 1 {name=l17 lab=ckn}
C {lab_pin.sym} 720 200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=Mckp l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 390 0 1 {name=l19 lab=ckp}
C {lab_pin.sym} -620 420 0 0 {name=l20 lab=nb}
C {lab_pin.sym} -580 450 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=l22 lab=vss}
T {25 ua here and 25 ua in the 30 k sink pull the switch gates down} -560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 420 0 0 {name=Mckn l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 390 0 1 {name=l23 lab=ckn}
C {lab_pin.sym} -360 420 0 0 {name=l24 lab=nb}
C {lab_pin.sym} -320 450 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -320 420 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} -80 420 0 0 {name=Rp1a w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -80 390 0 1 {name=l27 lab=vddh}
C {lab_pin.sym} -80 450 0 1 {name=l28 lab=q1p}
T {prescaler master, d = nor(fo, sw and p), open while clk low; 150 ua and 2.4 k toggle past 4 ghz at ss} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 420 0 0 {name=Rp1b w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 180 390 0 1 {name=l29 lab=vddh}
C {lab_pin.sym} 180 450 0 1 {name=l30 lab=q1n}
C {sg13g2_pr/npn13G2.sym} 440 420 0 0 {name=Qp1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 390 0 1 {name=l31 lab=q1p}
C {lab_pin.sym} 420 420 0 0 {name=l32 lab=fop}
C {lab_pin.sym} 460 450 0 1 {name=l33 lab=p1_ed}
C {lab_pin.sym} 460 420 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 420 0 0 {name=Qp1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 390 0 1 {name=l35 lab=q1p}
C {lab_pin.sym} 680 420 0 0 {name=l36 lab=ap}
C {lab_pin.sym} 720 450 0 1 {name=l37 lab=p1_ed}
C {lab_pin.sym} 720 420 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 640 0 0 {name=Qp1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 610 0 1 {name=l39 lab=q1n}
C {lab_pin.sym} -620 640 0 0 {name=l40 lab=vref}
C {lab_pin.sym} -580 670 0 1 {name=l41 lab=p1_ed}
C {lab_pin.sym} -580 640 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} -340 640 0 0 {name=Qp1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 610 0 1 {name=l43 lab=q1n}
C {lab_pin.sym} -360 640 0 0 {name=l44 lab=q1p}
C {lab_pin.sym} -320 670 0 1 {name=l45 lab=p1_eh}
C {lab_pin.sym} -320 640 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} -80 640 0 0 {name=Qp1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 610 0 1 {name=l47 lab=q1p}
C {lab_pin.sym} -100 640 0 0 {name=l48 lab=q1n}
C {lab_pin.sym} -60 670 0 1 {name=l49 lab=p1_eh}
C {lab_pin.sym} -60 640 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 640 0 0 {name=Mp1a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 610 0 1 {name=l51 lab=p1_ed}
C {lab_pin.sym} 160 640 0 0 {name=l52 lab=ckn}
C {lab_pin.sym} 200 670 0 1 {name=l53 lab=p1_s}
C {lab_pin.sym} 200 640 0 1 {name=l54 lab=vss}
T {switch width 2 um per 100 ua keeps the tail above 0.25 v} 220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 0 {name=Mp1b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l55 lab=p1_eh}
C {lab_pin.sym} 420 640 0 0 {name=l56 lab=ckp}
C {lab_pin.sym} 460 670 0 1 {name=l57 lab=p1_s}
C {lab_pin.sym} 460 640 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=Mp1c l=0.5u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l59 lab=p1_s}
C {lab_pin.sym} 680 640 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 720 670 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l62 lab=vss}
T {tail, 5 ua a unit} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 860 0 0 {name=Rp2a w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -600 830 0 1 {name=l63 lab=vddh}
C {lab_pin.sym} -600 890 0 1 {name=l64 lab=fop}
T {prescaler slave, open while clk high} -560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 860 0 0 {name=Rp2b w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -340 830 0 1 {name=l65 lab=vddh}
C {lab_pin.sym} -340 890 0 1 {name=l66 lab=fon}
C {sg13g2_pr/npn13G2.sym} -80 860 0 0 {name=Qp2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 830 0 1 {name=l67 lab=fon}
C {lab_pin.sym} -100 860 0 0 {name=l68 lab=q1p}
C {lab_pin.sym} -60 890 0 1 {name=l69 lab=p2_ed}
C {lab_pin.sym} -60 860 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 860 0 0 {name=Qp2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 830 0 1 {name=l71 lab=fop}
C {lab_pin.sym} 160 860 0 0 {name=l72 lab=q1n}
C {lab_pin.sym} 200 890 0 1 {name=l73 lab=p2_ed}
C {lab_pin.sym} 200 860 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 860 0 0 {name=Qp2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 830 0 1 {name=l75 lab=fon}
C {lab_pin.sym} 420 860 0 0 {name=l76 lab=fop}
C {lab_pin.sym} 460 890 0 1 {name=l77 lab=p2_eh}
C {lab_pin.sym} 460 860 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 860 0 0 {name=Qp2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 830 0 1 {name=l79 lab=fop}
C {lab_pin.sym} 680 860 0 0 {name=l80 lab=fon}
C {lab_pin.sym} 720 890 0 1 {name=l81 lab=p2_eh}
C {lab_pin.sym} 720 860 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1080 0 0 {name=Mp2a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1050 0 1 {name=l83 lab=p2_ed}
C {lab_pin.sym} -620 1080 0 0 {name=l84 lab=ckp}
C {lab_pin.sym} -580 1110 0 1 {name=l85 lab=p2_s}
C {lab_pin.sym} -580 1080 0 1 {name=l86 lab=vss}
T {switch width 2 um per 100 ua keeps the tail above 0.25 v} -560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1080 0 0 {name=Mp2b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1050 0 1 {name=l87 lab=p2_eh}
C {lab_pin.sym} -360 1080 0 0 {name=l88 lab=ckn}
C {lab_pin.sym} -320 1110 0 1 {name=l89 lab=p2_s}
C {lab_pin.sym} -320 1080 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1080 0 0 {name=Mp2c l=0.5u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1050 0 1 {name=l91 lab=p2_s}
C {lab_pin.sym} -100 1080 0 0 {name=l92 lab=nb}
C {lab_pin.sym} -60 1110 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -60 1080 0 1 {name=l94 lab=vss}
T {tail, 5 ua a unit} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 1080 0 0 {name=Re1a w=0.5u l=8.485u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 180 1050 0 1 {name=l95 lab=vddh}
C {lab_pin.sym} 180 1110 0 1 {name=l96 lab=modoutp}
T {end of cycle, d = modin and fo; 80 ua and 4.5 k, a full period to settle} 220 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 1080 0 0 {name=Re1b w=0.5u l=8.485u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 440 1050 0 1 {name=l97 lab=vddh}
C {lab_pin.sym} 440 1110 0 1 {name=l98 lab=modoutn}
C {sg13g2_pr/npn13G2.sym} 700 1080 0 0 {name=Qe1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1050 0 1 {name=l99 lab=modoutp}
C {lab_pin.sym} 680 1080 0 0 {name=l100 lab=modinn}
C {lab_pin.sym} 720 1110 0 1 {name=l101 lab=e1_ed}
C {lab_pin.sym} 720 1080 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 1300 0 0 {name=Qe1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 1270 0 1 {name=l103 lab=modoutp}
C {lab_pin.sym} -620 1300 0 0 {name=l104 lab=fon}
C {lab_pin.sym} -580 1330 0 1 {name=l105 lab=e1_ed}
C {lab_pin.sym} -580 1300 0 1 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} -340 1300 0 0 {name=Qe1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 1270 0 1 {name=l107 lab=modoutn}
C {lab_pin.sym} -360 1300 0 0 {name=l108 lab=vref}
C {lab_pin.sym} -320 1330 0 1 {name=l109 lab=e1_ed}
C {lab_pin.sym} -320 1300 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} -80 1300 0 0 {name=Qe1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 1270 0 1 {name=l111 lab=modoutn}
C {lab_pin.sym} -100 1300 0 0 {name=l112 lab=modoutp}
C {lab_pin.sym} -60 1330 0 1 {name=l113 lab=e1_eh}
C {lab_pin.sym} -60 1300 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1300 0 0 {name=Qe1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1270 0 1 {name=l115 lab=modoutp}
C {lab_pin.sym} 160 1300 0 0 {name=l116 lab=modoutn}
C {lab_pin.sym} 200 1330 0 1 {name=l117 lab=e1_eh}
C {lab_pin.sym} 200 1300 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 0 {name=Me1a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l119 lab=e1_ed}
C {lab_pin.sym} 420 1300 0 0 {name=l120 lab=ckn}
C {lab_pin.sym} 460 1330 0 1 {name=l121 lab=e1_s}
C {lab_pin.sym} 460 1300 0 1 {name=l122 lab=vss}
T {switch width 2 um per 100 ua keeps the tail above 0.25 v} 480 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=Me1b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l123 lab=e1_eh}
C {lab_pin.sym} 680 1300 0 0 {name=l124 lab=ckp}
C {lab_pin.sym} 720 1330 0 1 {name=l125 lab=e1_s}
C {lab_pin.sym} 720 1300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1520 0 0 {name=Me1c l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1490 0 1 {name=l127 lab=e1_s}
C {lab_pin.sym} -620 1520 0 0 {name=l128 lab=nb}
C {lab_pin.sym} -580 1550 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -580 1520 0 1 {name=l130 lab=vss}
T {tail, 5 ua a unit} -560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 1520 0 0 {name=Re2a w=0.5u l=8.485u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -340 1490 0 1 {name=l131 lab=vddh}
C {lab_pin.sym} -340 1550 0 1 {name=l132 lab=swp}
T {swallow, d = modout} -300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 1520 0 0 {name=Re2b w=0.5u l=8.485u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -80 1490 0 1 {name=l133 lab=vddh}
C {lab_pin.sym} -80 1550 0 1 {name=l134 lab=swn}
C {sg13g2_pr/npn13G2.sym} 180 1520 0 0 {name=Qe2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1490 0 1 {name=l135 lab=swp}
C {lab_pin.sym} 160 1520 0 0 {name=l136 lab=modoutn}
C {lab_pin.sym} 200 1550 0 1 {name=l137 lab=e2_ed}
C {lab_pin.sym} 200 1520 0 1 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 1520 0 0 {name=Qe2r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1490 0 1 {name=l143 lab=swn}
C {lab_pin.sym} 680 1520 0 0 {name=l144 lab=vref}
C {lab_pin.sym} 720 1550 0 1 {name=l145 lab=e2_ed}
C {lab_pin.sym} 720 1520 0 1 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 1740 0 0 {name=Qe2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 1710 0 1 {name=l147 lab=swn}
C {lab_pin.sym} -620 1740 0 0 {name=l148 lab=swp}
C {lab_pin.sym} -580 1770 0 1 {name=l149 lab=e2_eh}
C {lab_pin.sym} -580 1740 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} -340 1740 0 0 {name=Qe2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 1710 0 1 {name=l151 lab=swp}
C {lab_pin.sym} -360 1740 0 0 {name=l152 lab=swn}
C {lab_pin.sym} -320 1770 0 1 {name=l153 lab=e2_eh}
C {lab_pin.sym} -320 1740 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1740 0 0 {name=Me2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1710 0 1 {name=l155 lab=e2_ed}
C {lab_pin.sym} -100 1740 0 0 {name=l156 lab=ckp}
C {lab_pin.sym} -60 1770 0 1 {name=l157 lab=e2_s}
C {lab_pin.sym} -60 1740 0 1 {name=l158 lab=vss}
T {switch width 2 um per 100 ua keeps the tail above 0.25 v} -40 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1740 0 0 {name=Me2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1710 0 1 {name=l159 lab=e2_eh}
C {lab_pin.sym} 160 1740 0 0 {name=l160 lab=ckn}
C {lab_pin.sym} 200 1770 0 1 {name=l161 lab=e2_s}
C {lab_pin.sym} 200 1740 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1740 0 0 {name=Me2c l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1710 0 1 {name=l163 lab=e2_s}
C {lab_pin.sym} 420 1740 0 0 {name=l164 lab=nb}
C {lab_pin.sym} 460 1770 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 460 1740 0 1 {name=l166 lab=vss}
T {tail, 5 ua a unit} 480 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1740 0 0 {name=Rxa w=0.5u l=2.199u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 700 1710 0 1 {name=l167 lab=vddh}
C {lab_pin.sym} 700 1770 0 1 {name=l168 lab=xoutp}
T {early modulus copy, d = xin and fo; 300 ua and 1.2 k drive modp about 90 ps after clk falls} 740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 1960 0 0 {name=Rxb w=0.5u l=2.199u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -600 1930 0 1 {name=l169 lab=vddh}
C {lab_pin.sym} -600 1990 0 1 {name=l170 lab=xoutn}
C {sg13g2_pr/npn13G2.sym} -340 1960 0 0 {name=Qxa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 1930 0 1 {name=l171 lab=xoutp}
C {lab_pin.sym} -360 1960 0 0 {name=l172 lab=xinn}
C {lab_pin.sym} -320 1990 0 1 {name=l173 lab=x_ed}
C {lab_pin.sym} -320 1960 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} -80 1960 0 0 {name=Qxb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 1930 0 1 {name=l175 lab=xoutp}
C {lab_pin.sym} -100 1960 0 0 {name=l176 lab=fon}
C {lab_pin.sym} -60 1990 0 1 {name=l177 lab=x_ed}
C {lab_pin.sym} -60 1960 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1960 0 0 {name=Qxr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1930 0 1 {name=l179 lab=xoutn}
C {lab_pin.sym} 160 1960 0 0 {name=l180 lab=vref}
C {lab_pin.sym} 200 1990 0 1 {name=l181 lab=x_ed}
C {lab_pin.sym} 200 1960 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1960 0 0 {name=Qxc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 1930 0 1 {name=l183 lab=xoutn}
C {lab_pin.sym} 420 1960 0 0 {name=l184 lab=xoutp}
C {lab_pin.sym} 460 1990 0 1 {name=l185 lab=x_eh}
C {lab_pin.sym} 460 1960 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 1960 0 0 {name=Qxd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1930 0 1 {name=l187 lab=xoutp}
C {lab_pin.sym} 680 1960 0 0 {name=l188 lab=xoutn}
C {lab_pin.sym} 720 1990 0 1 {name=l189 lab=x_eh}
C {lab_pin.sym} 720 1960 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2180 0 0 {name=Mxa l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 2150 0 1 {name=l191 lab=x_ed}
C {lab_pin.sym} -620 2180 0 0 {name=l192 lab=ckn}
C {lab_pin.sym} -580 2210 0 1 {name=l193 lab=x_s}
C {lab_pin.sym} -580 2180 0 1 {name=l194 lab=vss}
T {switch width 2 um per 100 ua keeps the tail above 0.25 v} -560 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 2180 0 0 {name=Mxb l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 2150 0 1 {name=l195 lab=x_eh}
C {lab_pin.sym} -360 2180 0 0 {name=l196 lab=ckp}
C {lab_pin.sym} -320 2210 0 1 {name=l197 lab=x_s}
C {lab_pin.sym} -320 2180 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2180 0 0 {name=Mxc l=0.5u w=1u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 2150 0 1 {name=l199 lab=x_s}
C {lab_pin.sym} -100 2180 0 0 {name=l200 lab=nb}
C {lab_pin.sym} -60 2210 0 1 {name=l201 lab=vss}
C {lab_pin.sym} -60 2180 0 1 {name=l202 lab=vss}
T {tail, 5 ua a unit} -40 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 180 2180 0 0 {name=Cckp model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 180 2150 0 1 {name=l203 lab=ckp}
C {lab_pin.sym} 180 2210 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2180 0 0 {name=Cckn model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 440 2150 0 1 {name=l205 lab=ckn}
C {lab_pin.sym} 440 2210 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 2180 0 0 {name=Cfop model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 2150 0 1 {name=l207 lab=fop}
C {lab_pin.sym} 700 2210 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 2400 0 0 {name=Cfon model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -600 2370 0 1 {name=l209 lab=fon}
C {lab_pin.sym} -600 2430 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 2400 0 0 {name=Cxoutp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -340 2370 0 1 {name=l211 lab=xoutp}
C {lab_pin.sym} -340 2430 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 2400 0 0 {name=Cxoutn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -80 2370 0 1 {name=l213 lab=xoutn}
C {lab_pin.sym} -80 2430 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 2400 0 0 {name=Cmodoutp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 180 2370 0 1 {name=l215 lab=modoutp}
C {lab_pin.sym} 180 2430 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2400 0 0 {name=Cmodoutn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l217 lab=modoutn}
C {lab_pin.sym} 440 2430 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 2400 0 0 {name=Cq1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 2370 0 1 {name=l219 lab=q1p}
C {lab_pin.sym} 700 2430 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 2620 0 0 {name=Cq1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 2590 0 1 {name=l221 lab=q1n}
C {lab_pin.sym} -600 2650 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 2620 0 0 {name=Cswp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -340 2590 0 1 {name=l223 lab=swp}
C {lab_pin.sym} -340 2650 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 2620 0 0 {name=Cvref model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -80 2590 0 1 {name=l225 lab=vref}
C {lab_pin.sym} -80 2650 0 1 {name=l226 lab=vss}
C {sg13g2_pr/rppd.sym} 0 3020 0 0 {name=Rckp w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 0 2990 0 1 {name=l227 lab=ckp}
C {lab_pin.sym} 0 3050 0 1 {name=l228 lab=vss}
T {30 k always-on follower sink: with no bias the switch gates stay near 1.2 v at 1.89 v} 60 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3020 0 0 {name=Rckn w=0.5u l=58.11u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 700 2990 0 1 {name=l229 lab=ckn}
C {lab_pin.sym} 700 3050 0 1 {name=l230 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 3020 0 0 {name=Rtp1 w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 1400 2990 0 1 {name=l231 lab=p1_s}
C {lab_pin.sym} 1400 3050 0 1 {name=l232 lab=vss}
T {20 k trickle: with no bias the emitter nodes stay under 1.3 v} 1460 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3020 0 0 {name=Rtp2 w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 2100 2990 0 1 {name=l233 lab=p2_s}
C {lab_pin.sym} 2100 3050 0 1 {name=l234 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 3020 0 0 {name=Rte1 w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 2800 2990 0 1 {name=l235 lab=e1_s}
C {lab_pin.sym} 2800 3050 0 1 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} 3500 3020 0 0 {name=Rte2 w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 3500 2990 0 1 {name=l237 lab=e2_s}
C {lab_pin.sym} 3500 3050 0 1 {name=l238 lab=vss}
C {sg13g2_pr/rppd.sym} 4200 3020 0 0 {name=Rtx w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 4200 2990 0 1 {name=l239 lab=x_s}
C {lab_pin.sym} 4200 3050 0 1 {name=l240 lab=vss}
T {ratio gate, a = sw and p: p is taken when the master closes, one clk period after the swallow latch would, so the ratio written from lag still acts on its own cycle} -600 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 3300 0 0 {name=Rga w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -600 3270 0 1 {name=l241 lab=vddh}
C {lab_pin.sym} -600 3330 0 1 {name=l242 lab=an}
C {sg13g2_pr/rppd.sym} -340 3300 0 0 {name=Rgb w=0.5u l=4.398u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} -340 3270 0 1 {name=l243 lab=vddh}
C {lab_pin.sym} -340 3330 0 1 {name=l244 lab=ap}
C {sg13g2_pr/npn13G2.sym} -80 3300 0 0 {name=Qga model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 3270 0 1 {name=l245 lab=ap}
C {lab_pin.sym} -100 3300 0 0 {name=l246 lab=swn}
C {lab_pin.sym} -60 3330 0 1 {name=l247 lab=g_e}
C {lab_pin.sym} -60 3300 0 1 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 3300 0 0 {name=Qgb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 3270 0 1 {name=l249 lab=ap}
C {lab_pin.sym} 160 3300 0 0 {name=l250 lab=pn}
C {lab_pin.sym} 200 3330 0 1 {name=l251 lab=g_e}
C {lab_pin.sym} 200 3300 0 1 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 3300 0 0 {name=Qgr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 3270 0 1 {name=l253 lab=an}
C {lab_pin.sym} 420 3300 0 0 {name=l254 lab=vref}
C {lab_pin.sym} 460 3330 0 1 {name=l255 lab=g_e}
C {lab_pin.sym} 460 3300 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3300 0 0 {name=Mgc l=0.5u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3270 0 1 {name=l257 lab=g_e}
C {lab_pin.sym} 680 3300 0 0 {name=l258 lab=nb}
C {lab_pin.sym} 720 3330 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 720 3300 0 1 {name=l260 lab=vss}
C {sg13g2_pr/rppd.sym} 960 3300 0 0 {name=Rtg w=0.5u l=38.7u m=1 model=rppd body=sub! spiceprefix=X b=0}
C {lab_pin.sym} 960 3270 0 1 {name=l261 lab=g_e}
C {lab_pin.sym} 960 3330 0 1 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 3300 0 0 {name=Cap model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l263 lab=ap}
C {lab_pin.sym} 1220 3330 0 1 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 3300 0 0 {name=Can model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1480 3270 0 1 {name=l265 lab=an}
C {lab_pin.sym} 1480 3330 0 1 {name=l266 lab=vss}
