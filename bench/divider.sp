divider and phase selector on transistors, ratio and select sequence from a logic-timed sequencer
* a template: bench/divider.py fills in its fields and writes the deck into its run folder
.include header.spice
.include cells.spice
.include root/spice/mmd.spice
.include root/spice/logic.spice

.global sub!
vsub sub! 0 0
.param freq=$freq

* supplies ramp from zero, so no operating point of the latches is needed; the clock source and
* the loads have their own
vvddh vddh 0 pwl(0 0 1n {vddh})
vvdd vdd 0 pwl(0 0 1n {vdd})
vddhb vddhb 0 pwl(0 0 1n {vddh})
vddb vddb 0 pwl(0 0 1n {vdd})

* the bias block's 20 uA lines, as that block gives them at this process and temperature
immd 0 ibias_mmd pwl(0 0 1n $bias)
isel 0 ibias_sel pwl(0 0 1n $bias)

* ring-like clock: a sine pair through 50 ohm into an npn pair with the ring's loads, which squares
* it to the ring's edges without the breakpoints of a pulse source
vpos pos 0 sin(1.1 0.2 {freq} 0 0 0)
vneg neg 0 sin(1.1 0.2 {freq} 0 0 180)
rpos pos bpos 50
rneg neg bneg 50
xqdp clkn bpos edrv 0 npn13G2 Nx=1
xqdn clkp bneg edrv 0 npn13G2 Nx=1
idrv edrv 0 pwl(0 0 1n 0.6m)
xrdp vddhb clkp sub! rppd w=2u l=4.976u m=1 b=0
xrdn vddhb clkn sub! rppd w=2u l=4.976u m=1 b=0
xcclkp clkp 0 cparasitic C=15f
xcclkn clkn 0 cparasitic C=15f

* the next ring stage's input pair
xqnp nextn clkp enext 0 npn13G2 Nx=1
xqnn nextp clkn enext 0 npn13G2 Nx=1
inext enext 0 pwl(0 0 1n 0.5m)
xrnp vddhb nextp sub! rppd w=2u l=4.976u m=1 b=0
xrnn vddhb nextn sub! rppd w=2u l=4.976u m=1 b=0

xmmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias_mmd vddh vdd 0 mmd
xsel clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias_sel vddh vdd 0 phase_selector

* pfd inputs: the pfd's own input inverter, the four gates behind it as 6 fF, and 20 fF of wire
.subckt pfd_input fb vdd vss
xmp ind fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn ind fb vss vss sg13_lv_nmos w=0.5u l=0.13u
xg ind vss cparasitic C=6f
xw fb vss cparasitic C=20f
.ends
xpfd0 fb0 vddb 0 pfd_input
xpfd1 fb1 vddb 0 pfd_input
xpfd2 fb2 vddb 0 pfd_input
xpfd3 fb3 vddb 0 pfd_input

* lead and lag wires; the logic's clock input is its bridge
xwlag lag 0 cparasitic C=30f
xwlead lead 0 cparasitic C=30f
xgl1 lagb lag vddb 0 sg13g2_inv_2
xgl2 leadb lead vddb 0 sg13g2_inv_2

* div16 into the logic
xdiv div16b div16 vddb 0 sg13g2_inv_1

* sequencer in the logic's place: same bridges, delay and output buffers. Reset is held for 5 ns,
* because the lag converter passes one pulse while the supplies ramp
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
xlogic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vddb 0 logic

* the print step of 1 ps keeps the first step short: at 21 ps it stopped the run (timestep too small)
.options method=trap rshunt=1e12
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p $stop 0 $step uic
rusage traniter tranpoints
wrdata divider_wave.txt v(clkp) v(clkn) v(modp) v(modn) v(lead) v(lag) v(fb0) v(fb1) v(fb2) v(fb3) v(sel0) v(sel1) v(sel2) v(sel3) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(div16)
.endc
.end
