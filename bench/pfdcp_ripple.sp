vector pfd and pump on a loop filter of kit parts: ripple on vctrl and vtune in lock
.include header.spice
.include cells.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.global sub!
.options method=trap

vsub sub! 0 0
vdd vdd 0 'vdd'
vss vss 0 0

vref refs 0 pulse(0 'vdd' 2n 100p 100p 4.9n 10n)
rref refs ref 50

* cycles 0 to 4 put all four feedback edges at the reference edge, as in the fallback mode.
* Cycles 5 to 10 have two elements lead and two lag by half a ring period at 2.43 GHz, as in the averaging mode.
vfb0 fbs0 0 pwl(0 0 2.000n 0 2.100n {vdd} 2.700n {vdd} 2.800n 0 12.000n 0 12.100n {vdd} 12.700n {vdd} 12.800n 0
+ 22.000n 0 22.100n {vdd} 22.700n {vdd} 22.800n 0 32.000n 0 32.100n {vdd} 32.700n {vdd} 32.800n 0 42.000n 0
+ 42.100n {vdd} 42.700n {vdd} 42.800n 0 51.794n 0 51.894n {vdd} 52.494n {vdd} 52.594n 0 61.794n 0 61.894n {vdd}
+ 62.494n {vdd} 62.594n 0 71.794n 0 71.894n {vdd} 72.494n {vdd} 72.594n 0 81.794n 0 81.894n {vdd} 82.494n {vdd}
+ 82.594n 0 91.794n 0 91.894n {vdd} 92.494n {vdd} 92.594n 0 101.794n 0 101.894n {vdd} 102.494n {vdd} 102.594n 0)
vfb1 fbs1 0 pwl(0 0 2.000n 0 2.100n {vdd} 2.700n {vdd} 2.800n 0 12.000n 0 12.100n {vdd} 12.700n {vdd} 12.800n 0
+ 22.000n 0 22.100n {vdd} 22.700n {vdd} 22.800n 0 32.000n 0 32.100n {vdd} 32.700n {vdd} 32.800n 0 42.000n 0
+ 42.100n {vdd} 42.700n {vdd} 42.800n 0 51.794n 0 51.894n {vdd} 52.494n {vdd} 52.594n 0 61.794n 0 61.894n {vdd}
+ 62.494n {vdd} 62.594n 0 71.794n 0 71.894n {vdd} 72.494n {vdd} 72.594n 0 81.794n 0 81.894n {vdd} 82.494n {vdd}
+ 82.594n 0 91.794n 0 91.894n {vdd} 92.494n {vdd} 92.594n 0 101.794n 0 101.894n {vdd} 102.494n {vdd} 102.594n 0)
vfb2 fbs2 0 pwl(0 0 2.000n 0 2.100n {vdd} 2.700n {vdd} 2.800n 0 12.000n 0 12.100n {vdd} 12.700n {vdd} 12.800n 0
+ 22.000n 0 22.100n {vdd} 22.700n {vdd} 22.800n 0 32.000n 0 32.100n {vdd} 32.700n {vdd} 32.800n 0 42.000n 0
+ 42.100n {vdd} 42.700n {vdd} 42.800n 0 52.206n 0 52.306n {vdd} 52.906n {vdd} 53.006n 0 62.206n 0 62.306n {vdd}
+ 62.906n {vdd} 63.006n 0 72.206n 0 72.306n {vdd} 72.906n {vdd} 73.006n 0 82.206n 0 82.306n {vdd} 82.906n {vdd}
+ 83.006n 0 92.206n 0 92.306n {vdd} 92.906n {vdd} 93.006n 0 102.206n 0 102.306n {vdd} 102.906n {vdd} 103.006n 0)
vfb3 fbs3 0 pwl(0 0 2.000n 0 2.100n {vdd} 2.700n {vdd} 2.800n 0 12.000n 0 12.100n {vdd} 12.700n {vdd} 12.800n 0
+ 22.000n 0 22.100n {vdd} 22.700n {vdd} 22.800n 0 32.000n 0 32.100n {vdd} 32.700n {vdd} 32.800n 0 42.000n 0
+ 42.100n {vdd} 42.700n {vdd} 42.800n 0 52.206n 0 52.306n {vdd} 52.906n {vdd} 53.006n 0 62.206n 0 62.306n {vdd}
+ 62.906n {vdd} 63.006n 0 72.206n 0 72.306n {vdd} 72.906n {vdd} 73.006n 0 82.206n 0 82.306n {vdd} 82.906n {vdd}
+ 83.006n 0 92.206n 0 92.306n {vdd} 92.906n {vdd} 93.006n 0 102.206n 0 102.306n {vdd} 102.906n {vdd} 103.006n 0)
rfb0 fbs0 fba0 50
rfb1 fbs1 fba1 50
rfb2 fbs2 fba2 50
rfb3 fbs3 fba3 50
xmux0 fb0 fba0 0 0 vdd vss sg13g2_mux2_1
xmux1 fb1 fba1 0 0 vdd vss sg13g2_mux2_1
xmux2 fb2 fba2 0 0 vdd vss sg13g2_mux2_1
xmux3 fb3 fba3 0 0 vdd vss sg13g2_mux2_1

* hold for the first nanosecond so that the operating point starts from reset
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rhold holds hold 50

xpfd ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd

vbref bref 0 0.2576
xrbias bref bsense sub! rppd w=1u l=100u m=1 b=0
vbsense bsense 0 0
vddb vddb 0 'vdd'
fbias vddb ibias_cp vbsense 1
vcode0 code0 0 'vdd'
vcode1 code1 0 0
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp

* loop filter of kit parts (3 pf on vctrl, 90 pf through 4 kohm, 40 mhz pole to vtune)
* and the tuning input's gate load
xc2 vctrl vss cap_cmim w=45u l=45u m=1
xr1 vctrl zero sub! rppd w=2u l=30u m=1 b=0
xc1 zero vss cap_cmim w=50u l=50u m=24
xr3 vctrl vtune sub! rppd w=1u l=19.2u m=1 b=0
xc3 vtune vss cap_cmim w=23u l=23u m=1
xcload vtune vss cap_cmim w=8u l=8u m=1
.ic v(vctrl)={vdd/2} v(zero)={vdd/2} v(vtune)={vdd/2}

.control
set num_threads=1
tran 2p 110n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfdcp_ripple.txt v(ref) v(vctrl) v(vtune)
.endc
.end
