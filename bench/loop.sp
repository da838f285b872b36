atrova closed loop, every analog block on transistors
* a template: bench/loop.py fills in its fields and writes the deck into its run folder
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include root/spice/vco.spice
.include root/spice/mmd.spice
.include root/spice/atrova.spice
.include root/spice/logic.spice
.include loop_setup.spice
$initial

.global sub!
vsub sub! 0 0

* supplies: analog rails apart from the logic's, so power counts the analog blocks alone
vddh vddh 0 $supply_h
vdda vdda 0 $supply_a
vddl vddl 0 $supply_a

* reference: 50 ohm source, 100 ps edges
vref refsrc 0 pulse(0 {vdd} ${tref} 100p 100p 4.9n 10n)
rref refsrc ref 50

vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})

* pump hold until just before the first reference edge, through a logic-like driver
vpfdhold pfd_hold_in 0 pwl(0 {vdd} ${hold_end} {vdd} ${hold_fall} 0)
xpfdhold pfd_hold pfd_hold_in vddl 0 sg13g2_buf_2

xtop ref en hold pfd_hold boost band0 band1 band2 code0 code1 ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3
+ lag div16 bias_ok clk_out vctrl vtune ring_phase0 ring_phase1 ring_phase2 ring_phase3 vddh vdda 0 atrova_analog
* the ten cycles and the ripple run hold no retarget, so the boost stays off
xtie_boost boost vddl 0 sg13g2_tielo
xlogic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vddl 0 logic

* the lock detector's flops on ring_phase, taken at the falling edge of ref
xrefn refn ref vddl 0 sg13g2_inv_1
xphase0 phase_q0 refn ring_phase0 vddl vddl 0 sg13g2_dfrbpq_1
xphase1 phase_q1 refn ring_phase1 vddl vddl 0 sg13g2_dfrbpq_1
xphase2 phase_q2 refn ring_phase2 vddl vddl 0 sg13g2_dfrbpq_1
xphase3 phase_q3 refn ring_phase3 vddl vddl 0 sg13g2_dfrbpq_1

* tile load
xload clk_out 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

* a 1 Tohm shunt on every node lets the divider latches find an operating point
* with every net held by .ic the plain newton start does not converge, and each of its iterations
* pays for the held nets, so the operating point goes straight to coarse gmin steps
.options method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12 noopiter gminfactor=100

.control
set num_threads=1
* the d_cosim bridges would cut trtol to 1 for the whole deck; keep the default of 7
set xtrtol=7
$control
.endc
.end
