atrova behavioural loop, FCW 24.3
.include header.spice
.include cells.spice

* first reference edge, 0.5 ns ahead of the mean feedback edge (set by model/run_model.py)
.param ref_start=39.0003n
.param hold_end={ref_start-2n}
.param icp=30u

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* oscillator
nring vtune outp outn outq outqb vddh 0 ring_model
.model ring_model ring f_centre=2.43e9 kvco=0.8e9 v_centre=0.6 swing=0.35
aclock [%vd(outp outn)] [clock] ring_edge
.model ring_edge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* divider and lead/lag selection, Verilator
aselector [clock ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] [lead lag fb3 fb2 fb1 fb0] selector
.model selector d_cosim simulation="./mmd_selector.so" delay=30p irreversible=2

* lag-domain logic, Icarus
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
alogic [lag rst_n] [ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=200p

* reference, and a hold that keeps the pumps off until it starts
vref refin 0 pulse(0 {vdd} {ref_start} 1p 1p 5n 10n)
vhold holdin 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end+1p} 0)
ainputs [reset refin holdin] [rst_n ref hold] edge
.model edge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* four tri-state pfds with a 150 ps reset delay
.subckt pfd_model ref fb hold up dn
apull one high
.model high d_pullup load=1f
aup one ref null clear up null flop
adown one fb null clear dn null flop
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p
aboth [up dn] both reset_delay
.model reset_delay d_and rise_delay=150p fall_delay=150p
aclear [both hold] clear fast_or
.model fast_or d_or rise_delay=1p fall_delay=1p
.ends

xpfd0 ref fb0 hold up0 dn0 pfd_model
xpfd1 ref fb1 hold up1 dn1 pfd_model
xpfd2 ref fb2 hold up2 dn2 pfd_model
xpfd3 ref fb3 hold up3 dn3 pfd_model

* four pump elements steering into vctrl
apump [up0 dn0 up1 dn1 up2 dn2 up3 dn3] [upa0 dna0 upa1 dna1 upa2 dna2 upa3 dna3] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump 0 vctrl i={icp}*(v(upa0)-v(dna0)+v(upa1)-v(dna1)+v(upa2)-v(dna2)+v(upa3)-v(dna3))

* loop filter
c2 vctrl 0 3.1p
r1 vctrl filter 3.9k
c1 filter 0 94p
r3 vctrl vtune 5k
c3 vtune 0 0.8p
.ic v(vctrl)=0.6 v(filter)=0.6 v(vtune)=0.6

.options method=trap
.control
pre_osdi root/build/osdi/ring.osdi
save v(outp) v(outn) v(vctrl) v(vtune)
tran 8.23p 1.5u 0 8.23p
let vi = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata loop_model.txt vi v(vctrl) v(vtune)
eprvcd rst_n ref fb0 fb1 fb2 fb3 lead lag > loop_model.vcd
.endc
.end
