vector pfd, vector pump, loop filter and bias at the lock point, feedback edges from sources
* a template: bench/pfdcp.py fills in its fields and writes the deck into its run folder
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice
.global sub!
* trtol=1: at the default of 7 the steps over the pump's switching edges lose about 5 fC a cycle
.options method=trap trtol=1

vsub sub! 0 0
vss vss 0 0

* separate rails so that the power of the pfds and of the pumps can be told apart
vddh vddh 0 {vddh}
vddb vddb 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* bias, with diode loads in place of the ring's and the cml cells' mirror inputs
xbias vddh vddb vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xtie_en en vddl vss sg13g2_tiehi
xm_cml0 ibias_cml0 ibias_cml0 vss vss sg13_lv_nmos w=2u l=1u
xm_cml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=2u l=1u
xm_cml2 ibias_cml2 ibias_cml2 vss vss sg13_lv_nmos w=2u l=1u

* reference: 50 ohm source, 100 ps edges
vref refsrc 0 pulse(0 {vdd} $tref 100p 100p 4.9n 10n)
rref refsrc ref 50

* feedback: one source an element through the selector's kit mux
vfb0 fbsrc0 0 $fb0
vfb1 fbsrc1 0 $fb1
vfb2 fbsrc2 0 $fb2
vfb3 fbsrc3 0 $fb3
rfb0 fbsrc0 fba0 50
rfb1 fbsrc1 fba1 50
rfb2 fbsrc2 fba2 50
rfb3 fbsrc3 fba3 50
xmux0 fb0 fba0 vss vss vddl vss sg13g2_mux2_1
xmux1 fb1 fba1 vss vss vddl vss sg13g2_mux2_1
xmux2 fb2 fba2 vss vss vddl vss sg13g2_mux2_1
xmux3 fb3 fba3 vss vss vddl vss sg13g2_mux2_1

* pfds held in reset for the operating point and released at 1 ns, as the logic would
vpfdhold pfd_hold_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xpfdhold pfd_hold pfd_hold_in vddl vss sg13g2_buf_2

xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3
+ vddp vss vpfd

* pump code of the band in use, from the logic's table
xtie_code0 code0 vddl vss ${code0}
xtie_code1 code1 vddl vss ${code1}
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp cpout
+ vddc vss vcp

* the meter reads the pump's charge into the filter
vmeter cpout vctrl 0
xtie_hold hold vddl vss sg13g2_tielo
xtie_boost boost vddl vss sg13g2_tielo
xfilter vctrl vtune hold vref_mid vddc vss boost loop_filter

* the v-to-i is the filter's load, biased by the ring's current and the flat reference
xvtoi vtune ibias_ring ibias_flat vmain vlatch vcas vddh vss vtoi

.ic v(vctrl)=$vtune v(cpout)=$vtune v(vtune)=$vtune v(xfilter.zero)=$vtune

.control
set num_threads=1
tran $tmax $tstop 0 $tmax
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata $waves v(ref) v(fb0) v(fb1) v(fb2) v(fb3) i(vmeter) v(vtune)
meas tran ipfd avg i(vddp) from=$tpower to=$tstop
meas tran icp avg i(vddc) from=$tpower to=$tstop
let power_pfd_mw = -1e3 * ipfd * v(vddp)[0]
let power_cp_mw = -1e3 * icp * v(vddc)[0]
let bias_ok_v = v(bias_ok)[0]
print power_pfd_mw power_cp_mw bias_ok_v
.endc
.end
