mmd testbench: unbiased state, clock running and ibias held at zero
.include header.spice
.include cells.spice
.include root/spice/mmd.spice
.include sg13g2_stdcell.spice
.global sub!

.param freq=3e9 tstop=20n

* supplies ramp from zero, so no operating point of the latches is needed
* bench parts have their own sources so the divider's power is read alone
vsub sub! 0 0
vvddh vddh 0 pwl(0 0 1n {vddh})
vvdd vdd 0 pwl(0 0 1n {vdd})
vdrv vddhd 0 pwl(0 0 1n {vddh})
vload vddhl 0 pwl(0 0 1n {vddh})
vbench vddb 0 pwl(0 0 1n {vdd})

* the bias block has not started
bibias 0 ibias i=0

* ring-like clock: pulse pair through 50 ohm into an npn pair with rppd loads
vpos pos 0 pulse(0.9 1.3 0 30p 30p {0.5/freq - 30p} {1/freq})
vneg neg 0 pulse(1.3 0.9 0 30p 30p {0.5/freq - 30p} {1/freq})
rpos pos bpos 50
rneg neg bneg 50
xqdp clkn bpos edrv 0 npn13G2 Nx=2
xqdn clkp bneg edrv 0 npn13G2 Nx=2
idrv edrv 0 dc 0.8m
xrdp vddhd clkp sub! rppd w=2u l=3.12u m=1 b=0
xrdn vddhd clkn sub! rppd w=2u l=3.12u m=1 b=0
xcclkp clkp 0 cparasitic C=10f
xcclkn clkn 0 cparasitic C=10f

xmmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd 0 mmd

* modulus load: one cml flop data input and its wire
xqlp colp modp elod 0 npn13G2 Nx=1
xqln coln modn elod 0 npn13G2 Nx=1
ilod elod 0 dc 0.3m
xrlp vddhl colp sub! rppd w=0.5u l=2.25u m=1 b=0
xrln vddhl coln sub! rppd w=0.5u l=2.25u m=1 b=0
xcmodp modp 0 cparasitic C=20f
xcmodn modn 0 cparasitic C=20f

* div16 load
xdivload div16out div16 vddb 0 sg13g2_inv_1

* ratio 16
xinv0 ratio0 vddb vddb 0 sg13g2_inv_1
xinv1 ratio1 vddb vddb 0 sg13g2_inv_1
xinv2 ratio2 vddb vddb 0 sg13g2_inv_1
xinv3 ratio3 vddb vddb 0 sg13g2_inv_1

.options method=trap
.tran {1/(50*freq)} {tstop} 0 {1/(50*freq)} uic

* highest node on any thin-oxide tail switch or its gate once the supplies have settled
.meas tran vnode_1p1ed max v(xmmd.xcell1.p1_ed) from={tstop/2} to={tstop}
.meas tran vnode_1p1eh max v(xmmd.xcell1.p1_eh) from={tstop/2} to={tstop}
.meas tran vnode_1p1s max v(xmmd.xcell1.p1_s) from={tstop/2} to={tstop}
.meas tran vnode_1p2ed max v(xmmd.xcell1.p2_ed) from={tstop/2} to={tstop}
.meas tran vnode_1p2eh max v(xmmd.xcell1.p2_eh) from={tstop/2} to={tstop}
.meas tran vnode_1p2s max v(xmmd.xcell1.p2_s) from={tstop/2} to={tstop}
.meas tran vnode_1e1ed max v(xmmd.xcell1.e1_ed) from={tstop/2} to={tstop}
.meas tran vnode_1e1eh max v(xmmd.xcell1.e1_eh) from={tstop/2} to={tstop}
.meas tran vnode_1e1s max v(xmmd.xcell1.e1_s) from={tstop/2} to={tstop}
.meas tran vnode_1e2ed max v(xmmd.xcell1.e2_ed) from={tstop/2} to={tstop}
.meas tran vnode_1e2eh max v(xmmd.xcell1.e2_eh) from={tstop/2} to={tstop}
.meas tran vnode_1e2s max v(xmmd.xcell1.e2_s) from={tstop/2} to={tstop}
.meas tran vnode_1xed max v(xmmd.xcell1.x_ed) from={tstop/2} to={tstop}
.meas tran vnode_1xeh max v(xmmd.xcell1.x_eh) from={tstop/2} to={tstop}
.meas tran vnode_1xs max v(xmmd.xcell1.x_s) from={tstop/2} to={tstop}
.meas tran vgate_1ckp max v(xmmd.xcell1.ckp) from={tstop/2} to={tstop}
.meas tran vgate_1ckn max v(xmmd.xcell1.ckn) from={tstop/2} to={tstop}
.meas tran vnode_2p1ed max v(xmmd.xcell2.p1_ed) from={tstop/2} to={tstop}
.meas tran vnode_2p1eh max v(xmmd.xcell2.p1_eh) from={tstop/2} to={tstop}
.meas tran vnode_2p1s max v(xmmd.xcell2.p1_s) from={tstop/2} to={tstop}
.meas tran vnode_2p2ed max v(xmmd.xcell2.p2_ed) from={tstop/2} to={tstop}
.meas tran vnode_2p2eh max v(xmmd.xcell2.p2_eh) from={tstop/2} to={tstop}
.meas tran vnode_2p2s max v(xmmd.xcell2.p2_s) from={tstop/2} to={tstop}
.meas tran vnode_2e1ed max v(xmmd.xcell2.e1_ed) from={tstop/2} to={tstop}
.meas tran vnode_2e1eh max v(xmmd.xcell2.e1_eh) from={tstop/2} to={tstop}
.meas tran vnode_2e1s max v(xmmd.xcell2.e1_s) from={tstop/2} to={tstop}
.meas tran vnode_2e2ed max v(xmmd.xcell2.e2_ed) from={tstop/2} to={tstop}
.meas tran vnode_2e2eh max v(xmmd.xcell2.e2_eh) from={tstop/2} to={tstop}
.meas tran vnode_2e2s max v(xmmd.xcell2.e2_s) from={tstop/2} to={tstop}
.meas tran vnode_2xed max v(xmmd.xcell2.x_ed) from={tstop/2} to={tstop}
.meas tran vnode_2xeh max v(xmmd.xcell2.x_eh) from={tstop/2} to={tstop}
.meas tran vnode_2xs max v(xmmd.xcell2.x_s) from={tstop/2} to={tstop}
.meas tran vgate_2ckp max v(xmmd.xcell2.ckp) from={tstop/2} to={tstop}
.meas tran vgate_2ckn max v(xmmd.xcell2.ckn) from={tstop/2} to={tstop}

.control
set num_threads=1
run
.endc
.end
