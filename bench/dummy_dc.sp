vector pump: dummy node and trim replica against vctrl over the window, PFDs held
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vcp.spice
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

* every element steers into the dummy node, as under pfd_hold
xoff off vdd vss sg13g2_tielo
xon on vdd vss sg13g2_tiehi
vcode0 code0 0 0
vcode1 code1 0 0
* vctrl is forced by a source, which holds it as a very large capacitor would
vctl vctrl 0 0.6
xcp off off off off on on on on off off off off on on on on code0 code1 ibias_cp vctrl vdd vss vcp

.control
set num_threads=1
op
let supply = v(vdd)
let top = supply - 0.2
set high = $&supply
set top = $&top
foreach code 0 1 3
  if $code = 1
    alter vcode0 dc = $high
  end
  if $code = 3
    alter vcode1 dc = $high
  end
  dc vctl 0.2 $top 0.01
  set fname = "dummy_dc_c{$code}.txt"
  set wr_singlescale
  set wr_vecnames
  wrdata $fname v(xcp.dummy) v(xcp.rep)
end
.endc
.end
