vector pump: element currents and mismatch against vctrl, every code
.include header.spice
.include cells.spice
.include root/spice/vcp.spice
.global sub!

vsub sub! 0 0
vdd vdd 0 'vdd'
vss vss 0 0

* bias stand-in, a fixed voltage across a kit rppd copied into the pin, so that ibias_cp follows 1/r
vref bref 0 0.2576
xrref bref bsense sub! rppd w=1u l=100u m=1 b=0
vsense bsense 0 0
fbias vdd ibias_cp vsense 1

* static controls
* vctrl is forced by a source, which holds it as a very large capacitor would
vcode0 code0 0 0
vcode1 code1 0 0
vup0 up0 0 0
vupb0 upb0 0 'vdd'
vdn0 dn0 0 0
vdnb0 dnb0 0 'vdd'
vup1 up1 0 0
vupb1 upb1 0 'vdd'
vdn1 dn1 0 0
vdnb1 dnb1 0 'vdd'
vup2 up2 0 0
vupb2 upb2 0 'vdd'
vdn2 dn2 0 0
vdnb2 dnb2 0 'vdd'
vup3 up3 0 0
vupb3 upb3 0 'vdd'
vdn3 dn3 0 0
vdnb3 dnb3 0 'vdd'
vctl vctrl 0 0.6
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp

.control
set num_threads=1
op
let supply = v(vdd)
let top = supply - 0.2
set high = $&supply
set top = $&top
let ibias_ua = 1e6 * i(vsense)
print ibias_ua

* idle power at mid window, code 1
alter vcode0 dc = $high
op
let pump_uw = -1e6 * i(vdd) * v(vdd)
print pump_uw

* the measured element pumps up and down at once (net = up - dn), or down only (= -dn)
foreach bit1 0 1
  foreach bit0 0 1
    if $bit0 = 1
      alter vcode0 dc = $high
    else
      alter vcode0 dc = 0
    end
    if $bit1 = 1
      alter vcode1 dc = $high
    else
      alter vcode1 dc = 0
    end
    foreach element 0 1 2 3
      alter vup$element dc = $high
      alter vupb$element dc = 0
      alter vdn$element dc = $high
      alter vdnb$element dc = 0
      dc vctl 0.2 $top 0.02
      set fname = "cp_dc_c{$bit1}{$bit0}_e{$element}_both.txt"
      wrdata $fname i(vctl)
      alter vup$element dc = 0
      alter vupb$element dc = $high
      dc vctl 0.2 $top 0.02
      set fname = "cp_dc_c{$bit1}{$bit0}_e{$element}_dn.txt"
      wrdata $fname i(vctl)
      alter vdn$element dc = 0
      alter vdnb$element dc = $high
    end
  end
end
.endc
.end
