atrova bias, pfds, pumps and filter at their operating point, pfds held, control nets at the preset
* a template: bench/loop.py fills in the preset and the pump code and reads the node voltages as
* initial conditions of the loop runs
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice

.global sub!
vsub sub! 0 0
vddh vddh 0 {vddh}
vdda vdda 0 {vdd}

xbias vddh vdda 0 en ibias_ring ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdda 0 vpfd
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdda 0 vcp
xfilter vctrl vtune hold vref_mid vdda 0 boost loop_filter

* diode loads in place of the mirror inputs of the ring, the cml cells and the buffer
xload1 ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=1u
xload2 ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=2u l=1u
xload3 ibias_sel ibias_sel 0 0 sg13_lv_nmos w=2u l=1u
xload4 ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=1u

* held pfds with idle inputs, static controls
xtier ref vdda 0 sg13g2_tielo
xtie0 fb0 vdda 0 sg13g2_tielo
xtie1 fb1 vdda 0 sg13g2_tielo
xtie2 fb2 vdda 0 sg13g2_tielo
xtie3 fb3 vdda 0 sg13g2_tielo
xtiep pfd_hold vdda 0 sg13g2_tiehi
xtiee en vdda 0 sg13g2_tiehi
xtieh hold vdda 0 sg13g2_tielo
xtieb boost vdda 0 sg13g2_tielo
xtiec0 code0 vdda 0 $code0
xtiec1 code1 vdda 0 $code1

* the control net is floating at dc, so a source holds it at the preset for this operating point
vpreset vctrl 0 $vtune
.options rshunt=1e12
.control
set num_threads=1
op
print all
.endc
.end
