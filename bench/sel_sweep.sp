phase selector sweep: modulus edge placement against the lead capture
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* the modulus pulse repeats every 4 periods plus one step, so its placement walks over the period
.param fclk=3.0e9 tck={1/fclk} step=8p offset=0 tev={4*tck+step} tstart=1n
.param tdrv=30p

* ring-like cml driver: npn pair, rppd loads, 50 ohm source
.subckt cmldrv inp inn outp outn vddh vss
rsp inp bp 50
rsn inn bn 50
xq1 outn bp e vss npn13G2 Nx=4
xq2 outp bn e vss npn13G2 Nx=4
xr1 vcm outn vss rppd w=1u l=1.66u m=1 b=0
xr2 vcm outp vss rppd w=1u l=1.66u m=1 b=0
xrc vddh vcm vss rppd w=4u l=0.5u m=1 b=0
itail e vss dc 0.7m
.ends

* the rppd body net of the cells
.global sub!
vsub sub! 0 0

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vbenchh vddhb 0 {vddh}
* ptat bias through 17, 20 and 26 uA at -40, 27 and 125 C
bbias 0 ibias i=1e-6*(18.683+0.046072*temper+9.9687e-5*temper*temper)

vckp ckip 0 pulse(1.0 1.4 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
vckn ckin 0 pulse(1.4 1.0 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
xdck ckip ckin clkp clkn vddhb 0 cmldrv
vmdp mdip 0 pulse(1.0 1.4 {tstart+4*tck+offset} {tdrv} {tdrv} {2*tck-tdrv} {tev})
vmdn mdin 0 pulse(1.4 1.0 {tstart+4*tck+offset} {tdrv} {tdrv} {2*tck-tdrv} {tev})
xdmd mdip mdin modp modn vddhb 0 cmldrv

* selects held low
xt0 sel0 vddb vddb 0 sg13g2_inv_1
xt1 sel1 vddb vddb 0 sg13g2_inv_1
xt2 sel2 vddb vddb 0 sg13g2_inv_1
xt3 sel3 vddb vddb 0 sg13g2_inv_1

xdut clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias vddh vdd 0 phase_selector

xl0 pfd0 fb0 vddb vddb 0 sg13g2_nand2_2
xl1 pfd1 fb1 vddb vddb 0 sg13g2_nand2_2
xl2 pfd2 fb2 vddb vddb 0 sg13g2_nand2_2
xl3 pfd3 fb3 vddb vddb 0 sg13g2_nand2_2
xw0 fb0 0 cparasitic C=20f
xw1 fb1 0 cparasitic C=20f
xw2 fb2 0 cparasitic C=20f
xw3 fb3 0 cparasitic C=20f
xg1 lg1 lag vddb 0 sg13g2_inv_2
xg2 lg2 lag vddb 0 sg13g2_inv_2
xwg lag 0 cparasitic C=30f
xh1 ld1 lead vddb 0 sg13g2_inv_2
xh2 ld2 lead vddb 0 sg13g2_inv_2
xwh lead 0 cparasitic C=30f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5p 64n 0 4p
let clk = v(clkp)-v(clkn)
let mod = v(modp)-v(modn)
let vdd = v(vdd)
wrdata sel_sweep_coarse clk mod lead vdd

* finer steps across the clkp rising edge
alterparam step=2p
alterparam offset=-16p
reset
tran 0.5p 27n 0 4p
let clk = v(clkp)-v(clkn)
let mod = v(modp)-v(modn)
let vdd = v(vdd)
wrdata sel_sweep_fine clk mod lead vdd
.endc
.end
