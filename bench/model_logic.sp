atrova logic boundary, d_cosim with bridges and kit buffers
.include header.spice
.include cells.spice
.include root/spice/logic.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* lag pulses of 0.8 ns every 10 ns; rst_n starts high so that its fall resets the flops
vlag lag 0 pulse(0 {vdd} 29.2n 50p 50p 0.75n 10n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 20n 0 20.05n {vdd})
xlogic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vdd vss logic

* next-stage gate loads
cr0 ratio0 0 5f
cr1 ratio1 0 5f
cr2 ratio2 0 5f
cr3 ratio3 0 5f
cs0 sel0 0 5f
cs1 sel1 0 5f
cs2 sel2 0 5f
cs3 sel3 0 5f

.options method=trap
.control
tran 10p 160n 0 40p
set wr_singlescale
set wr_vecnames
wrdata model_logic.txt v(lag) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(sel0) v(sel1) v(sel2) v(sel3)
.endc
.end
