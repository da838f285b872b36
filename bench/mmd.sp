mmd testbench: ring-like cml clock in, ratio sequence from a retimed modulus
.include header.spice
.include cells.spice
.include root/spice/mmd.spice
.include sg13g2_stdcell.spice
.global sub!

.param freq=3e9 tchange=20p tstop=200n

* supplies ramp from zero, so no operating point of the latches is needed
* bench parts have their own sources so the divider's power is read alone
vsub sub! 0 0
vvddh vddh 0 pwl(0 0 1n {vddh})
vvdd vdd 0 pwl(0 0 1n {vdd})
vdrv vddhd 0 pwl(0 0 1n {vddh})
vload vddhl 0 pwl(0 0 1n {vddh})
vbench vddb 0 pwl(0 0 1n {vdd})

* ptat bias standing in for the bias block, 17 uA at -40 C to 26 uA at 125 C
bibias 0 ibias i={17u + (temper + 40)*9u/165}

* ring-like clock: pulse pair through 50 ohm into an npn pair with rppd loads
vpos pos 0 pulse(0.9 1.3 0 30p 30p {0.5/freq - 30p} {1/freq})
vneg neg 0 pulse(1.3 0.9 0 30p 30p {0.5/freq - 30p} {1/freq})
rpos pos bpos 50
rneg neg bneg 50
xqdp clkn bpos edrv 0 npn13G2 Nx=2
xqdn clkp bneg edrv 0 npn13G2 Nx=2
idrv edrv 0 pwl(0 0 1n 0.8m)
xrdp vddhd clkp sub! rppd w=2u l=3.12u m=1 b=0
xrdn vddhd clkn sub! rppd w=2u l=3.12u m=1 b=0
xcclkp clkp 0 cparasitic C=10f
xcclkn clkn 0 cparasitic C=10f

xmmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd 0 mmd

* modulus load: one cml flop data input and its wire
xqlp colp modp elod 0 npn13G2 Nx=1
xqln coln modn elod 0 npn13G2 Nx=1
ilod elod 0 pwl(0 0 1n 0.3m)
xrlp vddhl colp sub! rppd w=0.5u l=2.25u m=1 b=0
xrln vddhl coln sub! rppd w=0.5u l=2.25u m=1 b=0
xcmodp modp 0 cparasitic C=20f
xcmodn modn 0 cparasitic C=20f

* div16 load
xdivload div16out div16 vddb 0 sg13g2_inv_1

* retimed copy of the modulus: lead and lag flops on the clock, ratio stepped on lag falling
bclk ckdiff 0 v=v(clkp)-v(clkn)
bmod moddiff 0 v=v(modp)-v(modn)
aadc [ckdiff moddiff] [dclk dmod] adcmodel
.model adcmodel adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
azero dzero zeromodel
.model zeromodel d_pulldown(load=1f)
aone done onemodel
.model onemodel d_pullup(load=1f)
alead dmod dclk dzero dzero lead leadb dffmodel
alag lead dclk dzero dzero lag lagb dffmodel
.model dffmodel d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
aseq [done] lagb dzero [nb0 nb1 nb2 nb3] seqmodel
.model seqmodel d_state(clk_delay={tchange} reset_delay=5p state_file="mmd_states.in" reset_state=0)
adac [nb0 nb1 nb2 nb3] [ab0 ab1 ab2 ab3] dacmodel
.model dacmodel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* ratio bits through kit inverters
xinv0 ratio0 ab0 vddb 0 sg13g2_inv_1
xinv1 ratio1 ab1 vddb 0 sg13g2_inv_1
xinv2 ratio2 ab2 vddb 0 sg13g2_inv_1
xinv3 ratio3 ab3 vddb 0 sg13g2_inv_1

.save v(clkp) v(clkn) v(modp) v(modn) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(div16) i(vvddh) i(vvdd)
.save v(xmmd.xcell1.p1_ed) v(xmmd.xcell1.p1_eh) v(xmmd.xcell1.p2_ed) v(xmmd.xcell1.p2_eh) v(xmmd.xcell1.e1_ed)
.save v(xmmd.xcell1.e1_eh) v(xmmd.xcell1.e2_ed) v(xmmd.xcell1.e2_eh) v(xmmd.xcell1.x_ed) v(xmmd.xcell1.x_eh)
.save v(xmmd.xcell2.p1_ed) v(xmmd.xcell2.p1_eh) v(xmmd.xcell2.p2_ed) v(xmmd.xcell2.p2_eh) v(xmmd.xcell2.e1_ed)
.save v(xmmd.xcell2.e1_eh) v(xmmd.xcell2.e2_ed) v(xmmd.xcell2.e2_eh) v(xmmd.xcell2.x_ed) v(xmmd.xcell2.x_eh)
.save v(xmmd.xcell1.p1_s) v(xmmd.xcell1.p2_s) v(xmmd.xcell1.e1_s) v(xmmd.xcell1.e2_s) v(xmmd.xcell1.x_s)
.save v(xmmd.xcell2.p1_s) v(xmmd.xcell2.p2_s) v(xmmd.xcell2.e1_s) v(xmmd.xcell2.e2_s) v(xmmd.xcell2.x_s)

