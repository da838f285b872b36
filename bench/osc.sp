atrova oscillator: eight bands at three control points
.include header.spice
* conditions: rewritten by bench/osc.py for the drift runs, after the header so that they win
.include cells.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* schedule: bench/osc.py writes the band and control voltage of every segment
.param vlow=0.3
vtune tunesrc 0 {vlow}
vband0 bandsrc0 0 0
vband1 bandsrc1 0 0
vband2 bandsrc2 0 0

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}


* control voltage through the filter's output resistance, band word from the logic through 50 ohm
rtune tunesrc vtune 5k
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias ibias_flat outp outn outq outqb a1p a1n a3p a3n vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 a1p pulse(0 200u 0 50p 50p 200p 1)

* bias lines as the bias block gives them: 20 uA PTAT on each line and its 1.25 uA flat rail into
* a diode like its own, both scaled with the corner's rppd sheet resistance as its resistors scale them
vbiash vbiash 0 {vddh}
bring vbiash ibias i=20u*(temper+273.15)/300.15*{260/rsh_rppd}
bmmd vbiash ibias_mmd i=20u*(temper+273.15)/300.15*{260/rsh_rppd}
bsel vbiash ibias_sel i=20u*(temper+273.15)/300.15*{260/rsh_rppd}
bbuf vbiash ibias_buf i=20u*(temper+273.15)/300.15*{260/rsh_rppd}
iflat vbiash ibias_flat {1.25u*260/rsh_rppd}
xflat ibias_flat ibias_flat 0 0 sg13_hv_nmos w=1u l=4u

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
tran 8p 100n 0 8p
rusage trantime tranpoints traniter
wrdata osc_wave.txt v(outp)-v(outn) v(outq)-v(outqb) v(outp) v(outq) i(vddh) i(vdd) v(xvco.xvtoi.vmid)
.endc
.end
