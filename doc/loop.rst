The closed loop
===============

One settling of the whole loop on transistors costs about three CPU hours a corner, so the loop is
signed off by two benches at every corner, as the specification allows (architecture, Verification
and CPU time). The settling bench (``bench/settling.py``) runs the whole 1.5 us settling from a 0.5 ns
phase error with the oscillator and the divider behavioural and every other block on transistors.
The loop bench (``bench/loop.py``) runs ten reference cycles with every analog block on transistors,
started in lock with the same phase error, and the model runs the same ten cycles beside it. Both
benches fit what they need at the corner in the same command and print their own CPU time. ``make
loop CORNER=ss MODE=sta FCW=24.3`` runs both by hand; ``make loop-full`` runs the whole settling on
transistors.

Time error and lock
-------------------

Both benches place the reference from a calibration run with the PFDs held in reset (``pfd_hold``).
The feedback edges of that run, with the modulator's pattern taken out (``loop_analysis.calibrate``),
give the time at which the mean feedback edge meets the reference at the PFD inputs. The reference
source's first edge is placed 0.5 ns before that, less the reference path's own delay (the reference
buffer and the midpoint of the 100 ps ramp), which the calibration run measures from the reference
crossings at the PFD inputs (design review D3).

The output's time error is taken against an ideal clock at exactly the word. That clock is anchored
to the reference through the calibration: the free-running output's edges just before the first
reference edge are extrapolated, and the ideal clock runs 0.5 ns ahead of them, where the output must
sit once the feedback meets the reference. A dead loop therefore keeps an error of 0.5 ns, a loop of
the wrong sign moves away from zero, and neither has a lock time. ``lock_ns`` is the time from the
first reference edge until the error stays within +-20 ps to the end of the run, with at least
200 ns after it (``timing.settled``). A run that does not settle prints no ``lock_ns``, says which case
it is (does not move, moves the wrong way, never settles) and exits non-zero.

Settling bench
--------------

The settling deck (``bench/settling.sp``) holds on transistors the bias, the four PFDs with the
reference buffer, the four pump elements with their amplifier, and the loop filter. The rest is fitted
at the corner by benches run in the same command:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Part
     - Model
     - Fitted from
   * - Oscillator
     - XSPICE ``d_osc`` on ``vtune``, a piecewise-linear tuning curve of seven points
     - the oscillator bench's decks (``osc.measure_points``): the eight band centres, then the curve
       of the band whose centre is nearest the word
   * - Divider and retiming flops
     - ``model/mmd_selector.v`` (Verilator), clocked by ``d_osc``
     - the selector bench (``sel_tran.sp``): clock-to-feedback delay and feedback edge time
   * - Muxes' output stage
     - ``dac_bridge`` with the selector's edge time, into an ``sg13g2_buf_2`` for each PFD input
     - as above

Only the four feedback edges are bridged to analog, so the behavioural ring forces no time step. The
bridges and buffers take about 80 ps, which the calibration measures and the loop run takes out of the
divider's delay, so the feedback reaches the PFDs as the fitted delay puts it. The lag-domain logic
runs in Icarus under ``d_cosim`` and is clocked by the divider's ``lag``. The control voltage starts at
the point of the fitted curve that gives the word, so the ring starts on the word, and the bias, pump
amplifier and filter start from the deck's own operating point with the PFDs held. The run's maximum
step is 200 ps; the PFD and pump edges set the steps near the reference edges.

Loop bench
----------

The loop deck (``bench/loop.sp``) holds every analog block on transistors (``spice/atrova.spice``)
with the logic in ``d_cosim`` through the kit's buffers, at 50 steps a ring cycle. Static controls
(band, pump code, enable, hold) are kit tie cells, the reference comes through 50 ohm with 100 ps
edges, and the output drives a 100 fF cap_cmim.

