atrova settling run, oscillator and divider behavioural, every other block on transistors
* a template: bench/settling.py fills in its fields and writes the deck into its run folder
.include header.spice
.include cells.spice
.include root/spice/bias.spice
.include root/spice/vpfd.spice
.include root/spice/vcp.spice
.include sg13g2_stdcell.spice

.global sub!
vsub sub! 0 0

vddh vddh 0 {vddh}
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* bias, with diode loads in place of the mirror inputs of the behavioural blocks
xbias vddh vdda 0 en ibias_ring ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias
xload1 ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=1u
xload2 ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=2u l=1u
xload3 ibias_sel ibias_sel 0 0 sg13_lv_nmos w=2u l=1u
xload4 ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=1u

* phase detection, pumps and filter
xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdda 0 vpfd
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdda 0 vcp
xfilter vctrl vtune hold vref_mid vdda 0 boost loop_filter
xvtune vtune 0 cparasitic c=10f

* oscillator: the tuning curve of the band in use, fitted at this corner
aring vtune ring ring_curve
.model ring_curve d_osc cntl_array=[$control] freq_array=[$frequency] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15

* divider and the selector's retiming flops, Verilator; delay fitted at this corner
aselector [ring ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] [lead lag fb3_d fb2_d fb1_d fb0_d] selector
.model selector d_cosim simulation="./mmd_selector.so" delay=$delay irreversible=2

* the product's lag-domain logic, Icarus
alogic [lag reset_d] [ratio3 ratio2 ratio1 ratio0 sel3 sel2 sel1 sel0] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=200p
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
areset [reset] [reset_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* feedback edges into the pfds through the muxes' output stage
afeedback [fb0_d fb1_d fb2_d fb3_d] [fb0_b fb1_b fb2_b fb3_b] mux_edge
.model mux_edge dac_bridge out_low=0 out_high={vdd} t_rise=$edge t_fall=$edge
xfb0 fb0 fb0_b vddl 0 sg13g2_buf_2
xfb1 fb1 fb1_b vddl 0 sg13g2_buf_2
xfb2 fb2 fb2_b vddl 0 sg13g2_buf_2
xfb3 fb3 fb3_b vddl 0 sg13g2_buf_2

* reference: 50 ohm source, 100 ps edges
vref refsrc 0 pulse(0 {vdd} $tref 100p 100p 4.9n 10n)
rref refsrc ref 50

* static controls from tie cells, pfd hold through a logic driver
xtie0 code0 vddl 0 $code0
xtie1 code1 vddl 0 $code1
xtien en vddl 0 sg13g2_tiehi
xtieh hold vddl 0 sg13g2_tielo
xtieb boost vddl 0 sg13g2_tielo
vpfdhold pfd_hold_in 0 pwl(0 {vdd} $hold_end {vdd} $hold_fall 0)
xpfdhold pfd_hold pfd_hold_in vddl 0 sg13g2_buf_2

.ic v(vctrl)=$vtune v(vtune)=$vtune v(xfilter.zero)=$vtune
.options method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set xtrtol=7
tran $tstep $tstop 0 $tmax
rusage traniter tranpoints
eprvcd ring lead lag fb0_d fb1_d fb2_d fb3_d reset_d > edges.vcd
wrdata analog.txt v(xpfd.refd) v(fb0) v(fb1) v(fb2) v(fb3) v(vctrl)
.endc
.end
