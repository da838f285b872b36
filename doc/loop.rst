The closed loop
===============

One settling of the whole loop on transistors costs about three CPU hours a corner, so the loop is
signed off by two benches at every corner, as the specification allows (architecture, Verification
and CPU time). The settling bench (``bench/settling.py``) runs the whole 1.5 us settling from a
0.5 ns phase error with the oscillator and the divider behavioural and every other block on
transistors. The loop bench (``bench/loop.py``) runs ten reference cycles with every analog block
on transistors, started in lock with the same phase error, and the model runs the same ten cycles
beside it. Both benches fit what they need at the corner in the same command and print their own
CPU time. ``make loop CORNER=ss MODE=sta FCW=24.3`` runs both by hand, and ``make loop-full`` runs
the whole settling on transistors.

Time error and lock
-------------------

Both benches place the reference from a calibration run with the PFDs held in reset
(``pfd_hold``). The feedback edges of that run, with the modulator's pattern taken out
(``loop_analysis.calibrate``), give the time at which the mean feedback edge reaches the PFD
inputs. The reference source's first edge is placed so that the loop starts 0.5 ns from its
balance. The balance is the static offset that the model's PFD fit measures at the corner
(``fit.fit_pfd``): the time from the reference source's edge to the mean feedback edge at which
the pumps' net charge is zero. It holds the reference buffer, the midpoint of the 100 ps ramp and
the pumps' charge injection (design review D3). The calibration also runs the reference with the
PFDs still held and prints the reference path's own delay.

The output's time error is taken against an ideal clock at exactly the word. That clock is anchored
to the reference through the calibration. The free-running output's edges just before the first
reference edge are extrapolated, and the ideal clock runs 0.5 ns ahead of them, where the output
must sit once the loop reaches its balance. A dead loop therefore keeps an error of 0.5 ns, a loop
of the wrong sign moves away from zero, and neither has a lock time. ``lock_ns`` is the time from
the first reference edge until the error stays within +-20 ps to the end of the run, with at least
200 ns after it (``timing.settled``). A run that does not settle prints no ``lock_ns``, says which
case it is (does not move, moves the wrong way, never settles) and exits non-zero.

Settling bench
--------------

The settling deck (``bench/settling.sp``) holds on transistors the bias, the four PFDs with the
reference buffer, the four pump elements with their amplifier, and the loop filter. The rest is
fitted at the corner by benches run in the same command:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Part
     - Model
     - Fitted from
   * - Oscillator
     - XSPICE ``d_osc`` on ``vtune``, a piecewise-linear tuning curve of seven points
     - the oscillator bench's schedule deck (``osc.measure_points``): the eight band centres, then
       the curve of the band whose centre is nearest the word
   * - Divider and retiming flops
     - ``model/mmd_selector.v`` (Verilator), clocked by ``d_osc``
     - the selector bench (``sel_tran.sp``): clock-to-feedback delay and feedback edge time
   * - Muxes' output stage
     - ``dac_bridge`` with the selector's edge time, into an ``sg13g2_buf_2`` for each PFD input
     - as above

Only the four feedback edges are bridged to analog, so the behavioural ring forces no time step.
The bridges and buffers take about 105 ps at tt, which the calibration measures and the loop run
takes out of the divider's delay, so the feedback reaches the PFDs as the fitted delay puts it. The
lag-domain logic runs in Icarus under ``d_cosim`` and is clocked by the divider's ``lag``. The
control voltage starts at the point of the fitted curve that gives the word, so the ring starts on
the word, and the bias, pump amplifier and filter start from the deck's own operating point with
the PFDs held. The calibration runs 160 ns. A lead edge within two ring periods of a run's end is
left out of it, because the run stops before that cycle's feedback edges (``loop.whole_cycles``).
The run's maximum step is 200 ps, and the PFD and pump edges set the steps near the reference
edges.

Loop bench
----------

The loop deck (``bench/loop.sp``) holds every analog block on transistors (``spice/atrova.spice``)
with the logic in ``d_cosim`` through the kit's buffers, at 50 steps a ring cycle. Static controls
(band, pump code, enable, hold) are kit tie cells, the reference comes through 50 ohm with 100 ps
edges, and the output drives a 100 fF cap_cmim.

