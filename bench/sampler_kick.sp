phase sampler: kickback onto held ring outputs
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

.param swing=0.3 vcm={vddh-swing/2} split=2m tedge=125p

.global sub!
vsub sub! 0 0

* every stage held split apart, through the ring stage's 680 ohm rppd
vsp srcp 0 {vcm+split/2}
vsn srcn 0 {vcm-split/2}
vs1p src1p 0 {vcm-split/2}
vs1n src1n 0 {vcm+split/2}
vsq srcq 0 {vcm-split/2}
vsqb srcqb 0 {vcm+split/2}
vs3p src3p 0 {vcm-split/2}
vs3n src3n 0 {vcm+split/2}
xrp srcp outp sub! rppd w=2u l=4.976u m=1 b=0
xrn srcn outn sub! rppd w=2u l=4.976u m=1 b=0
xr1p src1p a1p sub! rppd w=2u l=4.976u m=1 b=0
xr1n src1n a1n sub! rppd w=2u l=4.976u m=1 b=0
xrq srcq outq sub! rppd w=2u l=4.976u m=1 b=0
xrqb srcqb outqb sub! rppd w=2u l=4.976u m=1 b=0
xr3p src3p a3p sub! rppd w=2u l=4.976u m=1 b=0
xr3n src3n a3n sub! rppd w=2u l=4.976u m=1 b=0

vrefs refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {1.5n-tedge} 3n)
xrref refs ref sub! rppd w=10u l=1.67u m=1 b=0

vvdd vdd 0 {vdd}
xdut outp outn a1n a1p outqb outq a3n a3p ref phase0 phase1 phase2 phase3 vdd 0 phase_sampler
xrefn refn ref vdd 0 sg13g2_inv_1
xff0 q0 refn phase0 vdd vdd 0 sg13g2_dfrbpq_1
xff1 q1 refn phase1 vdd vdd 0 sg13g2_dfrbpq_1
xff2 q2 refn phase2 vdd vdd 0 sg13g2_dfrbpq_1
xff3 q3 refn phase3 vdd vdd 0 sg13g2_dfrbpq_1

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach level 2m -2m 0.3
  alterparam split = $level
  reset
  tran 1p 6.5n 0 5p
  let mv = $level*1000
  set stem = sampler_kick_$&mv
  wrdata $stem ref outp outn a1p a1n outq outqb a3p a3n phase0 phase1 phase2 phase3 vdd
end
.endc
.end
