atrova oscillator: one band and control voltage per segment
.include header.spice
* conditions: rewritten by bench/osc.py for the drift runs, after the header so that they win
.include cells.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* schedule: bench/osc.py rewrites these lines, the defaults give band 3 at vdd/2
.param segment=13n settle=3n segments=1
vtune tunesrc 0 pwl(0 {vdd/2} 13n {vdd/2})
vband0 bandsrc0 0 pwl(0 {vdd} 13n {vdd})
vband1 bandsrc1 0 pwl(0 {vdd} 13n {vdd})
vband2 bandsrc2 0 pwl(0 0 13n 0)

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
bbias vddh ibias i=17u+(temper+40)*9u/165
rtune tunesrc vtune 5k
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
tran 8p 13n 0 8p
wrdata osc_steps.txt v(outp)-v(outn)
.endc
.end