1. The oscillator bench's schedule deck gives the band centres and a three-point curve of the
   nearest band, and the control voltage for the word is read from that curve.
2. A first try of 6.5 ns with the PFDs held reads the ring's frequency in place after 1.5 ns. It
   finds the ring about 2% fast of the curve at every corner, which is all it must show, so it is
   short. When it is more than 5% off, the curve is taken again for the word scaled by that error.
   A second try of 12.5 ns follows at the control voltage that the curve's gain gives. From then on
   every step uses the gain in place, taken from the two tries furthest apart in frequency (at
   least 0.2% of the word), because the ring in place has 14 to 22% more gain than the curve's
   chord.
3. Once that gain is known and the ring is within 1% of the word, reached by a step of no more than
   1%, the next correction is made by the calibration run itself. A try that follows a larger step
   is not trusted for it, because after the second try's step of 2.5% at tt the ring still walked by
   800 ppm over the try. The calibration run is 48 ns with the PFDs held and the reference running
   from 5 ns. The ring's frequency over that run after 1.5 ns must be within 0.01% of the word
   (design review R11), and ``residual_ppm`` is that reading. A calibration run that misses is made
   again at the corrected control voltage, from the same try's last point, at most three times in
   all. The calibration places the reference (above). The first reference edge comes at the first
   divider cycle after 8 ns, and three divider cycles or more are checked against the logic's
   pattern.
4. The loop run releases the PFDs 2 ns before the first reference edge and runs ten reference
   cycles. It prints ``count_errors`` (divider cycles whose length in ring periods differs from
   what the logic asked, and element edges that are missing, doubled or on the wrong side of
   lead), ``correction_pct`` (the share of the 0.5 ns removed at the tenth reference edge, negative
   for the wrong sign) and ``power_mw`` (both analog rails, averaged over the ten cycles). The logic
   has its own rail, which is not counted.
5. The model, fitted at the corner and started with the same residual, runs the same ten cycles,
   and ``agreement_pct`` is the largest gap between the two time errors at the reference edges as
   a share of 0.5 ns.

Starting state
~~~~~~~~~~~~~~

The whole deck has no operating point that ngspice finds (the divider's latches see a balanced
clock from the ring's), so the first try in place starts from a composed state:

* the bias, PFDs, pumps with their amplifier and the filter from their own operating point with the
  PFDs held and the control nets at the preset (``bench/loop_pump.sp``),
* the divider, selector and logic nets from a 3 ns run after a 1 ns supply ramp,
* the filter and control nets at the preset voltage,
* the V-to-I's and band decoder's nets from the operating point of the ring alone with its load
  models and the bias (``bench/loop_ring.sp``),
* the ring's stages and clock nets from the operating point, with a 200 uA kick to start the ring.

These are ``.ic`` without ``uic``, so ngspice holds the named nets for the operating point and
solves every device-internal net. Every later run (the other tries, the calibration and the loop
run) carries on from the last point of the try before it. The deck has no inductor, so its node
voltages are its whole state. The bias, PFDs, pumps and filter take their own operating point at the
new preset, because the pump's amplifier and dummy node hold the old control voltage. Such a start
costs a few seconds. The V-to-I and its outputs to the ring's tails (``vmain``, ``vlatch``,
``vcas``) are not carried on either. The whole deck's operating point sets them at the new preset,
so that the cascode bias ``vcas`` does not walk through R3 and C3 (about 22 ns) during the
calibration and the ten cycles.

ngspice holds each net given by ``.ic`` with a large conductance, and at every load of the operating
point it searches the matrix for each held net, about 930 of them among some 4,300 nodes. An
iteration of the operating point therefore costs about 0.3 s, twenty times a transient one. The
plain Newton start does not converge with every net held (a try with ``itl1=1000`` was stopped
after 108 CPU s), so the deck sets ``noopiter`` and goes straight to dynamic gmin stepping with
``gminfactor=100`` (see CPU time).

Results
-------

