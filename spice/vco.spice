* oscillator: v-to-i, band decoder and four cml stages

.subckt vco vtune band0 band1 band2 ibias_ring ibias_flat outp outn outq outqb a1p a1n a3p a3n vddh vdd vss
xvtoi vtune ibias_ring ibias_flat vmain vlatch vcas vddh vss vtoi
xdecoder band0 band1 band2 unit1 unit2 unit3 unit4 unit5 unit6 unit7 vdd vss band_decoder

* ring, inverted once at the wrap; outq leads outp by a quarter period
* odd units load stages 2 and 4, even units stages 1 and 3; the spare slot of stages 1 and 3 stays off
xs1 outn outp a1p a1n vmain vlatch vcas unit2 unit4 unit6 vss vddh vss ring_stage
xs2 a1p a1n outq outqb vmain vlatch vcas unit1 unit3 unit5 unit7 vddh vss ring_stage
xs3 outq outqb a3p a3n vmain vlatch vcas unit2 unit4 unit6 vss vddh vss ring_stage
xs4 a3p a3n outp outn vmain vlatch vcas unit1 unit3 unit5 unit7 vddh vss ring_stage
.ends vco
