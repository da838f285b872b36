atrova behavioural loop
* a template: model/behaviour.py fills in the fitted parameters and the schedule
.include header.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* oscillator: band a before the step, band b after it
nring vtune select outp outn outq outqb cycles divided vddh 0 ring_model
.model ring_model ring v_low=$v_low v_high=$v_high fa_low=$fa_low fa_mid=$fa_mid fa_high=$fa_high
+ fb_low=$fb_low fb_mid=$fb_mid fb_high=$fb_high kvddh=$kvddh vddh_nominal={vddh}
+ ratio_a=$ratio_a ratio_b=$ratio_b
vselect select 0 pwl(0 0 $step_at 0 $step_done 1)
aclock [%vd(outp outn)] [clock] ring_edge
.model ring_edge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* divider and lead/lag selection, Verilator
aselector [clock ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] [lead lag fb3 fb2 fb1 fb0] selector
.model selector d_cosim simulation="./mmd_selector.so" delay=$selector_delay irreversible=2

* unquantised divider, which feeds the pfds in place of the selector in a diagnostic run
aideal [divided] [ideal_edge] ring_edge
aideal_delay ideal_edge ifb ideal_delay
.model ideal_delay d_buffer rise_delay=$selector_delay fall_delay=$selector_delay

* lag-domain logic, Icarus, with the word taken from the second instance after the step
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
alogic [lag rst_n step] [ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=200p

* reference, pfds held until it starts and through a retarget's hold, and the word step
vref refin 0 pulse(0 {vdd} $ref_start 1p 1p 5n 10n)
vhold holdin 0 pwl(0 {vdd} $hold_end {vdd} $hold_fall 0$retarget_hold)
vstep stepin 0 pwl(0 0 $step_at 0 $step_done {vdd})
ainputs [reset refin holdin stepin] [rst_n ref hold step] edge
.model edge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* static offset of the reference path
aoffset ref ref_pfd offset
.model offset d_buffer rise_delay=$ref_delay fall_delay=$ref_delay

* four tri-state pfds; the and gate's delay makes up the reset overlap with the flop's reset
.subckt pfd_model ref fb hold up dn
apull one high
.model high d_pullup load=1f
aup one ref null clear up null flop
adown one fb null clear dn null flop
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p
aboth [up dn] both reset_delay
.model reset_delay d_and rise_delay=$and_delay fall_delay=$and_delay
aclear [both hold] clear fast_or
.model fast_or d_or rise_delay=1p fall_delay=1p
.ends

xpfd0 ref_pfd $feedback0 hold up0 dn0 pfd_model
xpfd1 ref_pfd $feedback1 hold up1 dn1 pfd_model
xpfd2 ref_pfd $feedback2 hold up2 dn2 pfd_model
xpfd3 ref_pfd $feedback3 hold up3 dn3 pfd_model

* four pump elements steering into vctrl
apump [up0 dn0 up1 dn1 up2 dn2 up3 dn3] [upa0 dna0 upa1 dna1 upa2 dna2 upa3 dna3] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump 0 vctrl i=(1+($boost_gain-1)*v(boost))*($up0*v(upa0)-$dn0*v(dna0)+$up1*v(upa1)-$dn1*v(dna1)+$up2*v(upa2)-$dn2*v(dna2)+$up3*v(upa3)-$dn3*v(dna3))

* loop filter, and the hold switches that tie C1's node and vctrl to vref_mid at a retarget
c2 vctrl 0 $c2
* settling boost: the pump current scaled and half of R1 shorted once the hold ends
r1a vctrl half $r1_half
r1b half zero $r1_half
vboost boost 0 pwl(0 0 $hold_off 0 $hold_done $boost_on $boost_off $boost_on $boost_done 0)
sboost half zero boost 0 switch_boost
.model switch_boost sw vt=0.5 vh=0 ron=$ron_boost roff=1e12
c1 zero 0 $c1
r3 vctrl vtune $r3
c3 vtune 0 $c3
vmid vref_mid 0 $vref_mid
vretarget retarget 0 pwl(0 0 $step_at 0 $step_done $retarget_on $hold_off $retarget_on $hold_done 0)
shold1 zero vref_mid retarget 0 switch_c1
.model switch_c1 sw vt=0.5 vh=0 ron=$ron_c1 roff=1e12
shold2 vctrl vref_mid retarget 0 switch_vctrl
.model switch_vctrl sw vt=0.5 vh=0 ron=$ron_vctrl roff=1e12
.ic v(vctrl)=$v_start v(zero)=$v_start v(vtune)=$v_start

.options method=trap
.control
pre_osdi ring.osdi
save v(cycles) v(vctrl) v(vtune)
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $name.txt v(cycles) v(vctrl) v(vtune)
eprvcd rst_n ref fb0 fb1 fb2 fb3 lead lag ifb > $name.vcd
.endc
.end