The benches run at the pump code that the logic's table presets with the band (code 0 on every
band since the filter moved to R1 of 4.7 kohm and C2 of 1.26 pF), and the PFD fit that places the
reference runs at the same code. The first table is from the CI signoff run of commit e0c7356
(``signoff run signoff/atrova.toml``), schematic, FCW 24.3 in the averaging mode.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Figure
     - tt
     - ss
     - ff
   * - Settling: lock_ns, final error (ps)
     - 452.5, 3.97
     - 675.9, 3.85
     - 604.4, 4.63
   * - Settling: band, static offset (ps), CPU (s)
     - 4, 170.4, 716
     - 6, 218.3, 755
     - 3, 143.5, 850
   * - Loop: residual (ppm), count_errors, correction_pct
     - -85.1, 0, 114.21
     - +65.0, 0, 108.12
     - +66.1, 0, 112.44
   * - Loop: power_mw, agreement_pct, CPU (s)
     - 13.321, 14.01, 2263
     - 13.213, 8.28, 2140
     - 14.003, 12.25, 2239

At tt the CI run stopped in the ring-alone operating point of the first try in place (see Design
failures), so the tt column comes from ``signoff sim signoff/atrova.toml loop --corner tt`` on the
fixed deck. The earlier runs below were made at pump code 1 with the filter before the change.

The loop bench as it now stands (CPU time, attempt 6) gave the figures below at tt, from
``signoff sim signoff/atrova.toml loop --corner tt``, schematic, FCW 24.3 in the averaging mode.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - tt
   * - Tries in place, calibration runs, residual (ppm)
     - 3, 1, -73.4 (band 4, vtune 0.6558 V)
   * - count_errors, cycles checked
     - 0, 11
   * - correction_pct (error at reference edges 0 to 10 by twos, ps)
     - 115.13 (499.8, 399.4, 218.2, 55.6, -30.6, -75.6)
   * - agreement_pct (model at the same edges, ps)
     - 14.06 (500.0, 344.9, 148.0, 42.9, -19.4, -40.3)
   * - power_mw
     - 13.321
   * - CPU (s): tries, calibration, ten cycles, model, whole command
     - 334, 282, 668, 114, 1,675

In the CI signoff run of commit 074b0e9 (``.ci/run`` on a fresh clone, cells as in 02f7eda, with
the phase sampler on the ring) the same bench ran to its end at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Band, residual (ppm)
     - 4, -45.3
     - 6, -19.8
     - 3, -60.6
   * - count_errors, cycles checked
     - 0, 11
     - 0, 11
     - 0, 11
   * - correction_pct
     - 114.77
     - 106.12
     - 110.19
   * - agreement_pct
     - 14.37
     - 12.43
     - 15.43
   * - power_mw
     - 13.388
     - 13.271
     - 14.077
   * - CPU (s): tries, calibration, ten cycles, model, whole command
     - 234, 444, 538, 65, 1,488
     - 254, 463, 519, 92, 1,525
     - 214, 576, 747, 64, 1,868 (over 1,800)