.options method=trap
.tran {1/(50*freq)} {tstop} 0 {1/(50*freq)} uic

.meas tran ivddh avg i(vvddh) from={tstop/2} to={tstop}
.meas tran ivdd avg i(vvdd) from={tstop/2} to={tstop}

* thin-oxide check on the tail switches
.meas tran vnode_1p1ed max v(xmmd.xcell1.p1_ed) from={tstop/4} to={tstop}
.meas tran vnode_1p1eh max v(xmmd.xcell1.p1_eh) from={tstop/4} to={tstop}
.meas tran vnode_1p2ed max v(xmmd.xcell1.p2_ed) from={tstop/4} to={tstop}
.meas tran vnode_1p2eh max v(xmmd.xcell1.p2_eh) from={tstop/4} to={tstop}
.meas tran vnode_1e1ed max v(xmmd.xcell1.e1_ed) from={tstop/4} to={tstop}
.meas tran vnode_1e1eh max v(xmmd.xcell1.e1_eh) from={tstop/4} to={tstop}
.meas tran vnode_1e2ed max v(xmmd.xcell1.e2_ed) from={tstop/4} to={tstop}
.meas tran vnode_1e2eh max v(xmmd.xcell1.e2_eh) from={tstop/4} to={tstop}
.meas tran vnode_1xed max v(xmmd.xcell1.x_ed) from={tstop/4} to={tstop}
.meas tran vnode_1xeh max v(xmmd.xcell1.x_eh) from={tstop/4} to={tstop}
.meas tran vnode_2p1ed max v(xmmd.xcell2.p1_ed) from={tstop/4} to={tstop}
.meas tran vnode_2p1eh max v(xmmd.xcell2.p1_eh) from={tstop/4} to={tstop}
.meas tran vnode_2p2ed max v(xmmd.xcell2.p2_ed) from={tstop/4} to={tstop}
.meas tran vnode_2p2eh max v(xmmd.xcell2.p2_eh) from={tstop/4} to={tstop}
.meas tran vnode_2e1ed max v(xmmd.xcell2.e1_ed) from={tstop/4} to={tstop}
.meas tran vnode_2e1eh max v(xmmd.xcell2.e1_eh) from={tstop/4} to={tstop}
.meas tran vnode_2e2ed max v(xmmd.xcell2.e2_ed) from={tstop/4} to={tstop}
.meas tran vnode_2e2eh max v(xmmd.xcell2.e2_eh) from={tstop/4} to={tstop}
.meas tran vnode_2xed max v(xmmd.xcell2.x_ed) from={tstop/4} to={tstop}
.meas tran vnode_2xeh max v(xmmd.xcell2.x_eh) from={tstop/4} to={tstop}

.meas tran vtail_1p1 min v(xmmd.xcell1.p1_s) from={tstop/4} to={tstop}
.meas tran vtail_1p2 min v(xmmd.xcell1.p2_s) from={tstop/4} to={tstop}
.meas tran vtail_1e1 min v(xmmd.xcell1.e1_s) from={tstop/4} to={tstop}
.meas tran vtail_1e2 min v(xmmd.xcell1.e2_s) from={tstop/4} to={tstop}
.meas tran vtail_1x min v(xmmd.xcell1.x_s) from={tstop/4} to={tstop}
.meas tran vtail_2p1 min v(xmmd.xcell2.p1_s) from={tstop/4} to={tstop}
.meas tran vtail_2p2 min v(xmmd.xcell2.p2_s) from={tstop/4} to={tstop}
.meas tran vtail_2e1 min v(xmmd.xcell2.e1_s) from={tstop/4} to={tstop}
.meas tran vtail_2e2 min v(xmmd.xcell2.e2_s) from={tstop/4} to={tstop}
.meas tran vtail_2x min v(xmmd.xcell2.x_s) from={tstop/4} to={tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata mmd_wave.txt v(clkp) v(clkn) v(modp) v(modn) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(div16)
rusage totcputime
.endc
.end
