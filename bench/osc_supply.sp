atrova oscillator: gain from a 10 MHz sine on vddh at one band and control voltage
.include header.spice
.include cells.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* read by bench/osc.py, which sets band and control to the word's operating point
.param start=15n ripple=10meg amplitude=20m
.param band=7 control={vdd-0.3}

vddh vddh 0 sin({vddh} {amplitude} {ripple} {start})
vdd vdd 0 {vdd}
bbias vddh ibias i=17u+(temper+40)*9u/165
vtune tunesrc 0 {control}
rtune tunesrc vtune 5k
vband0 bandsrc0 0 {vdd*(band-2*floor(band/2))}
vband1 bandsrc1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 bandsrc2 0 {vdd*floor(band/4)}
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias outp outn outq outqb vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 xvco.a1p pulse(0 200u 0 50p 50p 200p 1)

* next stages as in the top, on the rippled supply
bmmd vddh ibias_mmd i=17u+(temper+40)*9u/165
bsel vddh ibias_sel i=17u+(temper+40)*9u/165
bbuf vddh ibias_buf i=17u+(temper+40)*9u/165
xloads outp outn outq outqb ibias_mmd ibias_sel ibias_buf vddh vdd 0 osc_loads

.options method=trap
.control
set num_threads=1
tran 4p 165n 0 4p
rusage trantime tranpoints traniter
wrdata osc_supply.txt v(outp)-v(outn)
meas tran band_bit0 find v(band0) at=10n
meas tran band_bit1 find v(band1) at=10n
meas tran band_bit2 find v(band2) at=10n
.endc
.end
