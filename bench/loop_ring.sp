atrova oscillator alone, run until its V-to-I has settled; bench/loop.py reads its state
.include header.spice

.include cells.spice
.include root/spice/vco.spice

.global sub!
vsub sub! 0 0

* band and control voltage: filled in by bench/loop.py
vtune tunesrc 0 ${vtune}
vband0 bandsrc0 0 ${band0}
vband1 bandsrc1 0 ${band1}
vband2 bandsrc2 0 ${band2}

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

* next stages, as in the oscillator bench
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
vload vload 0 {vddh}
xdivider outp outn vload 0 clock_pair
xselp outp vload 0 clock_follower
xseln outn vload 0 clock_follower
xbuffer outq outqb vload 0 clock_pair
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f
xwireq outq 0 cparasitic c=20f
xwireqb outqb 0 cparasitic c=20f

.options method=trap
.control
set num_threads=1
set filetype=ascii
tran ${step} ${stop} ${keep} ${step}
write ring.raw
.endc
.end
