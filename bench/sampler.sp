phase sampler: ref stepped through one ring period at 2.43 and 3.0 GHz, then 100 MHz cycles
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

.param fring=2.43e9 swing=0.3 vcm={vddh-swing/2} steps=24 tbase=3n
.param tref={tbase+1/(fring*steps)} tedge=125p tstart=1n

.global sub!
vsub sub! 0 0

* the ring's eight outputs: a1p, outq and a3p rise 5/8, 6/8 and 7/8 of a period after outp
vsp srcp 0 sin({vcm} {swing/2} {fring} 0 0 0)
vsn srcn 0 sin({vcm} {-swing/2} {fring} 0 0 0)
vs1p src1p 0 sin({vcm} {swing/2} {fring} 0 0 135)
vs1n src1n 0 sin({vcm} {-swing/2} {fring} 0 0 135)
vsq srcq 0 sin({vcm} {swing/2} {fring} 0 0 90)
vsqb srcqb 0 sin({vcm} {-swing/2} {fring} 0 0 90)
vs3p src3p 0 sin({vcm} {swing/2} {fring} 0 0 45)
vs3n src3n 0 sin({vcm} {-swing/2} {fring} 0 0 45)

* 680 ohm rppd as in the ring stage's loads, then an ammeter on each input
xrp srcp mp sub! rppd w=2u l=4.976u m=1 b=0
xrn srcn mn sub! rppd w=2u l=4.976u m=1 b=0
xr1p src1p m1p sub! rppd w=2u l=4.976u m=1 b=0
xr1n src1n m1n sub! rppd w=2u l=4.976u m=1 b=0
xrq srcq mq sub! rppd w=2u l=4.976u m=1 b=0
xrqb srcqb mqb sub! rppd w=2u l=4.976u m=1 b=0
xr3p src3p m3p sub! rppd w=2u l=4.976u m=1 b=0
xr3n src3n m3n sub! rppd w=2u l=4.976u m=1 b=0
vap mp outp 0
van mn outn 0
va1p m1p a1p 0
va1n m1n a1n 0
vaq mq outq 0
vaqb mqb outqb 0
va3p m3p a3p 0
va3n m3n a3n 0

* ref from a 50 ohm source, 100 ps from 10 to 90%. Its period is longer than tbase by 1/steps
* of a ring period, so its phase on the ring moves by that much each cycle. The sweeps run ref
* at the whole number of ring periods nearest 3 ns, which saves CPU time and leaves the cell
* 1.5 ns to settle where the product gives it 5 ns.
vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
xrref refs ref sub! rppd w=10u l=1.67u m=1 b=0

vvdd vdd 0 {vdd}
xdut outp outn a1n a1p outqb outq a3n a3p ref phase0 phase1 phase2 phase3 vdd 0 phase_sampler

* the logic's four flops take the code at the falling edge of ref, on their own supply so that
* ivdd is the cell's alone
vvddl vddl 0 {vdd}
xrefn refn ref vddl 0 sg13g2_inv_1
xff0 q0 refn phase0 vddl vddl 0 sg13g2_dfrbpq_1
xff1 q1 refn phase1 vddl vddl 0 sg13g2_dfrbpq_1
xff2 q2 refn phase2 vddl vddl 0 sg13g2_dfrbpq_1
xff3 q3 refn phase3 vddl vddl 0 sg13g2_dfrbpq_1

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach frequency 2.43e9 3.0e9
  let base = floor(3n * $frequency + 0.5) / $frequency
  alterparam fring = $frequency
  alterparam tbase = $&base
  reset
  let tstop = 1n + 25.5 * (base + 1 / ($frequency * 24))
  tran 2p $&tstop 0 8p
  let mhz = $frequency/1e6
  set stem = sampler_$&mhz
  let ring = v(srcp) - v(srcn)
  let ip = i(vap)
  let in = i(van)
  let i1p = i(va1p)
  let i1n = i(va1n)
  let iq = i(vaq)
  let iqb = i(vaqb)
  let i3p = i(va3p)
  let i3n = i(va3n)
  let ivdd = i(vvdd)
  wrdata $stem ref ring phase0 phase1 phase2 phase3 q0 q1 q2 q3 outp outn a1p a1n outq outqb a3p a3n ip in i1p i1n iq iqb i3p i3n vdd ivdd
end
alterparam fring = 2.43e9
alterparam tbase = 10n
reset
tran 2p 32n 0 8p
let ring = v(srcp) - v(srcn)
let ivdd = i(vvdd)
wrdata sampler_100mhz ref ring phase0 phase1 phase2 phase3 q0 q1 q2 q3 vdd ivdd
.endc
.end
