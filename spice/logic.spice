.include sg13g2_stdcell.spice

.subckt logic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vdd vss

alag_in [%vd(lag vss) %vd(rst_n vss)] [lag_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* a rst_n held low from time 0 gives Icarus no falling edge and the flops stay unknown,
* so rst_n is held high for the first 20 ps to make that edge
vpower_on power_on 0 pwl(0 1 20p 1 21p 0)
apower_on [power_on] [power_on_d] power_on_in
.model power_on_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
areset [rst_n_d power_on_d] reset_d power_on_or
.model power_on_or d_or rise_delay=1p fall_delay=1p

* ports in the order of atrova_logic, inputs then outputs, each bus msb first
acosim [lag_d reset_d] [ratio3_d ratio2_d ratio1_d ratio0_d sel3_d sel2_d sel1_d sel0_d] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=200p

aout [ratio0_d ratio1_d ratio2_d ratio3_d sel0_d sel1_d sel2_d sel3_d]
+ [ratio0_b ratio1_b ratio2_b ratio3_b sel0_b sel1_b sel2_b sel3_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xratio0 ratio0 ratio0_b vdd vss sg13g2_buf_2
xratio1 ratio1 ratio1_b vdd vss sg13g2_buf_2
xratio2 ratio2 ratio2_b vdd vss sg13g2_buf_2
xratio3 ratio3 ratio3_b vdd vss sg13g2_buf_2
xsel0 sel0 sel0_b vdd vss sg13g2_buf_2
xsel1 sel1 sel1_b vdd vss sg13g2_buf_2
xsel2 sel2 sel2_b vdd vss sg13g2_buf_2
xsel3 sel3 sel3_b vdd vss sg13g2_buf_2

.ends