1. The oscillator bench gives a band and control voltage for the word (``osc.tune``).
2. Short runs of 6 ns with the PFDs held read the ring's frequency in place. The control voltage is
   corrected along the gain (the bench's, then the one that two tries in place give) until the ring is
   within 0.01% of the word (design review R11). ``residual_ppm`` is the last try's error.
3. A calibration run of 60 ns with the PFDs held places the reference (above).
4. The loop run releases the PFDs 2 ns before the first reference edge and runs ten reference
   cycles. It prints ``count_errors`` (divider cycles whose length in ring periods differs from what
   the logic asked, and element edges that are missing, doubled or on the wrong side of lead),
   ``correction_pct`` (the share of the 0.5 ns removed at the tenth reference edge, negative for the
   wrong sign) and ``power_mw`` (both analog rails, averaged over the ten cycles; the logic has its
   own rail, which is not counted).
5. The model, fitted at the corner and started with the same residual, runs the same ten cycles, and
   ``agreement_pct`` is the largest gap between the two time errors at the reference edges as a share
   of 0.5 ns.

Starting state
~~~~~~~~~~~~~~

The whole deck has no operating point that ngspice finds (the divider's latches see a balanced clock
from the ring's), so the first run in place starts from a composed state:

* the bias's own nets from the operating point of ``ptat_bias`` alone (``bench/loop_bias.sp``),
* the divider, selector, PFD, pump and logic nets from a 3 ns run after a 1 ns supply ramp,
* the filter and control nets at the preset voltage,
* the V-to-I's and band decoder's nets from the ring alone with its real loads after 150 ns
  (``bench/loop_ring.sp``),
* the ring's stages and clock nets from the operating point, with a 200 uA kick to start the ring.

These are ``.ic`` without ``uic``, so ngspice holds the named nets for the operating point and solves
every device-internal net. That operating point needs dynamic gmin stepping and costs about 100 s at tt.
Every later run (the other tries, the calibration and the loop run) carries on from the last point of
the try before it: the deck has no inductor, so its node voltages are its whole state, and only the
filter's nets take the new preset. Such a start costs a few seconds, and the bias, amplifier and
V-to-I start from their own biased state.

Results
-------

Figures are from the schematic (xschem cells on transistors with estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Settling, tt, FCW 24.3, averaging mode
     - never settles: -14.5 ps over the last 200 ns, peaks to -21 ps
     - ``python3 -m bench.settling --corner tt``, 13.4 CPU minutes
   * - Ten cycles on transistors, tt (first form, before the reference delay and the pump's dummy
       driver): count_errors, correction_pct
     - 0, -26.8%
     - ``python3 -m bench.loop --corner tt --no-model``, 48.5 CPU minutes

Failures met and their fixes
----------------------------

* **Static phase offset in the settling run.** The first settling run at tt pulled the 0.5 ns error
  in with the right sign, overshot to -134 ps at 140 ns and settled at -36 ps against the anchored
  clock, where the row's window is +-20 ps. At the PFD inputs the mean feedback edge then led the
  reference by 36 ps over the pattern. The pumps' DC currents match within 1%, but the switches inject
  charge, so the charge balance lies 25 to 50 ps before the balance of the pulse widths (the pump's
  description), and the averaging mode's lead and lag elements see errors of up to a ring period, so
  that offset depends on the pattern too. With the amplifier driving the dummy node (design review
  D1) the offset fell to -30 ps from 600 to 1050 ns and -14 ps after that, still not inside the
  window at every edge. Not fixed yet; listed.
* **Reference placed without its own delay.** The first ten-cycle run placed the reference source's
  edge 0.5 ns ahead of the feedback, but the reference buffer and the ramp's midpoint put the
  reference at the PFDs 155 ps later, so the loop started 0.345 ns from its balance. Fix: the
  calibration run now also runs the reference (the PFDs stay held) and measures that delay, in both
  benches.
* **No operating point, uic, start from zero, ring 20% fast in place, ring drifting during the
  calibration, a feedback edge cut off, the divider's ratio1 miscount, calibration spread, time
  steps.** These were met in the first transistor loop and fixed there: the composed start, ``.ic``
  without ``uic``, tuning in place, bias outputs from their operating point, lead edges near the run's
  end left out, the ratio taken on the rising edge of ``lag``, a spread limit from the tuning
  tolerance, and ``trtol`` kept at 7 against the ``d_cosim`` bridges' 1.
* **Each run paid for the composed start.** Each try in place took about 4 CPU minutes at tt, of which
  the operating point with gmin stepping took 100 s and the ring alone 100 s; the first ten-cycle
  bench took 48.5 CPU minutes with five tries. Fix: every run after the first carries on from the
  last point of the run before it.

CPU time
--------

The whole transistor deck holds about 870 PSP transistors and 115 HBTs in the first cut, and costs
57.6 ms a step at tt once running (a 750 ns run: 92,375 time points and 342,040 iterations). A whole
1.5 us settling on transistors therefore takes about three CPU hours a corner (``make loop-full``).
The settling bench's transistor part (bias, PFDs, pumps and filter) took 17,771 time points for the
1.5 us at tt, about 30 ms a step.
