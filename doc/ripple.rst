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

Results
-------

Schematic, FCW 24.3, averaging mode, 50 steps a ring cycle.

In the CI signoff run of commit e0c7356 the bench gave no figure at any corner. At tt it stopped in
the ring-alone operating point of the tuning in place, at ss in the spur bench's balance sweep at
pump code 0, and at ff it ran into its 45-minute time-out. The first two are fixed (The closed
loop, Design failures; Vector PFD and vector charge pump, Failures met), and the time-out remains.
The hand figures below are at pump code 1, before the filter change.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Figure
     - tt
   * - ``dj_pp_ps``, second ripple period (limit 20 ps)
     - 16.67
   * - First ripple period (ps)
     - 21.32
   * - Band, ``vtune`` (V), residual after seven tries in place
     - 4, 0.65479, +0.0068%
   * - Static offset (ps)
     - 152.0
   * - First reference edge (ns)
     - 19.912
   * - Power of both analog rails over the run (mW)
     - 12.55
   * - Time steps of the ripple run, ms a step
     - 27,225, 53.8

The run was made by hand in two parts, because the bench stopped twice (see the failures below).
The first part, ``python3 -m bench.ripple --corner tt`` with the loop bench's ``RING_RUNS`` raised
from five to eight for that run alone, tuned the ring in place in seven tries and then stopped in
its 38 ns calibration. The second part ran the bench with its 48 ns calibration from the first
part's last try (its band, ``vtune`` and final state), through the static offset, the calibration
and the ripple run. Neither part ran under signoff, and ss and ff were not run. The first period
holds the loop's response to the ripple's start, so it reads higher than the second.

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

The comparison has not been run on the present design (the 50-MOS PFD, the pump's dummy-node
buffer and the V-to-I with its flat reference). At about an hour a run at 50 steps, and more at 100,
it did not fit in the CPU time left after the run at tt, so the step count of 50 rests on the
earlier design's 25-step run alone, which shows that 25 steps are too few but not that 50 are
enough.

CPU time
--------

The budget is 35 CPU minutes a corner, with a time-out of 45 minutes under signoff.

Before the run at tt, 200 time steps of the whole deck were timed at 50 steps a ring cycle, from the
loop bench's composed start in band 4 at 0.659 V with the PFDs held (a 10-step and a 210-step run
from the same start, by hand outside the bench). Each simulation of the whole deck
spends about 125 s on its operating point, and a time step costs 65 ms at about four Newton
iterations. The ripple run of some 236 ns is then about 28,700 steps (31 minutes), the 38 ns
calibration about 4,600 steps (5 minutes), each try in place about 650 steps and an operating point
(about 2.5 minutes), and the static offset about 3.5 minutes. With three tries in place the bench was
estimated at 55 to 60 minutes, over both the budget and the time-out.

The run at tt took 18.9 CPU minutes for the tuning (the oscillator bench's band curve in 3.2
minutes and seven tries in place at 2.0 to 2.9 minutes each) and 31.4 minutes for the rest
(static offset 89 s, calibration 325 s, ripple run 1,464 s), about 50 minutes in all. The steps
of the ripple run cost 53.8 ms each, less than the 65 ms of the first steps after the start.

The figures below are the CPU time of the whole process at tt with the 78-MOS PFD, from the runs
of the step count comparison on the earlier design.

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

4. The present design (50-MOS PFD, oscillator-bench loads that match the ring's place, the
   V-to-I with its flat reference) at tt: about 50 minutes, of which the ripple run
   is 24.4 and the tuning 18.9.

The bench does not fit its 35 minutes with the blocks as they stand. The tries in place and the
operating point of every simulation of the whole deck are the largest costs after the ripple run
itself, and neither was cut in this round.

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

Under ``signoff sim signoff/atrova.toml ripple --corner tt`` on the present design the bench stopped
in its tuning after 15.6 CPU minutes. The ring was still -0.012% off the word after the loop bench's
six tries in place, against the 0.01% that it needs. The tries ran at +1.84, -0.36, +0.11, -0.050,
-0.017 and -0.012% (band 4, ``vtune`` 0.6775 to 0.6546 V). The last two corrections moved the
ring by 65% and 31% of the step that they aimed at, which points to a drift of some 0.01 to 0.02%
from one 5 ns try to the next. The cause of the drift was not looked into. The tuning is the loop
bench's ``tune_in_place()`` with its limit ``RING_RUNS`` of five tries after the first. The run at
tt in the results was made by hand with that limit raised to eight for the run alone.

The run by hand with eight tries then stopped after its calibration with "calibration run holds too
few divider cycles". In the 38 ns calibration the divider's lead edges fell at 0.07, 9.99, 19.87
and 29.75 ns, and the next one, at about 39.6 ns, came after the end of the run, so only two
cycles after the logic's reset could be checked against the three that the calibration needs.
Whether 38 ns holds three such cycles depends on the ring's phase at the start. The bench's own
calibration is now 48 ns, one reference period longer than the loop bench's, at a cost of about
1,200 steps.

Not run
-------

The bench has not completed under signoff at any corner, and ss and ff were not run. The step count
comparison of design review R12 was not run on the present design.
