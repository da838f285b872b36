atrova oscillator: gains from sines on vddh and vdd at one band and control voltage
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include root/spice/bias.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/bench/osc_loads.spice

.global sub!
vsub sub! 0 0

* read by bench/osc.py, which sets band and control to the word's operating point; the ring runs
* quiet from start to onset, then both rails carry a sine, vdd at twice the frequency of vddh so
* that one fit separates them
* the quiet cycles start at 14 ns because the ring's frequency still creeps by tenths of a
* percent in the first 10 ns, and the fit takes its mean from them
.param start=14n onset=18n skip=5n stop=78n ripple=10meg amplitude=50m
.param band=3 control={vdd/2}

vddh vddh 0 sin({vddh} {amplitude} {ripple} {onset})
vdd vdd 0 sin({vdd} {amplitude} {2*ripple} {onset})
vtune tunesrc 0 {control}
rtune tunesrc vtune 5k
vband0 bandsrc0 0 {vdd*(band-2*floor(band/2))}
vband1 bandsrc1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 bandsrc2 0 {vdd*floor(band/4)}
rband0 bandsrc0 band0 50
rband1 bandsrc1 band1 50
rband2 bandsrc2 band2 50

xvco vtune band0 band1 band2 ibias ibias_flat outp outn outq outqb a1p a1n a3p a3n vddh vdd 0 vco
* start-up kick: an .ic on the ring defeats the operating point
ikick 0 a1p pulse(0 200u 0 50p 50p 200p 1)

* bias block with its own start-up and enable on the rippled rails, as in the top; the pump's
* reference line goes into a diode like the pump's input
xbias vddh vdd 0 en ibias ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xtien en vdd 0 sg13g2_tiehi
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=0.5u l=1u

* next stages as in the top
* the next stages' rails sit low (vddh 0.45 V down, vdd at zero) until the operating point is
* found, and then follow the rippled rails: fully powered, their latches leave the operating
* point no unique solution, and unpowered, the ring forward-biases their input transistors
bload vload 0 v=v(vddh)-0.45*max(1-max(time-0.2n,0)/1n,0)
bloadl vloadl 0 v=v(vdd)*min(max(time-0.2n,0)/1n,1)
xloads outp outn outq outqb a1p a1n a3p a3n ibias_mmd ibias_sel ibias_buf vload vloadl 0 osc_loads

* a 1 Tohm shunt on every node gives the unpowered next stages' nets a DC path
* KLU is chosen over the default Sparse 1.3 because it reads the same frequency to seven digits
* in some 20% less CPU time
.options method=trap rshunt=1e12 klu
.control
set num_threads=1
tran 10p 78.05n 0 10p
rusage trantime tranpoints traniter
wrdata osc_supply.txt v(outp)-v(outn)
meas tran band_bit0 find v(band0) at=10n
meas tran band_bit1 find v(band1) at=10n
meas tran band_bit2 find v(band2) at=10n
.endc
.end
