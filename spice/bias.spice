.subckt ptat_bias vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok nf
xcore vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp nf vth z core_okb bias_core
xdetect vddh vdd vss en vth z core_okb nf vp bias_ok enb bias_detect
xvmid vdd vss enb nf vp vref_mid bias_vmid
.ends