Earlier runs, from the schematic (xschem cells on transistors with estimated wire loads), FCW 24.3
in the averaging mode, pump code 1. The cells were netlisted from commit 06644e6, with the
oscillator's flat V-to-I reference and the loop filter as it stood before R1 went to 4.7 kohm, C2 to
1.26 pF and every band to pump code 0 (commit 07dd4ee), so none of these figures holds that change.
The settling bench's oscillator and divider are behavioural, fitted to the schematic at the corner.
CPU times are those the benches print, on a machine shared by eight workers.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Figure
     - Value
     - Run
   * - Settling, tt
     - lock_ns 170.2, final error 7.0 ps over the last 200 ns, band 4, kvco 1670 MHz/V, static
       offset 165.3 ps, 16,345 time points, 1073 CPU s (510 s of fits)
     - ``signoff sim signoff/atrova.toml settling --corner tt``
   * - Settling, ss
     - lock_ns 1093.5 (misses the specification's 1000 ns), final error 10.35 ps, band 6, kvco
       1291 MHz/V, static offset 213.7 ps, 15,009 time points, 877 CPU s (447 s of fits)
     - ``signoff sim signoff/atrova.toml settling --corner ss``
   * - Settling, ff
     - lock_ns 878.9, final error 5.98 ps, band 3, kvco 2085 MHz/V, static offset 139.9 ps,
       17,548 time points, 1097 CPU s (545 s of fits)
     - ``signoff sim signoff/atrova.toml settling --corner ff``
   * - Ten cycles on transistors, tt
     - count_errors 0 over 11 divider cycles, correction_pct 127.26 (error 499.9, 380.9, 142.6,
       -52.9, -130.8 and -136.3 ps at reference edges 0 to 10), power_mw 12.564, residual_ppm
       -84.8 after five tries (band 4, vtune 0.6550 V), reference delay 162.1 ps, static offset
       165.3 ps, 2554 CPU s of the command up to the model's part
     - ``signoff sim signoff/atrova.toml loop --corner tt``
   * - Model beside it, tt
     - agreement_pct 12.41 (model 500.0, 332.4, 80.6, -56.3, -103.1 and -89.3 ps at the same
       edges), 194 CPU s with the fits
     - ``loop.model_agreement`` on the tt run's folder, header, netlist, residual, preset and gain,
       called by a short script outside the bench
   * - Ten cycles on transistors and the model, ss
     - count_errors 0 over 11 divider cycles, correction_pct 128.34 (error 500.1, 423.1, 241.2, 51.7,
       -74.6 and -141.7 ps at reference edges 0 to 10), power_mw 12.252, agreement_pct 8.09 (model
       500.0, 400.6, 206.6, 35.6, -58.6 and -101.3 ps), residual_ppm 31.1 after five tries (band 6,
       vtune 0.5048 V), static offset 213.7 ps, 55.3 ms a step, 2326 CPU s (tuning 729, calibration
       331, ten cycles 849, model 103)
     - ``signoff sim signoff/atrova.toml loop --corner ss``
   * - Ten cycles on transistors and the model, ff
     - count_errors 0 over 11 divider cycles, correction_pct 114.2 (error 500.0, 328.5, 52.7, -109.6,
       -116.0 and -71.0 ps at reference edges 0 to 10), power_mw 13.389, agreement_pct 12.75 (model
       500.0, 266.7, -5.9, -86.9, -89.9 and -55.5 ps), residual_ppm -20.9 after five tries (band 3,
       vtune 0.5684 V), static offset 139.9 ps, 2407 CPU s (tuning 637, calibration 328, ten cycles
       984, model 104)
     - ``signoff sim signoff/atrova.toml loop --corner ff --out build/signoff/loop-ff``

The lock transient at tt is in ``doc/plots/lock_tt.png`` (``python3 -m bench.plots lock`` on that
run's folder, reference start 29.5277 ns).

The loop deck costs 52.8 ms a time step at tt once running (200 steps of the first try in place,
236 accepted points in 12.46 s of transient). The tt loop command printed its transistor figures and
then stopped in the model's part with ``KeyError: 'boost_gain'``, because main was merged into the
worktree during the run and changed ``model/loop_model.sp`` under the bench's already loaded
``model/behaviour.py``. The model's ten cycles were therefore run afterwards on that run's own
folder, as in the table. At 2554 CPU s the tt command runs over the architecture's 30 minutes and
inside the configuration's 45.

CPU time
~~~~~~~~

The architecture gives the loop bench 30 CPU minutes a corner (1,800 s). The CI signoff run of
commit e0c7356 took 2,263, 2,140 and 2,239 s at tt, ss and ff: five tries in place (693 to 738 s),
the calibration (275 to 307 s), the ten cycles (710 to 911 s) and the model (108 to 144 s), with
about 80 s of operating point in every simulation of the whole deck. The attempts below were made
at tt on the schematic.

1. Fewer held nets. The operating point of the fifth try of that run was timed alone (its deck by
   hand, 25 ps of transient) with the nets of the PFDs, pumps, filter, output buffer and ring
   stages left to the operating point, 616 held nets instead of 932. It took 634 iterations and
   117 s against 255 iterations and 66 to 77 s with every net held, so this was dropped.
2. Operating point options. The same deck with ``noopiter`` took 154 iterations and 48 s, and with
   ``noopiter gminfactor=100`` it took 141 iterations and 33 s (``gminfactor=1000``: 36 s). After
   the 25 ps every node voltage, device-internal nets included, matched the run with ngspice's
   defaults within 1 pV. The loop deck now carries both options.
3. Fewer tries and a shorter run. With attempt 2, the first try cut to 6.5 ns, the gain in place
   for every step after the second try, the calibration run as the last correction and the first
   reference edge at the first divider cycle after 8 ns instead of 18 ns,
   ``signoff sim signoff/atrova.toml loop --corner tt`` took 1,688 CPU s: two tries (202 s), two
   calibration runs (477 s), the ten cycles (623 s for 14,203 steps), the model (110 s) and about
   276 s for the band curve, the composed start, the PFD fit and the pump operating points. Every
   row was met: count_errors 0 over 11 divider cycles, correction_pct 112.00, power_mw 13.321 and
   agreement_pct 15.04, with residual_ppm -35.2. The first calibration run read -287.9 ppm and
   missed (Design failures), so the second one cost 238 s that a hit would save.
4. The V-to-I from the operating point. With the V-to-I and its outputs left to the whole deck's
   operating point at each new preset (Design failures), the same command was stopped by hand
   after about 11 minutes, in its second calibration run, to make way for attempt 5. The
   calibration runs no longer walked (the first read -528, -444, -512 and -454 ppm over its four
   quarters), but the first one still missed at -488.3 ppm. The second try, which came by a step of
   2.5%, read -3168, -3724, -3866 and -3940 ppm over its quarters, so its mean put the step to the
   calibration 490 ppm short. No rows came from this attempt.
5. A steady try before the calibration. The calibration now follows only a try that came by a step
   of 1% or less, so a third short try is made after the second one at tt. In
   ``signoff sim signoff/atrova.toml loop --corner tt`` the third try read -662, -496, -481 and
   -473 ppm over its quarters, and the first calibration run hit at -77.6 ppm (-82, -113, -35 and
   -79 ppm over its quarters). The command then stopped after 856 s, in the reference placement,
   with "calibration run holds too few divider cycles" (Design failures), so it gave no rows.
6. A 48 ns calibration run. With the calibration run lengthened (Design failures),
   ``signoff sim signoff/atrova.toml loop --corner tt`` took 1,675 CPU s: three tries (334 s), one
   calibration run (282 s, -73.4 ppm), the ten cycles (668 s for 15,092 steps, the first reference
   edge at 19.37 ns for this ring phase), the model (114 s) and about 277 s for the rest. Every row
   was met (Results). This is the bench as it stands. ss and ff were not run with it in this attempt (the CI signoff run of 074b0e9 ran them, Results). Their
   200-step timings from the CI run's fifth tries with the new options gave 37 and 51 ms a step
   and operating points of 33 and 7 s, which put ss near 1,500 s and ff near 1,800 s, so ff may
   still be over the limit.
7. The same bench at ss (``signoff sim signoff/atrova.toml loop --corner ss``). The tries read
   +17585, -4103 and -611 ppm, the last after a step of 0.35%, but the first calibration run from
   it read +234.1 ppm and missed, so a second calibration run followed and hit at +23.1 ppm. The
   command was stopped by hand in its ten cycles, unfinished, so it gave no rows and no CPU time. A try after a
   step of 0.35% is therefore not steady to 0.01% at ss either, and each miss costs a calibration
   run. Reading the tries over their second half only, or a fourth short try before the calibration,
   are the next things to try.

Whole transistor settling
~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-full CORNER=tt`` (the loop bench with ``--full --no-model``) runs the whole 1.5 us
settling with every block on transistors, about three CPU hours at tt. It was run once at tt, on
commit 8dc2ad2 in an export of that commit under ``build/``. It stopped in the tuning in place after
1104 CPU s with "the ring stays -0.012% off in place", the same failure as the loop bench on that
commit (below), so it gave no ``lock_ns``. It was not run again after the fix, because a run of
three CPU hours could not finish inside the time given to this work.

Open items
----------

* **Lock at ss at pump code 1.** The ss settling run is inside +-20 ps from 360 ns on, but the error wanders about
  its settled +10 ps and leaves the window twice, to +23.6 ps from 564 to 584 ns and to +25.3 ps
  from 1062 to 1093 ns, so ``lock_ns`` reads 1093.5 against at most 1000. The settled error shows
  that the loop's balance at ss lies some 10 ps from the static offset of the PFD fit, and the
  averaging pattern moves it by about 15 ps more. One attempt is recorded (the run above). No
  change to the pumps, the filter or the offset was tried here. The ff run shows the same wander
  (to -37.9 ps at 200 ns and +23.1 ps from 865 to 879 ns) and locks at 878.9 ns, 12% inside the
  limit.

* **Overshoot in the ten cycles.** At tt the transistor loop removes the 0.5 ns by the sixth
  reference edge and overshoots to -138.7 ps at the ninth, where the model reaches -108.9 ps. The
  correction row is met, but an overshoot of 28% points to the low phase margin of the steeper
  oscillator, which the filter and pump-code change of commit 07dd4ee addresses. The benches now take
  the band's code from the logic's ``BAND_CP_CODES``, and at code 0 the ten cycles at ss and ff
  overshoot by 8 and 12% (the table above).
* **First correction.** At tt ``vctrl`` rises by 12.9 mV at the first reference edge and the error
  falls from 499.9 ps to 467.8 ps one cycle later, so the loop pulls the right way from the first
  edge. The fall of ``vctrl`` by 45 mV at the first edges that the first transistor loop showed was
  not seen.

Design failures
---------------

* **Lock at ff after the oscillator changes.** In the CI signoff run of commit 02f7eda the settling
  run read ``lock_ns`` 502.3, 773.0 and 1201.9 ns at tt, ss and ff, so the ff figure misses the
  specification's 1000 ns. The loop itself settles: the ff time error reaches -16 ps by 0.35 us and
  then wanders between -17 and +18 ps about a mean of +4.7 ps, and it leaves the 20 ps window for
  the last time at 1.2 us (sampled from the run's own edges). The same bench read 604.4 ns in the
  CI run of e0c7356 and 602.8 ns with the boost switch alone, so the change came with the
  oscillator fits of the bias block, the 8.1 pF V-to-I and the phase sampler on the ring (band 3,
  2342 MHz/V). The cause of the larger wander was not looked for, and no fix has been tried.
* **Loop bench time-out in CI.** In the same CI run the loop bench ran into its 45-minute time-out
  at tt, ss and ff with eight benches sharing the machine. At tt its tries in place took 13 minutes and
  two calibration runs another 17, because the first calibration missed, and the ten cycles were
  still running at the time-out. The bench prints its figures only at its end, so nothing of the
  run was kept. The 1675 CPU s of the tuning's attempt 6 were measured with the machine shared by
  fewer runs. In the CI signoff run of 6c3698a the bench finished at tt and ss (2529 and 2463 CPU s)
  and timed out at ff, in that of e0d889e it timed out at tt, ss and ff, and in that of 074b0e9 it
  finished at every corner (1488, 1525 and 1868 CPU s), all on the same cells. No fix is made: the
  bench's CPU time at ff is over the architecture's 30 minutes in the one run that finished it.

* **Two checked divider cycles in the calibration.** In attempt 5 (CPU time) the calibration run
  started with the divider's lead edge at 0.05 ns, just before the logic's reset ends at 2 ns. The
  logic checks a divider cycle only from the first lag edge after its reset, so the lead edges at
  9.96, 19.84 and 29.72 ns gave two checked cycles, and the next one came after the run's 38 ns.
  The earlier tuning had met the same ring phase only by chance, as the ripple bench did. Fix: the
  calibration run is 48 ns, which holds three checked cycles at any phase.

* **Calibration run drifting after a new preset.** In attempt 3 (CPU time) the first calibration
  run, made at 3.9 mV above the second try's control voltage, read the ring at -71, -342 and
  -425 ppm over its three thirds, and the second one, from the same try, at +182, -64 and -208 ppm.
  The V-to-I's nets were carried on from the try at the old preset, and its cascode bias ``vcas``
  (R3 and C3, about 22 ns) was still walking from the first try's start, by 2.7 mV over the 12.5 ns
  of the second try. The five tries of the earlier tuning had left it some 60 ns to settle. Fix:
  the V-to-I and its outputs take the whole deck's operating point at each new preset. A 25 ns
  run from the same try at the same preset then read -627, -627, -654 and -652 ppm over its four
  quarters, with ``vcas`` within 1.4 mV (by hand in a copy of the calibration's folder, ``ngspice
  -b loop.sp``, 155 CPU s).

* **Ring alone without an operating point at tt.** In the CI signoff run the loop and ripple
  benches stopped at tt in the first try's ring-alone deck (``bench/loop_ring.sp``) with "Transient
  op failed, timestep too small", after the divider's first cell gained its ratio gate and the
  V-to-I its larger PTAT share. With the next stages fully powered their latches leave the operating
  point no unique solution. Fix: the deck holds the loads' rails low at the operating point, as the
  oscillator decks do; the run is two steps long and only the V-to-I's nets are read from it.
* **Benches at a pump code the product does not use.** The benches tied the pump code to 1 after
  the logic's table moved every band to code 0, so the loop was judged at twice the product's pump
  current. Fix: the settling, loop and ripple benches, the spur bench and the PFD fit take the code
  of the band in use from the logic's table and print it (``pump_code``).
* **Static phase offset in the settling run.** The first settling run at tt pulled the 0.5 ns error
  in with the right sign, overshot to -134 ps at 140 ns and settled at -36 ps against the anchored
  clock, where the row's window is +-20 ps. At the PFD inputs the mean feedback edge then led the
  reference by 36 ps over the pattern. The pumps' DC currents match within 1%, but the switches
  inject charge, so the charge balance lies 25 to 50 ps before the balance of the pulse widths (the
  pump's description). Fix: the reference is placed from the static offset of the model's PFD fit,
  which holds that charge balance, in both benches. With the amplifier driving the dummy node
  (design review D1) and main's oscillator, the tt run settles at +7 ps.
* **Calibration cut off by the run's end.** After main moved the bands, the first settling run at
  tt stopped with "element edge missing or doubled near 159.987 ns": a lead edge fell within one
  ring period of the 160 ns calibration's end, so its feedback edges were never run. The loop bench
  already left such an edge out. Fix: both benches leave out every lead edge within two ring periods
  of a run's end.
* **Tuning in place stalled 118 ppm off.** With main's oscillator the first loop run at tt
  (``signoff sim signoff/atrova.toml loop --corner tt``, 1102 CPU s) tried band 4 at vtune
  0.6775, 0.6498, 0.6552, 0.6536, 0.6544 and 0.6546 V and read +18413, -3618, +1062, -496, -173
  and -118.5 ppm, so it stopped at the limit of tries. Each try read the ring over 3.5 ns. The
  divider pulls the ring's period by about 0.2 ps once a divider cycle, which moves a 3.5 ns
  reading by up to 60 ppm depending on where the window falls, and the later corrections gave a
  third or less of what the curve's gain promised. Fix: each try runs 12.5 ns and reads the ring
  from 1.5 ns, so the reading holds at least one whole divider cycle, and six tries are allowed.
* **Reference placed without its own delay.** The first ten-cycle run placed the reference source's
  edge 0.5 ns ahead of the feedback, but the reference buffer and the ramp's midpoint put the
  reference at the PFDs 155 ps later, so the loop started 0.345 ns from its balance. Fix: the
  calibration run also runs the reference with the PFDs held, and the balance is the fitted static
  offset from the reference source.
* **No operating point, uic, start from zero, ring 20% fast in place, ring drifting during the
  calibration, a feedback edge cut off, the divider's ratio1 miscount, calibration spread, time
  steps.** These were met in the first transistor loop and fixed there: the composed start, ``.ic``
  without ``uic``, tuning in place, bias outputs from their operating point, lead edges near the
  run's end left out, the ratio taken on the rising edge of ``lag``, a spread limit from the tuning
  tolerance, and ``trtol`` kept at 7 against the ``d_cosim`` bridges' 1.
* **Each run paid for the composed start.** Each try in place took about 4 CPU minutes at tt, of
  which the operating point with gmin stepping took 100 s and the ring alone 100 s, and the first
  ten-cycle bench took 48.5 CPU minutes with five tries. Fix: every run after the first carries on
  from the last point of the run before it.

Not run
-------

* The whole transistor settling after the tuning fix, at any corner.
* The fallback mode and words other than 24.3.
