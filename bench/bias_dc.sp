ptat_bias operating point, temperature, pin voltage and vref_mid load
.include header.spice
.global sub!
.include cells.spice
.include root/spice/bias.spice
Vsub sub! 0 0

* loaded instance: diode-connected receivers
vvddh1 vddh1 0 {vddh}
vvdd1 vdd1 0 {vdd}
ven1 en1 0 {vdd}
x1 vddh1 vdd1 0 en1 ring1 cml01 cml11 cml21 cp1 mid1 ok1 nf1 ptat_bias
vring1 ring1 ringd1 0
xring1 ringd1 ringd1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcml01 cml01 cml0d1 0
xcml01 cml0d1 cml0d1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcml11 cml11 cml1d1 0
xcml11 cml1d1 cml1d1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcml21 cml21 cml2d1 0
xcml21 cml2d1 cml2d1 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcp1 cp1 cpd1 0
xcp1 cpd1 cpd1 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1

* pin-driven instance for output resistance and vref_mid load
vvddh2 vddh2 0 {vddh}
vvdd2 vdd2 0 {vdd}
ven2 en2 0 {vdd}
x2 vddh2 vdd2 0 en2 ring2 cml02 cml12 cml22 cp2 mid2 ok2 nf2 ptat_bias
vring2 ring2 0 0.6
vcml02 cml02 0 0.6
vcml12 cml12 0 0.6
vcml22 cml22 0 0.6
vcp2 cp2 0 0.6
iload mid2 0 0

* rppd of the pump-reference kind, to normalise the pump current
vrt rt 0 0.5
xrt rt 0 sub! rppd w=0.5u l=54u m=1 b=9
vrsh rsh 0 {rsh_rppd}

.control
set wr_singlescale
set wr_vecnames
op
let iring = i(vring1)
let icml0 = i(vcml01)
let icml1 = i(vcml11)
let icml2 = i(vcml21)
let icp = i(vcp1)
let vmid = v(mid1)
let vok = v(ok1)
let vring = v(ring1)
let vcp = v(cp1)
let ivddh = -i(vvddh1)
let ivdd = -i(vvdd1)
let vh = v(vddh1)
let vl = v(vdd1)
let rtest = -0.5/i(vrt)
let rsh = v(rsh)
echo "bias_row op $&vh $&vl $&iring $&icml0 $&icml1 $&icml2 $&icp $&vring $&vcp $&vmid $&vok $&ivddh $&ivdd $&rtest $&rsh"
dc vring2 0.3 0.9 0.05
wrdata bias_dc_ring.dat -i(vring2)
dc vcml02 0.3 0.9 0.05
wrdata bias_dc_cml0.dat -i(vcml02)
dc vcml12 0.3 0.9 0.05
wrdata bias_dc_cml1.dat -i(vcml12)
dc vcml22 0.3 0.9 0.05
wrdata bias_dc_cml2.dat -i(vcml22)
dc vcp2 0.3 0.9 0.05
wrdata bias_dc_cp.dat -i(vcp2)
dc iload -50u 50u 10u
wrdata bias_dc_load.dat v(mid2)
foreach t -40 -20 0 27 50 75 100 125
  option temp=$t
  op
  let iring = i(vring1)
  let icml0 = i(vcml01)
  let icml1 = i(vcml11)
  let icml2 = i(vcml21)
  let icp = i(vcp1)
  let vmid = v(mid1)
  let rtest = -0.5/i(vrt)
  echo "bias_row temp $t $&iring $&icml0 $&icml1 $&icml2 $&icp $&rtest $&vmid"
  destroy all
end
.endc
.end
