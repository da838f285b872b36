vector pfd: reset pulse, up and dn widths against phase error, hold
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.global sub!
.options method=trap

vsub sub! 0 0
vddh vddh 0 'vddh'
vdd vdd 0 'vdd'
vss vss 0 0

* reference from a 50 ohm source with 100 ps edges, first rising edge at 2 ns
vref refs 0 pulse(0 'vdd' 2n 100p 100p 4.9n 10n)
rref refs ref 50

* feedback pulses of 0.6 ns through the selector's kit mux, edge at 2 ns + 10 ns k + error
* cycles 0 and 1 settle, 2 to 6 sweep the error, 7 and 8 run under hold, 9 follows the release
vfb0 fbs0 0 pwl(0 0 2.00n 0 2.10n {vdd} 2.70n {vdd} 2.80n 0 12.00n 0 12.10n {vdd} 12.70n {vdd} 12.80n 0
+ 20.00n 0 20.10n {vdd} 20.70n {vdd} 20.80n 0 31.80n 0 31.90n {vdd} 32.50n {vdd} 32.60n 0 42.00n 0
+ 42.10n {vdd} 42.70n {vdd} 42.80n 0 52.20n 0 52.30n {vdd} 52.90n {vdd} 53.00n 0 64.00n 0 64.10n {vdd}
+ 64.70n {vdd} 64.80n 0 73.00n 0 73.10n {vdd} 73.70n {vdd} 73.80n 0 83.00n 0 83.10n {vdd} 83.70n {vdd}
+ 83.80n 0 92.00n 0 92.10n {vdd} 92.70n {vdd} 92.80n 0)
vfb1 fbs1 0 pwl(0 0 2.00n 0 2.10n {vdd} 2.70n {vdd} 2.80n 0 12.00n 0 12.10n {vdd} 12.70n {vdd} 12.80n 0
+ 20.50n 0 20.60n {vdd} 21.20n {vdd} 21.30n 0 31.90n 0 32.00n {vdd} 32.60n {vdd} 32.70n 0 42.02n 0
+ 42.12n {vdd} 42.72n {vdd} 42.82n 0 52.50n 0 52.60n {vdd} 53.20n {vdd} 53.30n 0 62.00n 0 62.10n {vdd}
+ 62.70n {vdd} 62.80n 0 71.00n 0 71.10n {vdd} 71.70n {vdd} 71.80n 0 81.00n 0 81.10n {vdd} 81.70n {vdd}
+ 81.80n 0 92.00n 0 92.10n {vdd} 92.70n {vdd} 92.80n 0)
vfb2 fbs2 0 pwl(0 0 2.00n 0 2.10n {vdd} 2.70n {vdd} 2.80n 0 12.00n 0 12.10n {vdd} 12.70n {vdd} 12.80n 0
+ 21.00n 0 21.10n {vdd} 21.70n {vdd} 21.80n 0 31.95n 0 32.05n {vdd} 32.65n {vdd} 32.75n 0 42.05n 0
+ 42.15n {vdd} 42.75n {vdd} 42.85n 0 53.00n 0 53.10n {vdd} 53.70n {vdd} 53.80n 0 61.99n 0 62.09n {vdd}
+ 62.69n {vdd} 62.79n 0 72.50n 0 72.60n {vdd} 73.20n {vdd} 73.30n 0 82.50n 0 82.60n {vdd} 83.20n {vdd}
+ 83.30n 0 92.00n 0 92.10n {vdd} 92.70n {vdd} 92.80n 0)
vfb3 fbs3 0 pwl(0 0 2.00n 0 2.10n {vdd} 2.70n {vdd} 2.80n 0 12.00n 0 12.10n {vdd} 12.70n {vdd} 12.80n 0
+ 21.50n 0 21.60n {vdd} 22.20n {vdd} 22.30n 0 31.98n 0 32.08n {vdd} 32.68n {vdd} 32.78n 0 42.10n 0
+ 42.20n {vdd} 42.80n {vdd} 42.90n 0 53.50n 0 53.60n {vdd} 54.20n {vdd} 54.30n 0 62.01n 0 62.11n {vdd}
+ 62.71n {vdd} 62.81n 0 71.50n 0 71.60n {vdd} 72.20n {vdd} 72.30n 0 81.50n 0 81.60n {vdd} 82.20n {vdd}
+ 82.30n 0 92.00n 0 92.10n {vdd} 92.70n {vdd} 92.80n 0)
rfb0 fbs0 fba0 50
rfb1 fbs1 fba1 50
rfb2 fbs2 fba2 50
rfb3 fbs3 fba3 50
xmux0 fb0 fba0 0 0 vdd vss sg13g2_mux2_1
xmux1 fb1 fba1 0 0 vdd vss sg13g2_mux2_1
xmux2 fb2 fba2 0 0 vdd vss sg13g2_mux2_1
xmux3 fb3 fba3 0 0 vdd vss sg13g2_mux2_1

* hold for the first nanosecond, so that the operating point starts from reset, and from 68 ns to 88 ns
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 68n 0 68.1n {vdd} 88n {vdd} 88.1n 0)
rhold holds hold 50

xpfd ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd

* load, the vector pump with vctrl on a large kit capacitor at mid window
* bias on its own supply, with the other blocks' mirror inputs as diode loads; vsense meters ibias_cp
vddb vddb 0 'vdd'
xen en vddb vss sg13g2_tiehi
xbias vddh vddb vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_src vref_mid bias_ok ibias_flat ptat_bias
xring ibias_ring ibias_ring vss vss sg13_lv_nmos w=2u l=1u
xcml0 ibias_cml0 ibias_cml0 vss vss sg13_lv_nmos w=2u l=1u
xcml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=2u l=1u
xcml2 ibias_cml2 ibias_cml2 vss vss sg13_lv_nmos w=2u l=1u
vsense ibias_src ibias_cp 0
vcode0 code0 0 'vdd'
vcode1 code1 0 0
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp
xcbig vctrl vss cap_cmim w=100u l=100u m=10
.ic v(vctrl)={vdd/2}

.control
set num_threads=1
tran 2p 100n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfd_widths.txt v(ref) v(fb0) v(fb1) v(fb2) v(fb3) v(hold) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3) v(upb0) v(dnb0)
rusage totcputime
.endc
.end
