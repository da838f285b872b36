divider, phase selector and output buffer on their supplies before the bias starts
.include header.spice
.include cells.spice
.include root/spice/mmd.spice
.include sg13g2_stdcell.spice
.global sub!

* supplies ramp from zero in 50 ns and the state is read at 200 ns: with the trickle resistors on the
* tails no operating point of the unbiased latches converges
vsub sub! 0 0
vvddh vddh 0 pwl(0 0 50n {vddh})
vvdd vdd 0 pwl(0 0 50n {vdd})
vring vddr 0 pwl(0 0 50n {vddh})
vbench vddb 0 pwl(0 0 50n {vdd})

* the bias block has not started: no current on any ibias line
immd 0 ibias_mmd 0
isel 0 ibias_sel 0
ibuf 0 ibias_buf 0

* the ring has no tail current either, so its loads hold every phase at vddh
xrip vddr clkp sub! rppd w=2u l=4.976u m=1 b=0
xrin vddr clkn sub! rppd w=2u l=4.976u m=1 b=0
xrqp vddr clkq sub! rppd w=2u l=4.976u m=1 b=0
xrqn vddr clkqb sub! rppd w=2u l=4.976u m=1 b=0

xmmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias_mmd vddh vdd 0 mmd
xsel clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias_sel vddh vdd 0 phase_selector
xbuf clkq clkqb clk_out ibias_buf vddh vdd 0 outbuf

* logic outputs after reset: ratio 16, every element on lead
xinv0 ratio0 vddb vddb 0 sg13g2_inv_1
xinv1 ratio1 vddb vddb 0 sg13g2_inv_1
xinv2 ratio2 vddb vddb 0 sg13g2_inv_1
xinv3 ratio3 vddb vddb 0 sg13g2_inv_1
xsel0 sel0 vddb vddb 0 sg13g2_inv_1
xsel1 sel1 vddb vddb 0 sg13g2_inv_1
xsel2 sel2 vddb vddb 0 sg13g2_inv_1
xsel3 sel3 vddb vddb 0 sg13g2_inv_1

* loads
xdivload div16out div16 vddb 0 sg13g2_inv_1
xload clk_out 0 cparasitic C=100f

.options rshunt=1e12 method=gear
.control
set num_threads=1
set filetype=ascii
tran 0.1n 200n 0 0.05n uic
write mmd_unbiased.raw
.endc
.end
