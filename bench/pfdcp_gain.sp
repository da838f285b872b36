vector pfd driving the vector pump: net charge per reference cycle against phase error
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

vref refs 0 pulse(0 'vdd' 2n 100p 100p 4.9n 10n)
rref refs ref 50

* one feedback edge for all four elements, its error alternating in sign so that the pump
* trim sees no net charge (0 0 +100 -100 +50 -50 +20 -20 +10 -10 0 +5 -5 0 ps)
vfb fbs 0 pwl(0 0 2.000n 0 2.100n {vdd} 2.700n {vdd} 2.800n 0 12.000n 0 12.100n {vdd} 12.700n {vdd}
+ 12.800n 0 22.100n 0 22.200n {vdd} 22.800n {vdd} 22.900n 0 31.900n 0 32.000n {vdd} 32.600n {vdd}
+ 32.700n 0 42.050n 0 42.150n {vdd} 42.750n {vdd} 42.850n 0 51.950n 0 52.050n {vdd} 52.650n {vdd}
+ 52.750n 0 62.020n 0 62.120n {vdd} 62.720n {vdd} 62.820n 0 71.980n 0 72.080n {vdd} 72.680n {vdd}
+ 72.780n 0 82.010n 0 82.110n {vdd} 82.710n {vdd} 82.810n 0 91.990n 0 92.090n {vdd} 92.690n {vdd}
+ 92.790n 0 102.000n 0 102.100n {vdd} 102.700n {vdd} 102.800n 0 112.005n 0 112.105n {vdd} 112.705n {vdd}
+ 112.805n 0 121.995n 0 122.095n {vdd} 122.695n {vdd} 122.795n 0 132.000n 0 132.100n {vdd} 132.700n {vdd}
+ 132.800n 0)
rfb fbs fba 50
xmux0 fb0 fba 0 0 vddm vss sg13g2_mux2_1
xmux1 fb1 fba 0 0 vddm vss sg13g2_mux2_1
xmux2 fb2 fba 0 0 vddm vss sg13g2_mux2_1
xmux3 fb3 fba 0 0 vddm vss sg13g2_mux2_1
* hold for the first nanosecond so that the operating point starts from reset
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rhold holds hold 50

xpfd ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vddp vss vpfd

* bias stand-in, a fixed voltage across a kit rppd copied into the pin
vbref bref 0 0.2576
xrbias bref bsense sub! rppd w=1u l=100u m=1 b=0
vbsense bsense 0 0
vddb vddb 0 'vdd'
fbias vddb ibias_cp vbsense 1
vcode0 code0 0 'vdd'
vcode1 code1 0 0
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vddc vss vcp

* vctrl held near mid window by 150 pf of kit capacitor, through the meter
vmeter vctrl hold_node 0
xcbig hold_node vss cap_cmim w=100u l=100u m=10
.ic v(hold_node)={vdd/2}

.control
set num_threads=1
tran 2p 140n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfdcp_gain.txt v(ref) v(fb0) i(vmeter) v(vctrl)
meas tran ipfd avg i(vddp) from=20n to=140n
meas tran icp avg i(vddc) from=20n to=140n
let power_pfd_mw = -1e3 * ipfd * v(vddp)[0]
let power_cp_mw = -1e3 * icp * v(vddc)[0]
print power_pfd_mw power_cp_mw
.endc
.end
