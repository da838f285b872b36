atrova oscillator alone, run until its V-to-I has settled; bench/loop.py reads its state
.include header.spice

.include cells.spice
.include root/spice/bias.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* band and control voltage: filled in by bench/loop.py
vtune tunesrc 0 ${vtune}
vband0 bandsrc0 0 ${band0}
vband1 bandsrc1 0 ${band1}
vband2 bandsrc2 0 ${band2}

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
rtune tunesrc vtune 5k
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias ibias_flat outp outn outq outqb a1p a1n a3p a3n vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 a1p pulse(0 200u 0 50p 50p 200p 1)

* next stages as in the top, from their own supplies so that power counts the oscillator alone
* the next stages' rails sit low until the operating point is found: fully powered, their
* latches leave it no unique solution, and the run is too short for the ramp to matter
vload vload 0 pwl(0 {vddh-0.45} 0.2n {vddh-0.45} 1.2n {vddh})
vloadl vloadl 0 pwl(0 0 0.2n 0 1.2n {vdd})
* the bias as in the top, from its own operating point, so the V-to-I settles here as it will in place
xbias vddh vdd 0 vdd ibias ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u
${bias}
xloads outp outn outq outqb a1p a1n a3p a3n ibias_mmd ibias_sel ibias_buf vload vloadl 0 osc_loads

* a 1 Tohm shunt on every node gives the unpowered next stages' nets a DC path
.options method=trap rshunt=1e12
.control
set num_threads=1
set filetype=ascii
tran ${step} ${stop} ${keep} ${step}
write ring.raw
.endc
.end
