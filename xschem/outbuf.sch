v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=clk_out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLP w=1u l=8.2u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l34 lab=ap}
T {2.2k: 550 to 650 mv swing, the pair ends in triode; sharp edges for the inverters} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RLN w=1u l=8.2u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 330 0 1 {name=l36 lab=an}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=CWAP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l41 lab=ap}
C {lab_pin.sym} 2800 330 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 300 0 0 {name=CWAN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 270 0 1 {name=l43 lab=an}
C {lab_pin.sym} 3500 330 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 300 0 0 {name=CCP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 270 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 4200 330 0 1 {name=l46 lab=xp}
T {50 ff coupling} 4260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 300 0 0 {name=RFP w=0.5u l=78u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 270 0 1 {name=l47 lab=yp}
C {lab_pin.sym} 4900 330 0 1 {name=l48 lab=xp}
T {40k self bias: the input sits at the trip point} 4960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MAPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=yp}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {first stage, the chain keeps its p/n ratio} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MAPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l53 lab=yp}
C {lab_pin.sym} 680 600 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 720 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CWXP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 1400 630 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CWYP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l59 lab=yp}
C {lab_pin.sym} 2100 630 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CCN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l61 lab=an}
C {lab_pin.sym} 2800 630 0 1 {name=l62 lab=xn}
C {sg13g2_pr/rppd.sym} 3500 600 0 0 {name=RFN w=0.5u l=78u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 570 0 1 {name=l63 lab=yn}
C {lab_pin.sym} 3500 630 0 1 {name=l64 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=MANN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l65 lab=yn}
C {lab_pin.sym} 4180 600 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 4220 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 4220 600 0 1 {name=l68 lab=vss}
T {replica: both cml outputs see the same load} 4260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=MANP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 630 0 1 {name=l69 lab=yn}
C {lab_pin.sym} 4880 600 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 4920 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 4920 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CWXN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 0 930 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CWYN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l75 lab=yn}
C {lab_pin.sym} 700 930 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MBNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l77 lab=zn}
C {lab_pin.sym} 1380 900 0 0 {name=l78 lab=yn}
C {lab_pin.sym} 1420 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MBNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l81 lab=zn}
C {lab_pin.sym} 2080 900 0 0 {name=l82 lab=yn}
C {lab_pin.sym} 2120 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2120 900 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2800 900 0 0 {name=CWZN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l85 lab=zn}
C {lab_pin.sym} 2800 930 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MBPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l87 lab=zp}
C {lab_pin.sym} 3480 900 0 0 {name=l88 lab=yp}
C {lab_pin.sym} 3520 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 3520 900 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MBPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 1 {name=l91 lab=zp}
C {lab_pin.sym} 4180 900 0 0 {name=l92 lab=yp}
C {lab_pin.sym} 4220 870 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4220 900 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 900 0 0 {name=MCN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 870 0 1 {name=l95 lab=wp}
C {lab_pin.sym} 4880 900 0 0 {name=l96 lab=zp}
C {lab_pin.sym} 4920 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4920 900 0 1 {name=l98 lab=vss}
T {taper of 2 toward the load} 4960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MCP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=wp}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=zp}
C {lab_pin.sym} 20 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MDN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l103 lab=clk_out}
C {lab_pin.sym} 680 1200 0 0 {name=l104 lab=wp}
C {lab_pin.sym} 720 1230 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l106 lab=vss}
T {drives 100 ff of tile load at 3 ghz} 760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MDP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l107 lab=clk_out}
C {lab_pin.sym} 1380 1200 0 0 {name=l108 lab=wp}
C {lab_pin.sym} 1420 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 1200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWZP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l111 lab=zp}
C {lab_pin.sym} 2100 1230 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=CWWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 1 {name=l113 lab=wp}
C {lab_pin.sym} 2800 1230 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 1200 0 0 {name=CO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 1 {name=l115 lab=clk_out}
C {lab_pin.sym} 3500 1230 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l117 lab=ibias}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 20 1630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l120 lab=vss}
T {bias unit, 20 ua; thick oxide, so the tail may rise toward vddh} 60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=MP1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l121 lab=an}
C {lab_pin.sym} 680 1600 0 0 {name=l122 lab=inp}
C {lab_pin.sym} 720 1630 0 1 {name=l123 lab=cs}
C {lab_pin.sym} 720 1600 0 1 {name=l124 lab=vss}
T {thick-oxide pair on the ring's own levels: no follower shift, so the tail keeps its headroom} 760 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MP2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l125 lab=ap}
C {lab_pin.sym} 1380 1600 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 1420 1630 0 1 {name=l127 lab=cs}
C {lab_pin.sym} 1420 1600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=MT l=1u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l129 lab=cs}
C {lab_pin.sym} 2080 1600 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 2120 1630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2120 1600 0 1 {name=l132 lab=vss}
T {400 ua: twenty bias units} 2160 1650 0 0 0.2 0.2 {}
