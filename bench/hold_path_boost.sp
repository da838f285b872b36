boost switch: vctrl and C1's node at boost on and off, the filter in lock with the pfds held
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.include boost_setup.spice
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

* the pumps steer into the dummy node, so vctrl moves by the switch alone; boost comes through a
* kit buffer as from the logic, on the schedule in boost_setup.spice
xpfdhold pfd_hold vddl vss sg13g2_tiehi
xholdlow hold vddl vss sg13g2_tielo
xboostbuf boost boostin vddl vss sg13g2_buf_2
vref ref 0 0
xpfd ref ref ref ref ref pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd
xcode0 code0 vddl vss sg13g2_tiehi
xcode1 code1 vddl vss sg13g2_tielo
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp
xfilter vctrl vtune hold vref_mid vdd vss boost loop_filter

* the V-to-I's input device on vtune
xvtoi_in vdd vtune vdd vdd sg13_lv_pmos w=10u l=1u

.control
set num_threads=1
tran 10p $&tend 0 200p
set wr_singlescale
set wr_vecnames
wrdata hold_path_boost.txt v(boost) v(vctrl) v(xfilter.zero) v(xfilter.r1mid) v(xfilter.ngate) v(xfilter.pgate)
rusage totcputime
.endc
.end
