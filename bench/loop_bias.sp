ptat_bias alone at its operating point, loaded by the blocks' mirror inputs
* bench/loop.py reads its node voltages as initial conditions of the loop run's bias
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.global sub!
vsub sub! 0 0
vddh vddh 0 {vddh}
vdda vdda 0 {vdd}
xbias vddh vdda 0 vdda ib1 ib2 ib3 ib4 ib5 vref ok nf ptat_bias
* diode loads in place of the mirror inputs of ring, CML cells and pumps
xm1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xm2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xm3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xm4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xm5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
.options rshunt=1e12
.control
set num_threads=1
op
print all
.endc
.end
