v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in0p}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=in0n}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=in1p}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=in1n}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=in2p}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=in2n}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=in3p}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=in3n}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=ref}
C {opin.sym} -600 -40 0 0 {name=p10 lab=phase0}
C {opin.sym} -600 0 0 0 {name=p11 lab=phase1}
C {opin.sym} -600 40 0 0 {name=p12 lab=phase2}
C {opin.sym} -600 80 0 0 {name=p13 lab=phase3}
C {iopin.sym} -600 120 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Md1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=ld1pa lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=ld1pb lab=ref}
C {lab_pin.sym} 20 -870 0 1 {name=ld1pc lab=dly1}
C {lab_pin.sym} 20 -900 0 1 {name=ld1pd lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=Md1n l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=ld1na lab=dly1}
C {lab_pin.sym} 180 -900 0 0 {name=ld1nb lab=ref}
C {lab_pin.sym} 220 -870 0 1 {name=ld1nc lab=vss}
C {lab_pin.sym} 220 -900 0 1 {name=ld1nd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Md2p l=0.7u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=ld2pa lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=ld2pb lab=dly1}
C {lab_pin.sym} 420 -870 0 1 {name=ld2pc lab=dly2}
C {lab_pin.sym} 420 -900 0 1 {name=ld2pd lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=ld2na lab=dly2}
C {lab_pin.sym} 580 -900 0 0 {name=ld2nb lab=dly1}
C {lab_pin.sym} 620 -870 0 1 {name=ld2nc lab=vss}
C {lab_pin.sym} 620 -900 0 1 {name=ld2nd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=Md3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=ld3pa lab=vdd}
C {lab_pin.sym} 780 -900 0 0 {name=ld3pb lab=dly2}
C {lab_pin.sym} 820 -870 0 1 {name=ld3pc lab=refd}
C {lab_pin.sym} 820 -900 0 1 {name=ld3pd lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -900 0 0 {name=Md3n l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=ld3na lab=refd}
C {lab_pin.sym} 980 -900 0 0 {name=ld3nb lab=dly2}
C {lab_pin.sym} 1020 -870 0 1 {name=ld3nc lab=vss}
C {lab_pin.sym} 1020 -900 0 1 {name=ld3nd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=Mg1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=lg1pa lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=lg1pb lab=ref}
C {lab_pin.sym} 1220 -870 0 1 {name=lg1pc lab=clkb}
C {lab_pin.sym} 1220 -900 0 1 {name=lg1pd lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=Mg2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=lg2pa lab=vdd}
C {lab_pin.sym} 1380 -900 0 0 {name=lg2pb lab=refd}
C {lab_pin.sym} 1420 -870 0 1 {name=lg2pc lab=clkb}
C {lab_pin.sym} 1420 -900 0 1 {name=lg2pd lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=Mg1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=lg1na lab=clkb}
C {lab_pin.sym} 1580 -900 0 0 {name=lg1nb lab=ref}
C {lab_pin.sym} 1620 -870 0 1 {name=lg1nc lab=gmid}
C {lab_pin.sym} 1620 -900 0 1 {name=lg1nd lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=Mg2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=lg2na lab=gmid}
C {lab_pin.sym} 1780 -900 0 0 {name=lg2nb lab=refd}
C {lab_pin.sym} 1820 -870 0 1 {name=lg2nc lab=vss}
C {lab_pin.sym} 1820 -900 0 1 {name=lg2nd lab=vss}
T {pulse: clkb is low from the rising edge of ref until refd falls} 0 -1020 0 0 0.2 0.2 {}
T {the comparators reset for the rest of the cycle, so the ring sees the reset load whatever the level of ref} 0 -990 0 0 0.2 0.2 {}
T {0.7u devices set the pulse, 0.7 to 1.5 ns over the corners, and short ones bring refd back high well before the next edge} 0 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=Cref model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l17 lab=ref}
C {lab_pin.sym} 800 -570 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -600 0 0 {name=Cclkb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} 1200 -570 0 1 {name=l22 lab=vss}
T {clkb falls one gate ahead of every clk, so the latch tails are on before the first stages start} 0 -720 0 0 0.2 0.2 {}
T {the nand drives the four latch tails and the four local clk inverters} 0 -690 0 0 0.2 0.2 {}
T {wire estimates: ref and clkb run to the four slices around the ring} 800 -720 0 0 0.2 0.2 {}
T {slice 0 gives ring_phase[0], and slices 1 to 3 repeat it} 0 -120 0 0 0.2 0.2 {}
T {first stage: the 1u tail lets the pair integrate for about 100 ps} 0 -80 0 0 0.2 0.2 {}
T {thick oxide pair: its gates sit at the ring's 1.6 v common mode above a 1.2 v cell} 200 -80 0 0 0.2 0.2 {}
T {minimum width: every femtofarad on the ring moves band 7 by about 1.8%} 200 -50 0 0 0.2 0.2 {}
T {precharge of the first stage} 600 -80 0 0 0.2 0.2 {}
T {latch on its own pmos tail, so regeneration does not pass through the pair} 1000 -80 0 0 0.2 0.2 {}
T {4u pmos, 2u nmos and a 4u tail: regeneration at ss, 125 c and 1.14 v} 1000 -50 0 0 0.2 0.2 {}
T {switches hold both outputs low until the first stage falls} 1800 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mt0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=tail0}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=clk0}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mip0 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l27 lab=fp0}
C {lab_pin.sym} 180 0 0 0 {name=l28 lab=in0p}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=tail0}
C {lab_pin.sym} 220 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Min0 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=fn0}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=in0n}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=tail0}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mrp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=clk0}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=fp0}
C {lab_pin.sym} 620 0 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mrn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=clk0}
C {lab_pin.sym} 820 30 0 1 {name=l41 lab=fn0}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mu0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=clkb}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=top0}
C {lab_pin.sym} 1020 0 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mkp0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=top0}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=clr0}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=set0}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mkn0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l51 lab=top0}
C {lab_pin.sym} 1380 0 0 0 {name=l52 lab=set0}
C {lab_pin.sym} 1420 30 0 1 {name=l53 lab=clr0}
C {lab_pin.sym} 1420 0 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mlp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=set0}
C {lab_pin.sym} 1580 0 0 0 {name=l56 lab=clr0}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mln0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 lab=clr0}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=set0}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Msp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l63 lab=set0}
C {lab_pin.sym} 1980 0 0 0 {name=l64 lab=fp0}
C {lab_pin.sym} 2020 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Msn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l67 lab=clr0}
C {lab_pin.sym} 2180 0 0 0 {name=l68 lab=fn0}
C {lab_pin.sym} 2220 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l70 lab=vss}
T {equal inverters on both outputs: the latch state would load them unequally} 0 170 0 0 0.2 0.2 {}
T {nand latch holds the code while the comparator resets, 2u nmos for the flop and 10 ff} 800 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mbp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l72 lab=set0}
C {lab_pin.sym} 20 280 0 1 {name=l73 lab=setb0}
C {lab_pin.sym} 20 250 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mbn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l75 lab=setb0}
C {lab_pin.sym} 180 250 0 0 {name=l76 lab=set0}
C {lab_pin.sym} 220 280 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=Mcp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l80 lab=clr0}
C {lab_pin.sym} 420 280 0 1 {name=l81 lab=clrb0}
C {lab_pin.sym} 420 250 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mcn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l83 lab=clrb0}
C {lab_pin.sym} 580 250 0 0 {name=l84 lab=clr0}
C {lab_pin.sym} 620 280 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=Msa10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l88 lab=setb0}
C {lab_pin.sym} 820 280 0 1 {name=l89 lab=phase0}
C {lab_pin.sym} 820 250 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=Msa20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l92 lab=hold0}
C {lab_pin.sym} 1020 280 0 1 {name=l93 lab=phase0}
C {lab_pin.sym} 1020 250 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Msa30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l95 lab=phase0}
C {lab_pin.sym} 1180 250 0 0 {name=l96 lab=setb0}
C {lab_pin.sym} 1220 280 0 1 {name=l97 lab=ma0}
C {lab_pin.sym} 1220 250 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=Msa40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l99 lab=ma0}
C {lab_pin.sym} 1380 250 0 0 {name=l100 lab=hold0}
C {lab_pin.sym} 1420 280 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=Msb10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l104 lab=clrb0}
C {lab_pin.sym} 1620 280 0 1 {name=l105 lab=hold0}
C {lab_pin.sym} 1620 250 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Msb20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1780 250 0 0 {name=l108 lab=phase0}
C {lab_pin.sym} 1820 280 0 1 {name=l109 lab=hold0}
C {lab_pin.sym} 1820 250 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=Msb30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l111 lab=hold0}
C {lab_pin.sym} 1980 250 0 0 {name=l112 lab=clrb0}
C {lab_pin.sym} 2020 280 0 1 {name=l113 lab=mb0}
C {lab_pin.sym} 2020 250 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=Msb40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l115 lab=mb0}
C {lab_pin.sym} 2180 250 0 0 {name=l116 lab=phase0}
C {lab_pin.sym} 2220 280 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2220 250 0 1 {name=l118 lab=vss}
T {wire estimates: each slice sits under its stage's output route, 10 ff to the logic} 1600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 250 0 0 {name=Cip0 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2400 220 0 1 {name=l119 lab=in0p}
C {lab_pin.sym} 2400 280 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 250 0 0 {name=Cin0 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2600 220 0 1 {name=l121 lab=in0n}
C {lab_pin.sym} 2600 280 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 250 0 0 {name=Cph0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 220 0 1 {name=l123 lab=phase0}
C {lab_pin.sym} 2800 280 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l125 lab=tail1}
C {lab_pin.sym} -20 600 0 0 {name=l126 lab=clk1}
C {lab_pin.sym} 20 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=Mip1 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l129 lab=fp1}
C {lab_pin.sym} 180 600 0 0 {name=l130 lab=in1p}
C {lab_pin.sym} 220 630 0 1 {name=l131 lab=tail1}
C {lab_pin.sym} 220 600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Min1 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l133 lab=fn1}
C {lab_pin.sym} 380 600 0 0 {name=l134 lab=in1n}
C {lab_pin.sym} 420 630 0 1 {name=l135 lab=tail1}
C {lab_pin.sym} 420 600 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mrp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l138 lab=clk1}
C {lab_pin.sym} 620 630 0 1 {name=l139 lab=fp1}
C {lab_pin.sym} 620 600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mrn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l142 lab=clk1}
C {lab_pin.sym} 820 630 0 1 {name=l143 lab=fn1}
C {lab_pin.sym} 820 600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mu1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 1020 630 0 1 {name=l147 lab=top1}
C {lab_pin.sym} 1020 600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mkp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l149 lab=top1}
C {lab_pin.sym} 1180 600 0 0 {name=l150 lab=clr1}
C {lab_pin.sym} 1220 630 0 1 {name=l151 lab=set1}
C {lab_pin.sym} 1220 600 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mkn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l153 lab=top1}
C {lab_pin.sym} 1380 600 0 0 {name=l154 lab=set1}
C {lab_pin.sym} 1420 630 0 1 {name=l155 lab=clr1}
C {lab_pin.sym} 1420 600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mlp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l157 lab=set1}
C {lab_pin.sym} 1580 600 0 0 {name=l158 lab=clr1}
C {lab_pin.sym} 1620 630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mln1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l161 lab=clr1}
C {lab_pin.sym} 1780 600 0 0 {name=l162 lab=set1}
C {lab_pin.sym} 1820 630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Msp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l165 lab=set1}
C {lab_pin.sym} 1980 600 0 0 {name=l166 lab=fp1}
C {lab_pin.sym} 2020 630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Msn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l169 lab=clr1}
C {lab_pin.sym} 2180 600 0 0 {name=l170 lab=fn1}
C {lab_pin.sym} 2220 630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l174 lab=set1}
C {lab_pin.sym} 20 880 0 1 {name=l175 lab=setb1}
C {lab_pin.sym} 20 850 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=Mbn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l177 lab=setb1}
C {lab_pin.sym} 180 850 0 0 {name=l178 lab=set1}
C {lab_pin.sym} 220 880 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=Mcp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 380 850 0 0 {name=l182 lab=clr1}
C {lab_pin.sym} 420 880 0 1 {name=l183 lab=clrb1}
C {lab_pin.sym} 420 850 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=Mcn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l185 lab=clrb1}
C {lab_pin.sym} 580 850 0 0 {name=l186 lab=clr1}
C {lab_pin.sym} 620 880 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 620 850 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=Msa11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 780 850 0 0 {name=l190 lab=setb1}
C {lab_pin.sym} 820 880 0 1 {name=l191 lab=phase1}
C {lab_pin.sym} 820 850 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 850 0 0 {name=Msa21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 980 850 0 0 {name=l194 lab=hold1}
C {lab_pin.sym} 1020 880 0 1 {name=l195 lab=phase1}
C {lab_pin.sym} 1020 850 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=Msa31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l197 lab=phase1}
C {lab_pin.sym} 1180 850 0 0 {name=l198 lab=setb1}
C {lab_pin.sym} 1220 880 0 1 {name=l199 lab=ma1}
C {lab_pin.sym} 1220 850 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=Msa41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l201 lab=ma1}
C {lab_pin.sym} 1380 850 0 0 {name=l202 lab=hold1}
C {lab_pin.sym} 1420 880 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1420 850 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 850 0 0 {name=Msb11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 820 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1580 850 0 0 {name=l206 lab=clrb1}
C {lab_pin.sym} 1620 880 0 1 {name=l207 lab=hold1}
C {lab_pin.sym} 1620 850 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 850 0 0 {name=Msb21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1780 850 0 0 {name=l210 lab=phase1}
C {lab_pin.sym} 1820 880 0 1 {name=l211 lab=hold1}
C {lab_pin.sym} 1820 850 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 850 0 0 {name=Msb31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=l213 lab=hold1}
C {lab_pin.sym} 1980 850 0 0 {name=l214 lab=clrb1}
C {lab_pin.sym} 2020 880 0 1 {name=l215 lab=mb1}
C {lab_pin.sym} 2020 850 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 850 0 0 {name=Msb41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=l217 lab=mb1}
C {lab_pin.sym} 2180 850 0 0 {name=l218 lab=phase1}
C {lab_pin.sym} 2220 880 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2220 850 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 850 0 0 {name=Cip1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2400 820 0 1 {name=l221 lab=in1p}
C {lab_pin.sym} 2400 880 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 850 0 0 {name=Cin1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2600 820 0 1 {name=l223 lab=in1n}
C {lab_pin.sym} 2600 880 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 850 0 0 {name=Cph1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 820 0 1 {name=l225 lab=phase1}
C {lab_pin.sym} 2800 880 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l227 lab=tail2}
C {lab_pin.sym} -20 1200 0 0 {name=l228 lab=clk2}
C {lab_pin.sym} 20 1230 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=Mip2 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l231 lab=fp2}
C {lab_pin.sym} 180 1200 0 0 {name=l232 lab=in2p}
C {lab_pin.sym} 220 1230 0 1 {name=l233 lab=tail2}
C {lab_pin.sym} 220 1200 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=Min2 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l235 lab=fn2}
C {lab_pin.sym} 380 1200 0 0 {name=l236 lab=in2n}
C {lab_pin.sym} 420 1230 0 1 {name=l237 lab=tail2}
C {lab_pin.sym} 420 1200 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mrp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l240 lab=clk2}
C {lab_pin.sym} 620 1230 0 1 {name=l241 lab=fp2}
C {lab_pin.sym} 620 1200 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mrn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l244 lab=clk2}
C {lab_pin.sym} 820 1230 0 1 {name=l245 lab=fn2}
C {lab_pin.sym} 820 1200 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mu2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l248 lab=clkb}
C {lab_pin.sym} 1020 1230 0 1 {name=l249 lab=top2}
C {lab_pin.sym} 1020 1200 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mkp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l251 lab=top2}
C {lab_pin.sym} 1180 1200 0 0 {name=l252 lab=clr2}
C {lab_pin.sym} 1220 1230 0 1 {name=l253 lab=set2}
C {lab_pin.sym} 1220 1200 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mkn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l255 lab=top2}
C {lab_pin.sym} 1380 1200 0 0 {name=l256 lab=set2}
C {lab_pin.sym} 1420 1230 0 1 {name=l257 lab=clr2}
C {lab_pin.sym} 1420 1200 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mlp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l259 lab=set2}
C {lab_pin.sym} 1580 1200 0 0 {name=l260 lab=clr2}
C {lab_pin.sym} 1620 1230 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=Mln2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l263 lab=clr2}
C {lab_pin.sym} 1780 1200 0 0 {name=l264 lab=set2}
C {lab_pin.sym} 1820 1230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Msp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l267 lab=set2}
C {lab_pin.sym} 1980 1200 0 0 {name=l268 lab=fp2}
C {lab_pin.sym} 2020 1230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=Msn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l271 lab=clr2}
C {lab_pin.sym} 2180 1200 0 0 {name=l272 lab=fn2}
C {lab_pin.sym} 2220 1230 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 2220 1200 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=Mbp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} -20 1450 0 0 {name=l276 lab=set2}
C {lab_pin.sym} 20 1480 0 1 {name=l277 lab=setb2}
C {lab_pin.sym} 20 1450 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=Mbn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l279 lab=setb2}
C {lab_pin.sym} 180 1450 0 0 {name=l280 lab=set2}
C {lab_pin.sym} 220 1480 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1450 0 0 {name=Mcp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 380 1450 0 0 {name=l284 lab=clr2}
C {lab_pin.sym} 420 1480 0 1 {name=l285 lab=clrb2}
C {lab_pin.sym} 420 1450 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=Mcn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l287 lab=clrb2}
C {lab_pin.sym} 580 1450 0 0 {name=l288 lab=clr2}
C {lab_pin.sym} 620 1480 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 620 1450 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1450 0 0 {name=Msa12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 780 1450 0 0 {name=l292 lab=setb2}
C {lab_pin.sym} 820 1480 0 1 {name=l293 lab=phase2}
C {lab_pin.sym} 820 1450 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1450 0 0 {name=Msa22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 980 1450 0 0 {name=l296 lab=hold2}
C {lab_pin.sym} 1020 1480 0 1 {name=l297 lab=phase2}
C {lab_pin.sym} 1020 1450 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=Msa32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 1 {name=l299 lab=phase2}
C {lab_pin.sym} 1180 1450 0 0 {name=l300 lab=setb2}
C {lab_pin.sym} 1220 1480 0 1 {name=l301 lab=ma2}
C {lab_pin.sym} 1220 1450 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=Msa42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l303 lab=ma2}
C {lab_pin.sym} 1380 1450 0 0 {name=l304 lab=hold2}
C {lab_pin.sym} 1420 1480 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1420 1450 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1450 0 0 {name=Msb12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1580 1450 0 0 {name=l308 lab=clrb2}
C {lab_pin.sym} 1620 1480 0 1 {name=l309 lab=hold2}
C {lab_pin.sym} 1620 1450 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1450 0 0 {name=Msb22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1780 1450 0 0 {name=l312 lab=phase2}
C {lab_pin.sym} 1820 1480 0 1 {name=l313 lab=hold2}
C {lab_pin.sym} 1820 1450 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1450 0 0 {name=Msb32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1420 0 1 {name=l315 lab=hold2}
C {lab_pin.sym} 1980 1450 0 0 {name=l316 lab=clrb2}
C {lab_pin.sym} 2020 1480 0 1 {name=l317 lab=mb2}
C {lab_pin.sym} 2020 1450 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1450 0 0 {name=Msb42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1420 0 1 {name=l319 lab=mb2}
C {lab_pin.sym} 2180 1450 0 0 {name=l320 lab=phase2}
C {lab_pin.sym} 2220 1480 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 2220 1450 0 1 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1450 0 0 {name=Cip2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2400 1420 0 1 {name=l323 lab=in2p}
C {lab_pin.sym} 2400 1480 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1450 0 0 {name=Cin2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2600 1420 0 1 {name=l325 lab=in2n}
C {lab_pin.sym} 2600 1480 0 1 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1450 0 0 {name=Cph2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1420 0 1 {name=l327 lab=phase2}
C {lab_pin.sym} 2800 1480 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l329 lab=tail3}
C {lab_pin.sym} -20 1800 0 0 {name=l330 lab=clk3}
C {lab_pin.sym} 20 1830 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=Mip3 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l333 lab=fp3}
C {lab_pin.sym} 180 1800 0 0 {name=l334 lab=in3p}
C {lab_pin.sym} 220 1830 0 1 {name=l335 lab=tail3}
C {lab_pin.sym} 220 1800 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=Min3 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l337 lab=fn3}
C {lab_pin.sym} 380 1800 0 0 {name=l338 lab=in3n}
C {lab_pin.sym} 420 1830 0 1 {name=l339 lab=tail3}
C {lab_pin.sym} 420 1800 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=Mrp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l342 lab=clk3}
C {lab_pin.sym} 620 1830 0 1 {name=l343 lab=fp3}
C {lab_pin.sym} 620 1800 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Mrn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l346 lab=clk3}
C {lab_pin.sym} 820 1830 0 1 {name=l347 lab=fn3}
C {lab_pin.sym} 820 1800 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=Mu3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l350 lab=clkb}
C {lab_pin.sym} 1020 1830 0 1 {name=l351 lab=top3}
C {lab_pin.sym} 1020 1800 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mkp3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l353 lab=top3}
C {lab_pin.sym} 1180 1800 0 0 {name=l354 lab=clr3}
C {lab_pin.sym} 1220 1830 0 1 {name=l355 lab=set3}
C {lab_pin.sym} 1220 1800 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=Mkn3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l357 lab=top3}
C {lab_pin.sym} 1380 1800 0 0 {name=l358 lab=set3}
C {lab_pin.sym} 1420 1830 0 1 {name=l359 lab=clr3}
C {lab_pin.sym} 1420 1800 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mlp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l361 lab=set3}
C {lab_pin.sym} 1580 1800 0 0 {name=l362 lab=clr3}
C {lab_pin.sym} 1620 1830 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=Mln3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l365 lab=clr3}
C {lab_pin.sym} 1780 1800 0 0 {name=l366 lab=set3}
C {lab_pin.sym} 1820 1830 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Msp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l369 lab=set3}
C {lab_pin.sym} 1980 1800 0 0 {name=l370 lab=fp3}
C {lab_pin.sym} 2020 1830 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=Msn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l373 lab=clr3}
C {lab_pin.sym} 2180 1800 0 0 {name=l374 lab=fn3}
C {lab_pin.sym} 2220 1830 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2220 1800 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=Mbp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} -20 2050 0 0 {name=l378 lab=set3}
C {lab_pin.sym} 20 2080 0 1 {name=l379 lab=setb3}
C {lab_pin.sym} 20 2050 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2050 0 0 {name=Mbn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2020 0 1 {name=l381 lab=setb3}
C {lab_pin.sym} 180 2050 0 0 {name=l382 lab=set3}
C {lab_pin.sym} 220 2080 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 220 2050 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2050 0 0 {name=Mcp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2020 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 380 2050 0 0 {name=l386 lab=clr3}
C {lab_pin.sym} 420 2080 0 1 {name=l387 lab=clrb3}
C {lab_pin.sym} 420 2050 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2050 0 0 {name=Mcn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2020 0 1 {name=l389 lab=clrb3}
C {lab_pin.sym} 580 2050 0 0 {name=l390 lab=clr3}
C {lab_pin.sym} 620 2080 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 620 2050 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2050 0 0 {name=Msa13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2020 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 780 2050 0 0 {name=l394 lab=setb3}
C {lab_pin.sym} 820 2080 0 1 {name=l395 lab=phase3}
C {lab_pin.sym} 820 2050 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2050 0 0 {name=Msa23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 980 2050 0 0 {name=l398 lab=hold3}
C {lab_pin.sym} 1020 2080 0 1 {name=l399 lab=phase3}
C {lab_pin.sym} 1020 2050 0 1 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2050 0 0 {name=Msa33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 1 {name=l401 lab=phase3}
C {lab_pin.sym} 1180 2050 0 0 {name=l402 lab=setb3}
C {lab_pin.sym} 1220 2080 0 1 {name=l403 lab=ma3}
C {lab_pin.sym} 1220 2050 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2050 0 0 {name=Msa43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2020 0 1 {name=l405 lab=ma3}
C {lab_pin.sym} 1380 2050 0 0 {name=l406 lab=hold3}
C {lab_pin.sym} 1420 2080 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1420 2050 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2050 0 0 {name=Msb13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2020 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 1580 2050 0 0 {name=l410 lab=clrb3}
C {lab_pin.sym} 1620 2080 0 1 {name=l411 lab=hold3}
C {lab_pin.sym} 1620 2050 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2050 0 0 {name=Msb23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2020 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 1780 2050 0 0 {name=l414 lab=phase3}
C {lab_pin.sym} 1820 2080 0 1 {name=l415 lab=hold3}
C {lab_pin.sym} 1820 2050 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2050 0 0 {name=Msb33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2020 0 1 {name=l417 lab=hold3}
C {lab_pin.sym} 1980 2050 0 0 {name=l418 lab=clrb3}
C {lab_pin.sym} 2020 2080 0 1 {name=l419 lab=mb3}
C {lab_pin.sym} 2020 2050 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2050 0 0 {name=Msb43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2020 0 1 {name=l421 lab=mb3}
C {lab_pin.sym} 2180 2050 0 0 {name=l422 lab=phase3}
C {lab_pin.sym} 2220 2080 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 2220 2050 0 1 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2050 0 0 {name=Cip3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2400 2020 0 1 {name=l425 lab=in3p}
C {lab_pin.sym} 2400 2080 0 1 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2050 0 0 {name=Cin3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2600 2020 0 1 {name=l427 lab=in3n}
C {lab_pin.sym} 2600 2080 0 1 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 2050 0 0 {name=Cph3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 2020 0 1 {name=l429 lab=phase3}
C {lab_pin.sym} 2800 2080 0 1 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 400 0 0 {name=Mep0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=llp0a lab=vdd}
C {lab_pin.sym} -220 400 0 0 {name=llp0b lab=clkb}
C {lab_pin.sym} -180 430 0 1 {name=llp0c lab=clk0}
C {lab_pin.sym} -180 400 0 1 {name=llp0d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Men0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lln0a lab=clk0}
C {lab_pin.sym} -20 400 0 0 {name=lln0b lab=clkb}
C {lab_pin.sym} 20 430 0 1 {name=lln0c lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lln0d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cclk0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=lcl0a lab=clk0}
C {lab_pin.sym} 200 430 0 1 {name=lcl0b lab=vss}
T {local clk inverter: clkb is the long wire to the slices, clk stays short} -200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1000 0 0 {name=Mep1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 970 0 1 {name=llp1a lab=vdd}
C {lab_pin.sym} -220 1000 0 0 {name=llp1b lab=clkb}
C {lab_pin.sym} -180 1030 0 1 {name=llp1c lab=clk1}
C {lab_pin.sym} -180 1000 0 1 {name=llp1d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Men1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=lln1a lab=clk1}
C {lab_pin.sym} -20 1000 0 0 {name=lln1b lab=clkb}
C {lab_pin.sym} 20 1030 0 1 {name=lln1c lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=lln1d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=Cclk1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=lcl1a lab=clk1}
C {lab_pin.sym} 200 1030 0 1 {name=lcl1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1600 0 0 {name=Mep2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1570 0 1 {name=llp2a lab=vdd}
C {lab_pin.sym} -220 1600 0 0 {name=llp2b lab=clkb}
C {lab_pin.sym} -180 1630 0 1 {name=llp2c lab=clk2}
C {lab_pin.sym} -180 1600 0 1 {name=llp2d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Men2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lln2a lab=clk2}
C {lab_pin.sym} -20 1600 0 0 {name=lln2b lab=clkb}
C {lab_pin.sym} 20 1630 0 1 {name=lln2c lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=lln2d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=Cclk2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=lcl2a lab=clk2}
C {lab_pin.sym} 200 1630 0 1 {name=lcl2b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2200 0 0 {name=Mep3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2170 0 1 {name=llp3a lab=vdd}
C {lab_pin.sym} -220 2200 0 0 {name=llp3b lab=clkb}
C {lab_pin.sym} -180 2230 0 1 {name=llp3c lab=clk3}
C {lab_pin.sym} -180 2200 0 1 {name=llp3d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Men3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lln3a lab=clk3}
C {lab_pin.sym} -20 2200 0 0 {name=lln3b lab=clkb}
C {lab_pin.sym} 20 2230 0 1 {name=lln3c lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=lln3d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2200 0 0 {name=Cclk3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2170 0 1 {name=lcl3a lab=clk3}
C {lab_pin.sym} 200 2230 0 1 {name=lcl3b lab=vss}
