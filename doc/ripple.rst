Ripple bench
============

The ripple bench measures the deterministic jitter that a 10 mV peak-to-peak, 10 MHz ripple on the
1.8 V rail (``vddh``) puts on the output, with the whole loop on transistors. It runs the loop
bench's deck (every analog block from ``xschem/``, joined by ``spice/atrova.spice``, and the logic
of ``rtl/`` through d_cosim) in the averaging mode at FCW 24.3, started in lock, and prints
``dj_pp_ps``, which the specification's row ``dj_ripple`` holds to at most 20 ps at every corner.
It is ``python3 -m bench.ripple`` (``--corner``, ``--fcw``, ``--steps``), and under signoff it
takes the corner's header and netlist from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

What one run does
-----------------

1. Compiles the logic with the word and mode as parameters.
2. Tunes the ring in place with the loop bench's ``tune_in_place()``, which carries each try on
   from the last one's final point and stops within 0.01% of FCW x 100 MHz.
3. Starts the bias, PFDs, pumps and filter from their own operating point at the control voltage
   found (``pump_state()``), and every other net from the last try's final point (``continued()``).
4. Measures the static offset at the corner and that control voltage with ``pfdcp.static_offset()``
   (the PFD and pump bench's sweep and averaging pattern, see the vector PFD's description).
5. Calibration: the loop bench's 38 ns with the PFDs held and the reference running from 5 ns.
   The loop bench's ``reference_start()`` places the reference 0.5 ns ahead of the loop's balance,
   and the bench starts it 0.5 ns later, so the loop starts at its balance with no phase error.
6. Ripple run from the same starting state. The PFDs are released 2 ns before the first reference
   edge. The sine is in ``vddh``'s own source, from the first reference edge for two ripple
   periods, so it reaches every 1.8 V block through the same rail as the supply. The deck has no
   package or bond-wire model.

``dj_pp_ps`` is the peak-to-peak time error of the rising edges of ``clk_out`` at ``vdd``/2
against an ideal clock at exactly FCW x 100 MHz, over the second ripple period (100 to 200 ns after
the first reference edge). The first period's figure is printed as ``dj_pp_period1_ps``. The run
also prints the tuning tries, the residual frequency error, the static offset, the reference
start, the power of both analog rails over the run and the CPU time of each step.

Step count (design review R12)
------------------------------

The step count is chosen on ``dj_pp`` itself: at n and at 2n steps a ring cycle, each run with its
own tuning in place, the two figures must agree within 1 ps. A rule on edge times against a finer
run would fail instead, because the integrator's frequency error (about 0.2% at 50 steps) walks the
edges apart while the loop, in lock, changes nothing peak to peak. The comparison was run at tt, by
hand (``python3 -m bench.ripple --corner tt --steps N``), outside CI.

The runs below are with the first cut's pump (no dummy-node buffer), the oscillator bench's earlier
load models and the loop bench's earlier start (the pump's nets from its operating point by this
bench's own filter, a 60 ns calibration without the reference).

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 16 20

   * - Steps a ring cycle
     - Band, ``vtune`` (V), residual
     - ``dj_pp_ps``
     - First period (ps)
     - CPU, whole bench (s)
   * - 25
     - 2, 0.50391, -0.0031%
     - 17.10
     - 21.21
     - 2,926
   * - 50
     - 2, 0.51716, +0.0071%
     - 13.04
     - 17.80
     - 3,328 (first attempt) and 1,566 (run again)

25 and 50 steps differ by 4.1 ps, so 25 steps are too few. A run at 100 steps on that design was
stopped when the loop bench changed.

The 50-step figure comes from the tuning, static offset and calibration of the first 50-step run
(``build/run/ripple-tt-24.3-n50``) and a second ripple run from them with the pump started from its
operating point, the fix of the first failure below. The 25- and 100-step runs are whole runs of
the bench with that fix.

Results
-------

The bench has not yet run under signoff at any corner.

CPU time
--------

The budget is 35 CPU minutes a corner, with a time-out of 45 minutes under signoff. The figures
below are the CPU time of the whole process at tt with the 78-MOS PFD, from the runs of the step
count comparison on the earlier design.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - Tuning (s)
     - Offset (s)
     - Calibration (s)
     - Ripple run (s)
     - Total (min)
     - ms a step
   * - 50 steps
     - 1,074
     - 225
     - 494
     - 1,535
     - 55.5
     - 52.7
   * - 25 steps
     - 1,218
     - 220
     - 347
     - 1,149
     - 48.8
     - 73.7

The tuning takes two oscillator-bench tunings and four or five runs in place (each with its own
starting state, some 3.5 CPU minutes), because the oscillator bench's load models put the ring 23%
slow against its place in the loop, so the first try in place lands a band too high. Each
simulation of the whole deck also spends about 80 s on its operating point. The ripple run itself
is 236 ns, of which the 35 ns before the first reference edge are the calibration's rule that the
reference starts after 30 ns.

Attempts at the budget:

1. 50 steps a cycle as the loop bench runs: 55.5 minutes.
2. 25 steps a cycle: 48.8 minutes, the steps being dearer (4.4 against 3.7 Newton iterations and
   73.7 against 52.7 ms a step), and ``dj_pp`` moved by 4.1 ps, so the figure is not usable.
3. The static offset without its repeated pattern run (about 75 s less) and the calibration cut
   from 90 to 60 ns, the least that gives the loop bench's five checked divider cycles: in the
   figures above already, except the repeat, which the 50- and 25-step runs still made.

The bench does not fit its 35 minutes with the blocks as they stand. The lean PFD (about 30 MOS in
place of 78) and oscillator-bench loads that match the ring's place in the loop, both in hand
elsewhere, are the next cuts.

Failures met
------------

The first 50-step run at tt read ``dj_pp_ps`` = 556 ps (798 ps over the first period). Within
20 ns of the release ``vctrl`` fell by 34 mV although the loop started at its balance, the output
fell 790 ps behind, and the loop was still pulling it back at the end of the run. The loop bench's
snapshot had set the pump's dummy node to 0.029 V against 0.517 V on ``vctrl`` (design review D1),
as a bias that has not started leaves it, and the undriven dummy node shares charge into ``vctrl``
the wrong way at every steering edge until it recovers. The bench now leaves every net of the pump
(``xtop.xcp.*``) to the operating point, where the dummy node sits within 16 mV of ``vctrl``. Run
again from the same tuning and calibration, the time error stays within -16 to +9 ps of the ideal
clock and ``dj_pp_ps`` is 13.0 ps. The loop bench's starting state sets them from the snapshot.
