hold path: bias, loop filter, vector pump and PFDs through the search and retarget holds
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.include hold_setup.spice
.global sub!
.options method=trap

vsub sub! 0 0
vddh vddh 0 'vddh'
vdd vdd 0 'vdd'
vdl vddl 0 'vdd'
vss vss 0 0

* bias, with the other blocks' mirror inputs as diode loads
xen en vddl vss sg13g2_tiehi
xbias vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xring ibias_ring ibias_ring vss vss sg13_lv_nmos w=2u l=1u
xcml0 ibias_cml0 ibias_cml0 vss vss sg13_lv_nmos w=2u l=1u
xcml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=2u l=1u
xcml2 ibias_cml2 ibias_cml2 vss vss sg13_lv_nmos w=2u l=1u

* hold, pfd_hold and the feedback source follow the run's schedule in hold_setup.spice; the holds
* reach the blocks through kit buffers, as from the logic
xholdbuf hold holdin vddl vss sg13g2_buf_2
xpfdholdbuf pfd_hold pfdholdin vddl vss sg13g2_buf_2

* reference and feedback from 50 ohm with 50 to 100 ps edges, the feedback through the selector's kit muxes
vref refs 0 pulse(0 'vdd' 5n 100p 100p 4.9n 10n)
rref refs ref 50
rfb fbs fba 50
xmux0 fb0 fba vss vss vddl vss sg13g2_mux2_1
xmux1 fb1 fba vss vss vddl vss sg13g2_mux2_1
xmux2 fb2 fba vss vss vddl vss sg13g2_mux2_1
xmux3 fb3 fba vss vss vddl vss sg13g2_mux2_1

xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd
xcode0 code0 vddl vss sg13g2_tiehi
xcode1 code1 vddl vss sg13g2_tielo
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp
xboost boost vddl vss sg13g2_tielo
xfilter vctrl vtune hold vref_mid vdd vss boost loop_filter

* the V-to-I's input device on vtune
xvtoi_in vdd vtune vdd vdd sg13_lv_pmos w=10u l=1u

.control
set num_threads=1
tran 10p $&tend 0 200p
set wr_singlescale
set wr_vecnames
wrdata hold_path.txt v(ref) v(fb0) v(hold) v(pfd_hold) v(vctrl) v(xfilter.zero) v(xcp.dummy) v(vref_mid) v(vtune)
rusage totcputime
.endc
.end
