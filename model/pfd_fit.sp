vector pfd and pump, short run for the model: reset overlap, charge gain and static offset
* a template: model/fit.py writes the feedback schedule and the stop time
.include header.spice
.include cells.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.global sub!
.options method=trap

vsub sub! 0 0
vddp vddp 0 'vdd'
vddc vddc 0 'vdd'
vddm vddm 0 'vdd'
vss vss 0 0

* reference from a 50 ohm source with 100 ps edges, pulses starting at 2 ns + 10 ns k
vref refs 0 pulse(0 'vdd' 2n 100p 100p 4.9n 10n)
rref refs ref 50

* one feedback edge for all four elements through the selector's kit mux
vfb fbs 0 $feedback
rfb fbs fba 50
xmux0 fb0 fba 0 0 vddm vss sg13g2_mux2_1
xmux1 fb1 fba 0 0 vddm vss sg13g2_mux2_1
xmux2 fb2 fba 0 0 vddm vss sg13g2_mux2_1
xmux3 fb3 fba 0 0 vddm vss sg13g2_mux2_1

* hold for the first nanosecond so that the operating point starts from reset
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rhold holds hold 50

xpfd ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vddp vss vpfd

* bias stand-in as in the pump benches
vbref bref 0 0.2576
xrbias bref bsense sub! rppd w=1u l=100u m=1 b=0
vbsense bsense 0 0
vddb vddb 0 'vdd'
fbias vddb ibias_cp vbsense 1
vcode0 code0 0 ${code0}
vcode1 code1 0 ${code1}
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vddc vss vcp

* vctrl held near mid window by 150 pf of kit capacitor, through the meter
vmeter vctrl hold_node 0
xcbig hold_node vss cap_cmim w=100u l=100u m=10
.ic v(hold_node)={vdd/2}

.control
set num_threads=1
tran 2p $stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfd_fit.txt v(ref) v(fb0) v(up0) v(dn0) i(vmeter)
.endc
.end
