vector pump after a hold: first corrections with the reference 0.5 ns ahead
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.include edge_seed.spice
.csparam tstop='tref+40n'
.global sub!
.options method=trap

vsub sub! 0 0
vddh vddh 0 'vddh'
vdd vdd 0 'vdd'
vss vss 0 0

* bias, with the other blocks' mirror inputs as diode loads
xen en vdd vss sg13g2_tiehi
xbias vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xring ibias_ring ibias_ring vss vss sg13_lv_nmos w=2u l=1u
xcml0 ibias_cml0 ibias_cml0 vss vss sg13_lv_nmos w=2u l=1u
xcml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=2u l=1u
xcml2 ibias_cml2 ibias_cml2 vss vss sg13_lv_nmos w=2u l=1u

* hold and pfd_hold from the logic through kit buffers, released 3 ns and 2 ns before the first reference edge
vholdin holdin 0 pwl(0 'vdd' 'tref-3n' 'vdd' 'tref-2.95n' 0)
xholdbuf hold holdin vdd vss sg13g2_buf_2
vpfdholdin pfdholdin 0 pwl(0 'vdd' 'tref-2n' 'vdd' 'tref-1.95n' 0)
xpfdholdbuf pfd_hold pfdholdin vdd vss sg13g2_buf_2

* reference from 50 ohm with 100 ps edges, first rising edge at tref
vref refs 0 pulse(0 'vdd' 'tref' 100p 100p 4.9n 10n)
rref refs ref 50

* feedback 0.5 ns behind the reference through the selector's kit muxes
vfb fbs 0 pulse(0 'vdd' 'tref+0.5n' 100p 100p 0.6n 10n)
rfb fbs fba 50
xmux0 fb0 fba vss vss vdd vss sg13g2_mux2_1
xmux1 fb1 fba vss vss vdd vss sg13g2_mux2_1
xmux2 fb2 fba vss vss vdd vss sg13g2_mux2_1
xmux3 fb3 fba vss vss vdd vss sg13g2_mux2_1

xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd
xcode0 code0 vdd vss sg13g2_tiehi
xcode1 code1 vdd vss sg13g2_tielo
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp
xboost boost vdd vss sg13g2_tielo
xfilter vctrl vtune hold vref_mid vdd vss boost loop_filter

* the V-to-I's input device on vtune
xvtoi_in vdd vtune vdd vdd sg13_lv_pmos w=10u l=1u

.control
set num_threads=1
tran 5p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
wrdata first_edge.txt v(ref) v(fb0) v(vctrl) v(xcp.dummy) v(xfilter.zero) v(vref_mid) v(up0) v(dn0) v(hold) v(pfd_hold) v(xcp.rep) v(xcp.xamp.offset) v(xcp.xamp.bup) v(xcp.xamp.bdn)
rusage totcputime
.endc
.end
