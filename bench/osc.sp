atrova oscillator: eight bands at three control points
.include header.spice
.include cells.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* schedule read by bench/osc.py: band = segment / 3, control point = segment mod 3
.param segment=6.5n settle=2.5n segments=24
.param vlow=0.3 vmid={vdd/2} vhigh={vdd-0.3}

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* ptat bias: 17 uA at -40 C, 26 uA at 125 C
bbias vddh ibias i=17u+(temper+40)*9u/165

* control voltage through the filter's output resistance
vtune tunesrc 0 pwl(0 {vlow} 6.5n {vlow} 6.6n {vmid} 13n {vmid} 13.1n {vhigh} 19.5n {vhigh} 19.6n {vlow} 26n {vlow}
+ 26.1n {vmid} 32.5n {vmid} 32.6n {vhigh} 39n {vhigh} 39.1n {vlow} 45.5n {vlow} 45.6n {vmid} 52n {vmid} 52.1n {vhigh}
+ 58.5n {vhigh} 58.6n {vlow} 65n {vlow} 65.1n {vmid} 71.5n {vmid} 71.6n {vhigh} 78n {vhigh} 78.1n {vlow} 84.5n {vlow}
+ 84.6n {vmid} 91n {vmid} 91.1n {vhigh} 97.5n {vhigh} 97.6n {vlow} 104n {vlow} 104.1n {vmid} 110.5n {vmid} 110.6n {vhigh}
+ 117n {vhigh} 117.1n {vlow} 123.5n {vlow} 123.6n {vmid} 130n {vmid} 130.1n {vhigh} 136.5n {vhigh} 136.6n {vlow} 143n {vlow}
+ 143.1n {vmid} 149.5n {vmid} 149.6n {vhigh})
rtune tunesrc vtune 5k

* band word from the logic, 50 ohm and 100 ps edges
vband0 bandsrc0 0 pwl(0 0 19.5n 0 19.6n {vdd} 39n {vdd} 39.1n 0 58.5n 0 58.6n {vdd} 78n {vdd} 78.1n 0 97.5n 0
+ 97.6n {vdd} 117n {vdd} 117.1n 0 136.5n 0 136.6n {vdd})
vband1 bandsrc1 0 pwl(0 0 39n 0 39.1n {vdd} 78n {vdd} 78.1n 0 117n 0 117.1n {vdd})
vband2 bandsrc2 0 pwl(0 0 78n 0 78.1n {vdd})
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias outp outn outq outqb vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 xvco.a1p pulse(0 200u 0 50p 50p 200p 1)

* next stages as in the top, from their own supplies so that power counts the oscillator alone
vload vload 0 {vddh}
vloadl vloadl 0 {vdd}
bmmd vload ibias_mmd i=17u+(temper+40)*9u/165
bsel vload ibias_sel i=17u+(temper+40)*9u/165
bbuf vload ibias_buf i=17u+(temper+40)*9u/165
xloads outp outn outq outqb ibias_mmd ibias_sel ibias_buf vload vloadl 0 osc_loads

.options method=trap
.control
set num_threads=1
tran 4p 156n 0 4p
wrdata osc_wave.txt v(outp)-v(outn) v(outq)-v(outqb) v(outp) v(outq) i(vddh) i(vdd)
.endc
.end
