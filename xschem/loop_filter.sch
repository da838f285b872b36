v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r1 in two halves of 2.35 kohm, 4.7 kohm in all, zero at 0.36 mhz with c1} -330 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -310 0 0 {name=R1 w=2e-6 l=18e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -340 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -300 -280 0 0 {name=l1201 lab=r1mid}
T {the half next to c1, shorted by the boost switch} -330 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -160 0 0 {name=R4 w=2e-6 l=18e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -190 0 0 {name=l1202 lab=r1mid}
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
C {ipin.sym} 500 40 0 0 {name=p7 lab=boost}
T {hold drivers, off while hold is low} -330 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 520 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} -320 520 0 0 {name=l1002 lab=holdb}
C {lab_pin.sym} -280 550 0 1 {name=l1003 lab=rtop}
C {lab_pin.sym} -280 520 0 1 {name=l1004 lab=vdd}
T {reference, about 50 ua} -130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 520 0 0 {name=R2 w=1e-6 l=56e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 490 0 0 {name=l1005 lab=rtop}
C {lab_pin.sym} -100 550 0 0 {name=l1006 lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l1007 lab=nref}
C {lab_pin.sym} 80 520 0 0 {name=l1008 lab=nref}
C {lab_pin.sym} 120 550 0 1 {name=l1009 lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l1010 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l1011 lab=nref}
C {lab_pin.sym} 280 520 0 0 {name=l1012 lab=holdb}
C {lab_pin.sym} 320 550 0 1 {name=l1013 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l1014 lab=vss}
T {c1 driver, its output pair is the c1 switch (about 16 ohm at tt, 24 ohm at ss)} -330 590 0 0 0.2 0.2 {}
T {0.7 ma tail} -330 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=M10 l=0.5u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 690 0 1 {name=l1015 lab=ztail}
C {lab_pin.sym} -320 720 0 0 {name=l1016 lab=nref}
C {lab_pin.sym} -280 750 0 1 {name=l1017 lab=vss}
C {lab_pin.sym} -280 720 0 1 {name=l1018 lab=vss}
T {wide, for gm near weak inversion at mid window} -130 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 720 0 0 {name=M11 l=0.2u w=84u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 690 0 1 {name=l1019 lab=za}
C {lab_pin.sym} -120 720 0 0 {name=l1020 lab=vref_mid}
C {lab_pin.sym} -80 750 0 1 {name=l1021 lab=ztail}
C {lab_pin.sym} -80 720 0 1 {name=l1022 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=M12 l=0.2u w=84u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l1023 lab=zb}
C {lab_pin.sym} 80 720 0 0 {name=l1024 lab=zero}
C {lab_pin.sym} 120 750 0 1 {name=l1025 lab=ztail}
C {lab_pin.sym} 120 720 0 1 {name=l1026 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=M13 l=0.2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l1027 lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l1028 lab=za}
C {lab_pin.sym} 320 750 0 1 {name=l1029 lab=za}
C {lab_pin.sym} 320 720 0 1 {name=l1030 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=M14 l=0.2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l1031 lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l1032 lab=zb}
C {lab_pin.sym} 520 750 0 1 {name=l1033 lab=zb}
C {lab_pin.sym} 520 720 0 1 {name=l1034 lab=vdd}
T {15 x, about 10 ma of slew into c1, l=0.2 for low leakage when off} 670 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=M15 l=0.2u w=225u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l1035 lab=vdd}
C {lab_pin.sym} 680 720 0 0 {name=l1036 lab=za}
C {lab_pin.sym} 720 750 0 1 {name=l1037 lab=zero}
C {lab_pin.sym} 720 720 0 1 {name=l1038 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=M16 l=0.2u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l1039 lab=vdd}
C {lab_pin.sym} 880 720 0 0 {name=l1040 lab=zb}
C {lab_pin.sym} 920 750 0 1 {name=l1041 lab=zn}
C {lab_pin.sym} 920 720 0 1 {name=l1042 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=M17 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l1043 lab=zn}
C {lab_pin.sym} 1080 720 0 0 {name=l1044 lab=zn}
C {lab_pin.sym} 1120 750 0 1 {name=l1045 lab=vss}
C {lab_pin.sym} 1120 720 0 1 {name=l1046 lab=vss}
T {2 x then 8 x, 16 against 15 fingers nulls the offset, short gate for low leakage when off} 1270 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=M18 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l1047 lab=zero}
C {lab_pin.sym} 1280 720 0 0 {name=l1048 lab=zn}
C {lab_pin.sym} 1320 750 0 1 {name=l1049 lab=vss}
C {lab_pin.sym} 1320 720 0 1 {name=l1050 lab=vss}
T {gate clamps, the p clamps are the stronger so both halves stop together} 1470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l1051 lab=vdd}
C {lab_pin.sym} 1480 720 0 0 {name=l1052 lab=hold}
C {lab_pin.sym} 1520 750 0 1 {name=l1053 lab=za}
C {lab_pin.sym} 1520 720 0 1 {name=l1054 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 720 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 690 0 1 {name=l1055 lab=vdd}
C {lab_pin.sym} 1680 720 0 0 {name=l1056 lab=hold}
C {lab_pin.sym} 1720 750 0 1 {name=l1057 lab=zb}
C {lab_pin.sym} 1720 720 0 1 {name=l1058 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 720 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 690 0 1 {name=l1059 lab=zn}
C {lab_pin.sym} 1880 720 0 0 {name=l1060 lab=holdb}
C {lab_pin.sym} 1920 750 0 1 {name=l1061 lab=vss}
C {lab_pin.sym} 1920 720 0 1 {name=l1062 lab=vss}
T {vctrl driver, 5 x mirrors, 0.5 ma of slew for about 4 pf} -330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 970 0 0 {name=M22 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 940 0 1 {name=l1063 lab=vtail}
C {lab_pin.sym} -320 970 0 0 {name=l1064 lab=nref}
C {lab_pin.sym} -280 1000 0 1 {name=l1065 lab=vss}
C {lab_pin.sym} -280 970 0 1 {name=l1066 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 970 0 0 {name=M23 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 940 0 1 {name=l1067 lab=va}
C {lab_pin.sym} -120 970 0 0 {name=l1068 lab=vref_mid}
C {lab_pin.sym} -80 1000 0 1 {name=l1069 lab=vtail}
C {lab_pin.sym} -80 970 0 1 {name=l1070 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 970 0 0 {name=M24 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 940 0 1 {name=l1071 lab=vb}
C {lab_pin.sym} 80 970 0 0 {name=l1072 lab=vctrl}
C {lab_pin.sym} 120 1000 0 1 {name=l1073 lab=vtail}
C {lab_pin.sym} 120 970 0 1 {name=l1074 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 970 0 0 {name=M25 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 940 0 1 {name=l1075 lab=vdd}
C {lab_pin.sym} 280 970 0 0 {name=l1076 lab=va}
C {lab_pin.sym} 320 1000 0 1 {name=l1077 lab=va}
C {lab_pin.sym} 320 970 0 1 {name=l1078 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 970 0 0 {name=M26 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 940 0 1 {name=l1079 lab=vdd}
C {lab_pin.sym} 480 970 0 0 {name=l1080 lab=vb}
C {lab_pin.sym} 520 1000 0 1 {name=l1081 lab=vb}
C {lab_pin.sym} 520 970 0 1 {name=l1082 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 970 0 0 {name=M27 l=0.2u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 940 0 1 {name=l1083 lab=vdd}
C {lab_pin.sym} 680 970 0 0 {name=l1084 lab=va}
C {lab_pin.sym} 720 1000 0 1 {name=l1085 lab=vctrl}
C {lab_pin.sym} 720 970 0 1 {name=l1086 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 970 0 0 {name=M28 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 940 0 1 {name=l1087 lab=vdd}
C {lab_pin.sym} 880 970 0 0 {name=l1088 lab=vb}
C {lab_pin.sym} 920 1000 0 1 {name=l1089 lab=vn}
C {lab_pin.sym} 920 970 0 1 {name=l1090 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 970 0 0 {name=M29 l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 940 0 1 {name=l1091 lab=vn}
C {lab_pin.sym} 1080 970 0 0 {name=l1092 lab=vn}
C {lab_pin.sym} 1120 1000 0 1 {name=l1093 lab=vss}
C {lab_pin.sym} 1120 970 0 1 {name=l1094 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 970 0 0 {name=M30 l=0.2u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 940 0 1 {name=l1095 lab=vctrl}
C {lab_pin.sym} 1280 970 0 0 {name=l1096 lab=vn}
C {lab_pin.sym} 1320 1000 0 1 {name=l1097 lab=vss}
C {lab_pin.sym} 1320 970 0 1 {name=l1098 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 970 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 940 0 1 {name=l1099 lab=vdd}
C {lab_pin.sym} 1480 970 0 0 {name=l1100 lab=hold}
C {lab_pin.sym} 1520 1000 0 1 {name=l1101 lab=va}
C {lab_pin.sym} 1520 970 0 1 {name=l1102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 970 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 940 0 1 {name=l1103 lab=vdd}
C {lab_pin.sym} 1680 970 0 0 {name=l1104 lab=hold}
C {lab_pin.sym} 1720 1000 0 1 {name=l1105 lab=vb}
C {lab_pin.sym} 1720 970 0 1 {name=l1106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 970 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 940 0 1 {name=l1107 lab=vn}
C {lab_pin.sym} 1880 970 0 0 {name=l1108 lab=holdb}
C {lab_pin.sym} 1920 1000 0 1 {name=l1109 lab=vss}
C {lab_pin.sym} 1920 970 0 1 {name=l1110 lab=vss}
T {boost inverter} -330 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1160 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1130 0 1 {name=l1210 lab=vdd}
C {lab_pin.sym} -320 1160 0 0 {name=l1211 lab=boost}
C {lab_pin.sym} -280 1190 0 1 {name=l1212 lab=boostb}
C {lab_pin.sym} -280 1160 0 1 {name=l1213 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1160 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1130 0 1 {name=l1214 lab=boostb}
C {lab_pin.sym} -120 1160 0 0 {name=l1215 lab=boost}
C {lab_pin.sym} -80 1190 0 1 {name=l1216 lab=vss}
C {lab_pin.sym} -80 1160 0 1 {name=l1217 lab=vss}
T {gate ramps of about 12 ns, 3 um p against 0.6 um n so that both gates ramp together and the overlap charges cancel} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=M36 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1130 0 1 {name=l1218 lab=vdd}
C {lab_pin.sym} 80 1160 0 0 {name=l1219 lab=boostb}
C {lab_pin.sym} 120 1190 0 1 {name=l1220 lab=ngate}
C {lab_pin.sym} 120 1160 0 1 {name=l1221 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=M37 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l1222 lab=ngate}
C {lab_pin.sym} 280 1160 0 0 {name=l1223 lab=boostb}
C {lab_pin.sym} 320 1190 0 1 {name=l1224 lab=vss}
C {lab_pin.sym} 320 1160 0 1 {name=l1225 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=M38 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l1226 lab=vdd}
C {lab_pin.sym} 480 1160 0 0 {name=l1227 lab=boost}
C {lab_pin.sym} 520 1190 0 1 {name=l1228 lab=pgate}
C {lab_pin.sym} 520 1160 0 1 {name=l1229 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=M39 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l1230 lab=pgate}
C {lab_pin.sym} 680 1160 0 0 {name=l1231 lab=boost}
C {lab_pin.sym} 720 1190 0 1 {name=l1232 lab=vss}
C {lab_pin.sym} 720 1160 0 1 {name=l1233 lab=vss}
T {boost switch, 200 um each for under 100 ohm against 2.35 kohm mid window at ss, -40 c and 1.14 v} -330 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1400 0 0 {name=M40 l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1370 0 1 {name=l1234 lab=r1mid}
C {lab_pin.sym} -320 1400 0 0 {name=l1235 lab=ngate}
C {lab_pin.sym} -280 1430 0 1 {name=l1236 lab=zero}
C {lab_pin.sym} -280 1400 0 1 {name=l1237 lab=vss}
T {well on c1's node, which takes the body effect off mid window} -130 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1400 0 0 {name=M41 l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1370 0 1 {name=l1238 lab=zero}
C {lab_pin.sym} -120 1400 0 0 {name=l1239 lab=pgate}
C {lab_pin.sym} -80 1430 0 1 {name=l1240 lab=r1mid}
C {lab_pin.sym} -80 1400 0 1 {name=l1241 lab=zero}
T {dummies, on while the switch is off, half on c1's node and half on the middle, so that each side takes its channel charge back at every voltage of the window} 170 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M42 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l1300 lab=zero}
C {lab_pin.sym} 280 1400 0 0 {name=l1301 lab=pgate}
C {lab_pin.sym} 320 1430 0 1 {name=l1302 lab=zero}
C {lab_pin.sym} 320 1400 0 1 {name=l1303 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=M43 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l1304 lab=zero}
C {lab_pin.sym} 480 1400 0 0 {name=l1305 lab=ngate}
C {lab_pin.sym} 520 1430 0 1 {name=l1306 lab=zero}
C {lab_pin.sym} 520 1400 0 1 {name=l1307 lab=zero}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=M44 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l1400 lab=r1mid}
C {lab_pin.sym} 680 1400 0 0 {name=l1401 lab=pgate}
C {lab_pin.sym} 720 1430 0 1 {name=l1402 lab=r1mid}
C {lab_pin.sym} 720 1400 0 1 {name=l1403 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M45 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l1404 lab=r1mid}
C {lab_pin.sym} 880 1400 0 0 {name=l1405 lab=ngate}
C {lab_pin.sym} 920 1430 0 1 {name=l1406 lab=r1mid}
C {lab_pin.sym} 920 1400 0 1 {name=l1407 lab=zero}
