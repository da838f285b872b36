atrova oscillator: gain from a 10 MHz sine on vddh at one band and control voltage
.include header.spice
.include cells.spice
.include root/spice/vco.spice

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

* next stages, as in the sweep
.subckt clock_pair inp inn vddh vss
xr1 vddh cn sub! rppd w=2u l=4u m=1 b=0
xr2 vddh cp sub! rppd w=2u l=4u m=1 b=0
xq1 cn inp tail vss npn13G2 Nx=1
xq2 cp inn tail vss npn13G2 Nx=1
itail tail vss 400u
.ends
.subckt clock_follower in vddh vss
xq1 vddh in out vss npn13G2 Nx=1
isink out vss 200u
.ends
xdivider outp outn vddh 0 clock_pair
xselp outp vddh 0 clock_follower
xseln outn vddh 0 clock_follower
xbuffer outq outqb vddh 0 clock_pair
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f
xwireq outq 0 cparasitic c=20f
xwireqb outqb 0 cparasitic c=20f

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
