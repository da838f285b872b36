The closed loop on transistors
==============================

``bench/loop.py`` closes the loop with every analog block on transistors (the cells in
``xschem/``, joined by ``spice/atrova.spice``) and the logic in ``rtl/`` through d_cosim, clocked
by ``lag``. It runs at one corner, averaging mode and FCW 24.3 unless told otherwise.

What one run does
-----------------

1. Compiles the logic with the word and mode as parameters, for d_cosim.
2. Tunes the ring in place. The oscillator bench (``bench/osc.py``, ``tune()``) gives a band and a
   control voltage for FCW x 100 MHz with its load models. A 6 ns run of the whole deck with the
   PFDs held then reads the ring's frequency among its real loads. If that is more than 5% off,
   the bench is tuned again for the target divided by the ratio found, and the control voltage is
   then corrected along the bench's gain until the ring is within 0.05% in place (at most four
   more short runs). Each try is printed as a note.
3. Takes the starting state (below) of the last short run in place, which has the final band and
   control voltage.
4. Calibration run, 90 ns with the PFDs held in reset: the edges of ``lag``, ``lead`` and
   ``fb0`` to ``fb3`` give, with the modulator's pattern taken out, the time at which an ideal
   reference edge would meet the feedback (at least five divider cycles). The reference of the
   loop run starts 0.5 ns before it.
5. Loop run, 1.5 us at 50 steps a ring cycle (trap), from the same starting state: the PFDs are
   released 2 ns before the first reference edge. ``lock_ns`` is the time from the first reference
   edge until the output's time error against an ideal clock at exactly FCW x 100 MHz stays within
   +-20 ps to the end of the run (at least 200 ns). ``power_mw`` is the mean power of both analog
   rails over the last 200 ns; the logic has its own rail, ``vddl``, which is not counted.

Static controls (band, pump code, enable, hold) are kit tie cells. The reference comes through
50 ohm with 100 ps edges, and the output drives a 100 fF cap_cmim as the tile's clock load.

Starting state
--------------

The whole deck has no operating point that ngspice finds, and a start from zero with the supplies
ramped takes about 200 ns before the bias runs (its start-up pulls ``pg`` down slowly against
0.5 pF, and ``z`` settles over some 500 ns). The run therefore starts from a composed state:

* the bias's own nets from the operating point of ``ptat_bias`` alone (``bench/loop_bias.sp``),
* the divider, selector, PFD, pump and logic nets from a 3 ns run after a 1 ns supply ramp
  (``snapshot.sp``): latches and gates hold a definite state there even though the bias is off,
