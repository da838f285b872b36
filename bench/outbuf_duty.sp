output buffer: duty cycle and power at 1.8 and 3.0 GHz
.include header.spice
.include cells.spice

.param fclk=3.0e9 tck={1/fclk} tstart=0.2n tdrv=30p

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
vbenchh vddhb 0 {vddh}
* ptat bias through 17, 20 and 26 uA at -40, 27 and 125 C
bbias 0 ibias i=1e-6*(18.683+0.046072*temper+9.9687e-5*temper*temper)

vckp ckip 0 pulse(1.0 1.4 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
vckn ckin 0 pulse(1.4 1.0 {tstart} {tdrv} {tdrv} {tck/2-tdrv} {tck})
xdrv ckip ckin inp inn vddhb 0 cmldrv

xdut inp inn clk_out ibias vddh vdd 0 outbuf

* tile clock load
xload clk_out 0 cparasitic C=100f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach frequency 3.0e9 1.8e9
  alterparam fclk = $frequency
  reset
  let tstop = 12n + 30/$frequency
  tran 0.5p $&tstop 0 4p
  let out = v(clk_out)
  let ivddh = i(vvddh)
  let ivdd = i(vvdd)
  let vddh = v(vddh)
  let vdd = v(vdd)
  let mhz = $frequency/1e6
  set stem = outbuf_$&mhz
  wrdata $stem out vdd vddh ivdd ivddh
end
.endc
.end
