ptat_bias start-up from a forced zero state
.include header.spice
.global sub!
.include cells.spice
.include root/spice/bias.spice
.param tr=1u
Vsub sub! 0 0

* receiving-block loads
.subckt bias_load vddh vdd en ibias_ring ibias_cp vref_mid bias_ok
xbias vddh vdd 0 en ring cml0 cml1 cml2 cp vref_mid bias_ok nf ptat_bias
vring ring ringd 0
xring ringd ringd 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml0 cml0 cml0 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml1 cml1 cml1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml2 cml2 cml2 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcp cp cpd 0
xcp cpd cpd 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
cmid vref_mid 0 2p
cok bias_ok 0 20f
bring ibias_ring 0 v=i(vring)
bcp ibias_cp 0 v=i(vcp)
.ends

* vdd up first, vddh ramps; the supply that is already up is applied in 1 ns with every node at 0 V
vdda vdda 0 pwl(0 0 1n {vdd})
vddha vddha 0 pwl(0 0 {tr} {vddh})
xa vddha vdda ena ringa cpa mida oka bias_load
ea enx_a 0 vdda 0 1
rena enx_a ena 1k

* vddh up first, vdd ramps
vddhb vddhb 0 pwl(0 0 1n {vddh})
vddb vddb 0 pwl(0 0 {tr} {vdd})
xb vddhb vddb enb ringb cpb midb okb bias_load
eb enx_b 0 vddb 0 1
renb enx_b enb 1k

* gear and a 1 tohm shunt: trap stops on the hbt self-heating node in some slow ramps
.options method=gear rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 2n uic
wrdata bias_start_fast.dat v(vddha) v(vdda) v(oka) v(ringa) v(cpa) v(mida) v(xa.xbias.xdetect.hm) v(xa.xbias.vth) v(xa.xbias.xdetect.zh) v(xa.xbias.z) v(vddhb) v(vddb) v(okb) v(ringb) v(cpb) v(midb) v(xb.xbias.xdetect.hm) v(xb.xbias.vth) v(xb.xbias.xdetect.zh) v(xb.xbias.z)
alterparam tr=1m
reset
tran 100n 1.1m 0 200n uic
wrdata bias_start_slow.dat v(vddha) v(vdda) v(oka) v(ringa) v(cpa) v(mida) v(xa.xbias.xdetect.hm) v(xa.xbias.vth) v(xa.xbias.xdetect.zh) v(xa.xbias.z) v(vddhb) v(vddb) v(okb) v(ringb) v(cpb) v(midb) v(xb.xbias.xdetect.hm) v(xb.xbias.vth) v(xb.xbias.xdetect.zh) v(xb.xbias.z)

.endc
.end
