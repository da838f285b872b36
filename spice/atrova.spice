* atrova analog top: every analog block, joined as in the architecture's block diagram
* the logic sits outside, drives ratio, sel, band, code, hold, pfd_hold and boost, and reads ring_phase

.subckt atrova_analog ref en hold pfd_hold boost band0 band1 band2 code0 code1
+ ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 lag div16 bias_ok clk_out vctrl vtune
+ ring_phase0 ring_phase1 ring_phase2 ring_phase3
+ vddh vdd vss

* bias
xbias vddh vdd vss en ibias_ring ibias_mmd ibias_sel ibias_buf ibias_cp vref_mid bias_ok ibias_flat ptat_bias

* phase detection and pumps
xpfd ref fb0 fb1 fb2 fb3 pfd_hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss vpfd
xcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss vcp
xfilter vctrl vtune hold vref_mid vdd vss boost loop_filter

* oscillator, I to divider and selector, Q to the output buffer
xvco vtune band0 band1 band2 ibias_ring ibias_flat clkp clkn clkq clkqb a1p a1n a3p a3n vddh vdd vss vco
xmmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias_mmd vddh vdd vss mmd
xsel clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias_sel vddh vdd vss phase_selector
xbuf clkq clkqb clk_out ibias_buf vddh vdd vss outbuf

* ring phase at each rising edge of ref, for the lock detector
xsampler clkp clkn a1n a1p clkqb clkq a3n a3p ref ring_phase0 ring_phase1 ring_phase2 ring_phase3 vdd vss phase_sampler
.ends atrova_analog
