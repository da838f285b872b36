ptat_bias enable off and restart
.include header.spice
.global sub!
.include cells.spice
.include root/spice/bias.spice
Vsub sub! 0 0
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
ven enx 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})
ren enx en 1k
xbias vddh vdd 0 en ring cml0 cml1 cml2 cp mid ok nf ptat_bias
vring ring ringd 0
xring ringd ringd 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml0 cml0 cml0 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml1 cml1 cml1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml2 cml2 cml2 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcp cp cpd 0
xcp cpd cpd 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
cmid mid 0 2p
cok ok 0 20f
bring iring 0 v=i(vring)
bcp icp 0 v=i(vcp)
bsup isup 0 v=-i(vvddh)*v(vddh)-i(vvdd)*v(vdd)

* gear: trap rings point to point on the load currents at the restart
.options method=gear rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 2n 30u 0 5n
wrdata bias_enable.dat v(en) v(ok) v(iring) v(icp) v(mid) v(isup) v(vddh) v(xbias.xdetect.hm) v(xbias.vth) v(xbias.xdetect.zh) v(xbias.z)
.endc
.end
