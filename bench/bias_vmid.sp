ptat_bias vref_mid load steps, open and closed hold switch
.include header.spice
.global sub!
.include cells.spice
.include root/spice/bias.spice
Vsub sub! 0 0
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

.subckt bias_rx vddh vdd en vref_mid bias_ok
xbias vddh vdd 0 en ring cml0 cml1 cml2 cp vref_mid bias_ok nf ptat_bias
xring ring ring 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml0 cml0 cml0 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml1 cml1 cml1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcml2 cml2 cml2 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcp cp cp 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
.ends

* hold switch open: wire and switch junctions only
xa vddh vdd en mida oka bias_rx
ca mida 0 2p
ia mida 0 pwl(0 0 200n 0 201n 50u 400n 50u 401n 0 600n 0 601n -50u 800n -50u 801n 0)

* hold switch closed: 150 ohm to the 48 pF filter capacitor
xb vddh vdd en midb okb bias_rx
cb midb 0 2p
rsw midb c1 150
cf c1 0 48p
ib midb 0 pwl(0 0 200n 0 201n 50u 400n 50u 401n 0 600n 0 601n -50u 800n -50u 801n 0)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 0.05n 1000n 0 0.1n
wrdata bias_vmid.dat v(mida) v(midb)
.endc
.end
