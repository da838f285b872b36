phase selector transient: spacing, edges, delay, select glitch and power
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

.param fclk=3.0e9 tck={1/fclk} nev=8 tev={nev*tck} tstart=1n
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

* clock and modulus drivers
vckp ckip 0 pulse(1.0 1.4 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
vckn ckin 0 pulse(1.4 1.0 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
xdck ckip ckin clkp clkn vddhb 0 cmldrv
vmdp mdip 0 pulse(1.0 1.4 {tstart+tev+15p} {tdrv} {tdrv} {2*tck-tdrv} {tev})
vmdn mdin 0 pulse(1.4 1.0 {tstart+tev+15p} {tdrv} {tdrv} {2*tck-tdrv} {tev})
xdmd mdip mdin modp modn vddhb 0 cmldrv

* select pattern, taken by flops on the falling edge of lag like the logic. The first
* event warms the cell up and is left out of the figures
.param tpat={tstart+2*tev+1.5*tck}
vd0 d0b 0 pulse(0 {vdd} {tpat} 30p 30p {tev-30p} {2*tev})
vd1 d1b 0 pulse(0 {vdd} {tpat} 30p 30p {2*tev-30p} {4*tev})
vd2 d2b 0 pulse({vdd} 0 {tpat} 30p 30p {tev-30p} {2*tev})
vd3 d3b 0 pulse({vdd} 0 {tpat} 30p 30p {2*tev-30p} {4*tev})
vrst rstb 0 pulse(0 {vdd} 0.5n 30p 30p 1 2)
xi0 d0 d0b vddb 0 sg13g2_inv_1
xi1 d1 d1b vddb 0 sg13g2_inv_1
xi2 d2 d2b vddb 0 sg13g2_inv_1
xi3 d3 d3b vddb 0 sg13g2_inv_1
xf0 sel0 sq0 lagb d0 rstb vddb 0 sg13g2_dfrbp_1
xf1 sel1 sq1 lagb d1 rstb vddb 0 sg13g2_dfrbp_1
xf2 sel2 sq2 lagb d2 rstb vddb 0 sg13g2_dfrbp_1
xf3 sel3 sq3 lagb d3 rstb vddb 0 sg13g2_dfrbp_1

xdut clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias vddh vdd 0 phase_selector

* pfd inputs and wires
xl0 pfd0 fb0 vddb vddb 0 sg13g2_nand2_2
xl1 pfd1 fb1 vddb vddb 0 sg13g2_nand2_2
xl2 pfd2 fb2 vddb vddb 0 sg13g2_nand2_2
xl3 pfd3 fb3 vddb vddb 0 sg13g2_nand2_2
xw0 fb0 0 cparasitic C=20f
xw1 fb1 0 cparasitic C=20f
xw2 fb2 0 cparasitic C=20f
xw3 fb3 0 cparasitic C=20f

* logic clock on lag, and the same load on lead
xg1 lagb lag vddb 0 sg13g2_inv_2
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
foreach frequency 3.0e9 1.8e9
  alterparam fclk = $frequency
  reset
  let period = 1/$frequency
  let tstop = 1n + 6*8*period + 6*period
  tran 0.5p $&tstop 0 4p
  let clk = v(clkp)-v(clkn)
  let mod = v(modp)-v(modn)
  let ivddh = i(vvddh)
  let ivdd = i(vvdd)
  let vddh = v(vddh)
  let vdd = v(vdd)
  let mhz = $frequency/1e6
  set stem = sel_tran_$&mhz
  wrdata $stem clk mod lead lag fb0 fb1 fb2 fb3 sel0 sel1 sel2 sel3 vdd vddh ivdd ivddh ibias
+ xdut.ckp xdut.ckn xdut.am_et xdut.am_eh xdut.as_et xdut.as_eh xdut.bm_et xdut.bm_eh xdut.bs_et xdut.bs_eh
+ xdut.dm_et xdut.dm_eh xdut.ka_lp xdut.ka_ln xdut.kb_lp xdut.kb_ln
end
.endc
.end
