mmd testbench: operating point with ibias held at zero
.include header.spice
.include cells.spice
.include root/spice/mmd.spice
.include sg13g2_stdcell.spice
.global sub!

.param freq=3e9

* supplies
vsub sub! 0 0
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vdrv vddhd 0 {vddh}
vload vddhl 0 {vddh}
vbench vddb 0 {vdd}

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

.control
set num_threads=1
op
echo "unbiased_c1_p1_ed = $&v(xmmd.xcell1.p1_ed)"
echo "unbiased_c1_p1_eh = $&v(xmmd.xcell1.p1_eh)"
echo "unbiased_c1_p1_s = $&v(xmmd.xcell1.p1_s)"
echo "unbiased_c1_p2_ed = $&v(xmmd.xcell1.p2_ed)"
echo "unbiased_c1_p2_eh = $&v(xmmd.xcell1.p2_eh)"
echo "unbiased_c1_p2_s = $&v(xmmd.xcell1.p2_s)"
echo "unbiased_c1_e1_ed = $&v(xmmd.xcell1.e1_ed)"
echo "unbiased_c1_e1_eh = $&v(xmmd.xcell1.e1_eh)"
echo "unbiased_c1_e1_s = $&v(xmmd.xcell1.e1_s)"
echo "unbiased_c1_e2_ed = $&v(xmmd.xcell1.e2_ed)"
echo "unbiased_c1_e2_eh = $&v(xmmd.xcell1.e2_eh)"
echo "unbiased_c1_e2_s = $&v(xmmd.xcell1.e2_s)"
echo "unbiased_c1_x_ed = $&v(xmmd.xcell1.x_ed)"
echo "unbiased_c1_x_eh = $&v(xmmd.xcell1.x_eh)"
echo "unbiased_c1_x_s = $&v(xmmd.xcell1.x_s)"
echo "unbiased_c1_ckp = $&v(xmmd.xcell1.ckp)"
echo "unbiased_c1_ckn = $&v(xmmd.xcell1.ckn)"
echo "unbiased_c2_p1_ed = $&v(xmmd.xcell2.p1_ed)"
echo "unbiased_c2_p1_eh = $&v(xmmd.xcell2.p1_eh)"
echo "unbiased_c2_p1_s = $&v(xmmd.xcell2.p1_s)"
echo "unbiased_c2_p2_ed = $&v(xmmd.xcell2.p2_ed)"
echo "unbiased_c2_p2_eh = $&v(xmmd.xcell2.p2_eh)"
echo "unbiased_c2_p2_s = $&v(xmmd.xcell2.p2_s)"
echo "unbiased_c2_e1_ed = $&v(xmmd.xcell2.e1_ed)"
echo "unbiased_c2_e1_eh = $&v(xmmd.xcell2.e1_eh)"
echo "unbiased_c2_e1_s = $&v(xmmd.xcell2.e1_s)"
echo "unbiased_c2_e2_ed = $&v(xmmd.xcell2.e2_ed)"
echo "unbiased_c2_e2_eh = $&v(xmmd.xcell2.e2_eh)"
echo "unbiased_c2_e2_s = $&v(xmmd.xcell2.e2_s)"
echo "unbiased_c2_x_ed = $&v(xmmd.xcell2.x_ed)"
echo "unbiased_c2_x_eh = $&v(xmmd.xcell2.x_eh)"
echo "unbiased_c2_x_s = $&v(xmmd.xcell2.x_s)"
echo "unbiased_c2_ckp = $&v(xmmd.xcell2.ckp)"
echo "unbiased_c2_ckn = $&v(xmmd.xcell2.ckn)"
.endc
.end
