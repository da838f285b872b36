boost switch: on-resistance across the control window, and the two halves of R1
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include sg13g2_stdcell.spice
.global sub!

vsub sub! 0 0
vddh vddh 0 'vddh'
vdd vdd 0 'vdd'
vss vss 0 0

xen en vdd vss sg13g2_tiehi
xbias vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xring ibias_ring ibias_ring vss vss sg13_lv_nmos w=2u l=1u
xcml0 ibias_cml0 ibias_cml0 vss vss sg13_lv_nmos w=2u l=1u
xcml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=2u l=1u
xcml2 ibias_cml2 ibias_cml2 vss vss sg13_lv_nmos w=2u l=1u
xcp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xhold hold vdd vss sg13g2_tielo

* two released filters with vctrl and C1's node forced together and the middle of R1 10 mV above
* them; the one with boost high adds the switch's conductance to that of the half next to C1
xhigh boosthigh vdd vss sg13g2_tiehi
xlow boostlow vdd vss sg13g2_tielo
vforce force 0 'vdd/2'
emid forcemid 0 force 0 1
vstep middle forcemid 10m

vvctrlon force vctrlon 0
vzeroon force xon.zero 0
vmidon middle xon.r1mid 0
xon vctrlon vtuneon hold vref_mid vdd vss boosthigh loop_filter

vvctrloff force vctrloff 0
vzerooff force xoff.zero 0
vmidoff middle xoff.r1mid 0
xoff vctrloff vtuneoff hold vref_mid vdd vss boostlow loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd) - 0.3
dc vforce 0.3 $&top 0.025
wrdata hold_path_switch.txt i(vzeroon) i(vvctrlon) i(vzerooff) i(vvctrloff)
rusage totcputime
.endc
.end