* the filter and control nets at the preset voltage,
* the V-to-I's and band decoder's nets from the ring alone (``bench/loop_ring.sp``, the oscillator
  bench's loads and ideal PTAT bias) after 150 ns at the same band and control voltage, since the
  V-to-I's capacitors settle over tens of ns once the ring runs,
* the ring's stages and clock nets left to the operating point, with the 200 uA kick of the
  oscillator bench to start it,
* the bias's output nets (``ibias_*``, ``vref_mid``) left to the operating point, from the bias's
  own nets.

These values are ``.ic`` without ``uic``: ngspice holds the named nets for the operating point
and solves every device-internal net, so no HBT starts with its internal collector at 0 V.

Failures met and their fixes
----------------------------

* **No operating point.** Gmin and source stepping and ngspice's transient operating point all
  failed, with "The temperature limiting function received NaN" from the HBTs' self-heating
  model. Bias and ring alone converge; adding the divider does not, because its CML latches see
  the ring's balanced clock (``clkp`` = ``clkn``) at the operating point and have no unique
  solution. A DC kick current of 200 uA or 1 mA into the ring did not help, nor did nodesets from
  the bias's operating point, nor switching the HBTs' self-heating off (tried in a scratch copy,
  not kept). Fix: the composed starting state above.
* **uic with the bias preset.** With ``uic`` and the bias nets set, the first time point failed
  at an HBT of the bias core and, with more iterations allowed, at the output buffer's emitter
  follower: ``uic`` leaves the HBTs' internal nets at 0 V while their terminals are not. Fix:
  ``.ic`` without ``uic``.
* **Start from zero.** A 1 ns supply ramp with ``uic`` simulates, but the bias has not started
  after 100 ns of the whole deck (some 12,000 steps). Not used for the loop run; used for the
  3 ns snapshot only.
* **Ring 20% fast in place.** With the band and control voltage from the oscillator bench the
  ring ran at 2.93 GHz in the whole deck against 2.45 GHz in the bench (band 3, vtune near
  0.59 V, both read from ``clkp`` - ``clkn``), so the first calibration run found divider cycles of
  19.5 to 20.4 periods of 2.43 GHz where the logic asked for 24 and 25. With the V-to-I settled
  (below) the ring runs at 3.00 GHz in place at that point, 23% above the bench. The bench's load
  models of the divider, selector and buffer are heavier than the blocks. Fix: the loop bench
  tunes the ring in place (step 2). The oscillator bench's loads are not matched to the blocks
  yet, so its rows are read with heavier loads than the ring has in the loop; this stands in the
  pending list.
* **Ring drifting 2% during the calibration run.** The first run with the ring tuned in place
  found divider cycles of 24 where the logic asked for 25, and its feedback edges drifted 0.9 ns
  off the modulator's pattern. A 40 ns probe run showed the ring rising from 2.425 to 2.470 GHz,
  with the V-to-I's amplifier output moving from 0.978 to 1.043 V and ``vset`` from 0.525 to
  0.575 V. Cause: the snapshot also seeded the bias output nets, at the values of a bias that had
  not started (``ibias_ring`` 0.30 V against 0.49 V), so the V-to-I's operating point was solved
  with too little tail current and settled again after release. Fix: the bias output nets are
  left to the operating point, and the V-to-I's nets come from the ring alone after 150 ns.
* **A feedback edge cut off by the end of the calibration run.** The last lead edge came 0.5 ns
  before the end of the run, and the calibration stopped on its missing element edges. Fix: lead
  edges within two ring periods of the end are left out.
* **The divider miscounts when ratio1 changes.** With the ring tuned in place and settled, the
  calibration run's first six divider cycles are exact (24, 24, 25, 24, 24, 25 periods, as the
  logic asked), but the seventh and eighth come as 21 and 27 where the logic asked for 23 and 25:
  ratio1 (weight 2) acts one cycle late, and it is the first change of that bit in the run. In the
  loop ``lag`` falls 0.85 ns (2.1 ring periods) after ``lead`` rises, and the logic's outputs
  follow about 0.3 ns later (200 ps of modelled logic delay in d_cosim, the bridge's 50 ps edge and
  a kit buffer). The divider's own bench changed the ratio 3.0 periods after ``modp`` and counted
  correctly; here the change comes later than the second CML cell samples ratio1. A logic delay
  of 150 ps instead of 200 ps left the same miscount, and 100 ps moved it to the next change of
  ratio1 (scratch calibration runs). Fix: the logic takes its ratio register on the rising edge
  of ``lag``, which writes the same values one ``lag`` pulse (about 0.33 ns) sooner (see the
  logic's description). The calibration run then counts every cycle as asked.
* **Calibration spread.** With every cycle right, the feedback edges stood 21 ps off the
  modulator's pattern over the 90 ns, against a limit of 5% of a period (20.6 ps): the ring is
  tuned to within 0.05%, which lets its edges walk up to 45 ps in 90 ns. The limit is now the
  larger of the two.
* **Time steps.** d_cosim's bridges make ngspice cut ``trtol`` from 7 to 1 for the whole deck,
  which took 1,172 points and 4,147 iterations for the first 6 ns instead of 771 points and 2,900
  iterations with ``set xtrtol=7`` (same deck, scratch runs). The loop deck keeps ``trtol`` at 7.
  A tighter ``chgtol`` of 1e-15 was dropped for the default.

The one-at-a-time swap of behavioural blocks for transistors was not run: the behavioural loop
(``model/``, see the model's description) and the whole transistor deck are the two ends, and
the transistor deck was closed with every block at once. Each block was first run in its own
bench with its real neighbours as loads (see the block descriptions).

CPU time
--------

The deck holds about 870 PSP transistors and 115 HBTs. The PSP model's evaluation takes about
55% of the CPU time (perf over a 4 ns scratch run of the whole deck), and the d_cosim logic with
its bridges about 15% (the same 10 ns scratch run took 59 s with the logic and 50 s without).

The design review's budget (R5) is 45 minutes a corner for the 1.5 us run. Attempts to meet it,
each on the whole deck in a scratch folder:

1. KLU in place of the default sparse solver: 10 ns took 59.7 s against 60.2 s, the same 1,308
   points and 3,443 iterations. The matrix solution is not where the time goes.
2. ``trtol`` kept at 7 against the 1 that the d_cosim bridges impose: 771 points and 2,900
   iterations in the first 6 ns against 1,172 and 4,147, and 96 s against 147 s. Kept.
3. The tighter ``chgtol`` of the first deck (1e-15) dropped for the default (1e-14), with
   attempt 2.

What is left needs fewer transistors: the four PFDs hold 312 of them (78 each, built from the
kit's flip-flop structure), the phase selector 144 and the static band decoder 34. A PFD of about
30 transistors and a selector of about 80 would take out about a quarter of the devices. That is
not done yet; the figures below are from the blocks as they stand.

Results
-------

One loop run at tt, averaging mode, FCW 24.3, every analog block on transistors (schematic with
estimated wire loads), logic in d_cosim with the ratio taken on the rising edge of ``lag``:

* Made with the functions of ``bench/loop.py`` in a session script: band 2 and vtune 0.5172 V from
  the bench's tuning in place (``python3 -m bench.loop --run-ns 1000``, ring within 0.007% of
  2.43 GHz), the reference start of 34.952 ns from that run's calibration (its first six divider
  cycles, which the falling-edge logic counted right; a calibration run with the final logic gives
  34.950 ns), and a loop run of 750 ns instead of 1.5 us, to fit the session's time. The
  signed-off bench runs 1.5 us and times out under signoff (below).
* ``lock_ns`` = 346 ns: after that the output's time error stays within +-20 ps of its mean over
  the last 200 ns (-400 ps against the output's first edge, i.e. the phase the loop settled at).
  The figure is from a run shorter than the bench's; in the last 350 ns the error still creeps by
  about 20 ps, the V-to-I's ``vmid`` settling.
* ``power_mw`` = 12.58 mW, both analog rails, the last 200 ns; the logic's rail is not counted.
* CPU: 5,318 s for the 750 ns, 92,375 time points and 342,040 iterations: 57.6 ms a step, 3.70
  iterations a step, one thread. Tuning in place took about 20 minutes (four short runs and two
  oscillator-bench tunings) and a 90 ns calibration about 13 minutes. A 1.5 us run would take
  about 178 minutes, so the whole bench about 210 minutes against its 45.
* The first response has the wrong sign: ``vctrl`` falls by about 45 mV within 1 ns of each of the
  first reference edges, the output falls behind by up to 570 ps over the first 60 ns, and only
  then does the loop pull it forward and settle (``doc/plots/lock_tt.png``). With the reference
  0.5 ns ahead the pumps should first raise ``vctrl``. Only ``clk_out`` and ``vctrl`` were saved,
  so the PFD and pump signals of those cycles were not seen; the cause is not known yet and stands
  in the pending list.

The behavioural model locks in 694 ns from the same 0.5 ns error (``model/``); the two were not
compared edge by edge (the row agreement is not built).
