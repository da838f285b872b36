hold drivers: offsets and supply current while held, leakage into the filter nodes while released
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

* held filter, its nodes left to the drivers
xon on vdd vss sg13g2_tiehi
vheld vddheld 0 'vdd'
xheld vctrla vtunea on vref_mid vddheld vss off loop_filter

* released filter with both nodes forced to one voltage, so that R1 carries nothing
xoff off vdd vss sg13g2_tielo
vforce force 0 'vdd/2'
vleakv force vctrlb 0
vleakz force xfree.zero 0
xfree vctrlb vtuneb off vref_mid vdd vss off loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset_zero_mv = 1000 * (v(xheld.zero) - v(vref_mid))
let offset_vctrl_mv = 1000 * (v(vctrla) - v(vref_mid))
let held_supply_ma = -1000 * i(vheld)
print offset_zero_mv offset_vctrl_mv held_supply_ma
let supply = v(vdd)
let top = supply - 0.3
dc vforce 0.3 $&top 0.05
wrdata hold_path_leak.txt i(vleakz) i(vleakv)
rusage totcputime
.endc
.end
