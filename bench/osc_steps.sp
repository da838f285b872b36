atrova oscillator: one band and control voltage per segment
.include header.spice
* conditions: rewritten by bench/osc.py for the drift runs, after the header so that they win
.include cells.spice
.include sg13g2_stdcell.spice
.include root/spice/bias.spice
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
rtune tunesrc vtune 5k
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias ibias_flat outp outn outq outqb a1p a1n a3p a3n vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 a1p pulse(0 200u 0 50p 50p 200p 1)

* bias block with its own start-up and enable, on rails of its own so that power counts the
* oscillator alone; the pump's reference line goes into a diode like the pump's input
vbiash vbiash 0 {vddh}
vbiasl vbiasl 0 {vdd}
xbias vbiash vbiasl 0 en ibias ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xtien en vbiasl 0 sg13g2_tiehi
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=0.5u l=1u

* next stages as in the top, from their own supplies so that power counts the oscillator alone
* the next stages' rails sit low (vddh 0.45 V down, vdd at zero) until the operating point is
* found: fully powered, their latches leave it no unique solution, and unpowered, the ring
* forward-biases their input transistors
vload vload 0 pwl(0 {vddh-0.45} 0.2n {vddh-0.45} 1.2n {vddh})
vloadl vloadl 0 pwl(0 0 0.2n 0 1.2n {vdd})
xloads outp outn outq outqb a1p a1n a3p a3n ibias_mmd ibias_sel ibias_buf vload vloadl 0 osc_loads

* a 1 Tohm shunt on every node gives the unpowered next stages' nets a DC path
.options method=trap rshunt=1e12
.control
set num_threads=1
tran 8p 13n 0 8p
wrdata osc_steps.txt v(outp)-v(outn)
.endc
.end
