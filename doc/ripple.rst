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
2. Tunes the ring in place. The oscillator bench's band curve gives the band and the first control
   voltage. Short tries of 12.5 ns with the PFDs held (the loop bench's ``ring_in_place()``) read the
   ring in the whole deck, each carried on from the last one's final point. The first correction
   follows the curve's gain, and later ones the secant of the last two short tries.
3. Once a try is within 0.5% of the word, the next run is the calibration itself: 48 ns with the
   PFDs held and the reference running from 5 ns, which also reads the ring over 1.5 to 48 ns. It
   is repeated at a corrected control voltage until the ring is within 0.01% of FCW x 100 MHz.
   The bias, PFDs, pumps and filter start from their own operating point at that control voltage
   (``pump_state()``), and every other net from the last short try's final point (``continued()``).
4. Measures the static offset at the corner and that control voltage with ``pfdcp.static_offset()``
   (the PFD and pump bench's sweep and averaging pattern, see the vector PFD's description).
5. Places the reference from the calibration's feedback edges by the loop bench's rule, 0.5 ns
   ahead of the loop's balance, and starts it 0.5 ns later, so the loop starts at its balance with
   no phase error.
6. Ripple run from the calibration's starting state. The PFDs are released 2 ns before the first
   reference edge. The sine is in ``vddh``'s own source, from the first reference edge for two
   ripple periods, so it reaches every 1.8 V block through the same rail as the supply. The deck has
   no package or bond-wire model.

``dj_pp_ps`` is the peak-to-peak time error of the rising edges of ``clk_out`` at ``vdd``/2
against an ideal clock at exactly FCW x 100 MHz, over the second ripple period (100 to 200 ns after
the first reference edge). The first period's figure is printed as ``dj_pp_period1_ps``. The run
also prints the tuning tries, the residual frequency error, the static offset, the reference
start, the power of both analog rails over the run and the CPU time of each step.

Results
-------

Schematic, FCW 24.3, averaging mode, pump code 0 (the code that the logic's table presets with
band 4), 50 steps a ring cycle. The first column is from ``signoff sim signoff/atrova.toml ripple
--corner tt`` (2,156 CPU s), the second from ``python3 -m bench.ripple --corner tt --steps 50``
(2,605 CPU s), which turned to calibration runs at 0.1% off the word instead of 0.5%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt, signoff
     - tt, by hand
   * - ``dj_pp_ps``, second ripple period (limit 20 ps)
     - 13.66
     - 14.39
   * - First ripple period (ps)
     - 21.16
     - 19.20
   * - Band, ``vtune`` (V), residual
     - 4, 0.65536, +0.0023%
     - 4, 0.65544, -0.0047%
   * - Tries in place
     - 3
     - 5
   * - Static offset (ps)
     - 148.6
     - 148.7
   * - First reference edge (ns)
     - 19.604
     - 27.019
   * - Power of both analog rails over the run (mW)
     - 13.312
     - 13.313
   * - Time steps of the ripple run, ms a step
     - 27,188, 44.9
     - 28,098, 41.7

Under signoff the tries ran at +2.06 and -0.28% (short tries at 0.67982 and 0.65202 V) and
+0.0023% (the calibration run at 0.65536 V). By hand they ran at +2.06, -0.28 and +0.024% (short
tries at 0.67982, 0.65202 and 0.65536 V), then -0.032 and -0.0047% (calibration runs at 0.65510 and
0.65544 V). The two figures, from two tunings 0.08 mV apart, agree within 0.73 ps. The first period
holds the loop's response to the ripple's start, so it reads higher than the second.

The CI signoff run of commit 074b0e9 (``.ci/run`` on a fresh clone, the bench as it now stands,
50 steps a ring cycle) ran the bench to its end at tt, ss and ff. It misses the row at ss and ff
(Failures met).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``dj_pp_ps``, second ripple period (limit 20 ps)
     - 14.40
     - 26.59 (not met)
     - 20.54 (not met)
   * - First ripple period (ps)
     - 14.80
     - 22.97
     - 20.54
   * - Band, ``vtune`` (V), residual
     - 4, 0.66390, -0.0058%
     - 6, 0.51214, -0.0035%
     - 3, 0.59447, -0.0088%
   * - Tries in place
     - 4
     - 4
     - 4
   * - Static offset (ps)
     - 147.4
     - 223.9
     - 141.2
   * - Power of both analog rails over the run (mW)
     - 13.374
     - 13.263
     - 14.063
   * - Time steps of the ripple run, ms a step
     - 27,194, 37.5
     - 27,221, 34.1
     - 28,010, 42.5

The earlier figure of 16.67 ps at tt (pump code 1, before the filter change, tuned by the loop
bench's ``tune_in_place()`` in seven tries) was made by hand in two parts, because the bench
stopped twice on the way (see the failures below).

Step count (design review R12)
------------------------------

The step count is chosen on ``dj_pp`` itself: at n and at 2n steps a ring cycle, each run with its
own tuning in place, the two figures must agree within 1 ps. A rule on edge times against a finer
run would fail instead, because the integrator's frequency error (about 0.2% at 50 steps) walks the
edges apart while the loop, in lock, changes nothing peak to peak. The comparison is run at tt
outside CI, with ``python3 -m bench.ripple --corner tt --steps N``.

On the present design, 25 and 50 steps were compared at tt:

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 12 12 24

   * - Steps a ring cycle
     - Band, ``vtune`` (V), residual
     - ``dj_pp_ps``
     - First period (ps)
     - CPU (s)
     - Run
   * - 25
     - 4, 0.65348, +0.0007%
     - 16.54
     - 23.87
     - 1,764
     - ``signoff sim signoff/atrova.toml ripple --corner tt`` with the bench's step count set to 25
   * - 50
     - 4, 0.65544, -0.0047%
     - 14.39
     - 19.20
     - 2,605
     - ``python3 -m bench.ripple --corner tt --steps 50``

The two figures differ by 2.15 ps, so 25 steps are too few. The 50-step run under signoff, with its
own tuning, read 13.66 ps, 2.88 ps from the 25-step figure and 0.73 ps from the other 50-step run. The time error differs in shape as
well as in size, since its means over 25 ns windows of the two runs are up to 6 ps apart. The 25-step
run turned to calibration runs at 0.5% off the word, and the 50-step run at 0.1% (attempt 5 below). A run at 100 steps, which would show whether 50 are enough, was estimated at about
70 CPU minutes (some 56,000 steps for the ripple run alone) and was not run, so the step count of 50
rests on the 25-step comparison, which shows that 25 are too few but not that 50 are enough.

On the first cut's pump (no dummy-node buffer), the oscillator bench's earlier load models and the
loop bench's earlier start, 25 and 50 steps gave 17.10 and 13.04 ps (band 2, residuals -0.0031 and
+0.0071%), 4.1 ps apart.

CPU time
--------

The budget is 35 CPU minutes a corner, with a time-out of 45 minutes under signoff.

The estimate for each run came from the 200 steps timed before attempt 4 (65 ms a step at 50
steps, and 73.7 ms at 25 steps on the earlier design), checked against the first short tries of the run itself, which are some 1,560 steps each.
At 50 steps a short try took about 148 s, of which some 65 s are the operating point, so 53 ms a
step, and the ripple run of about 28,000 steps was estimated at 25 CPU minutes. The figures below
are the CPU time that each run printed.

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
   * - Attempt 4, tt, 50 steps
     - 1,134
     - 89
     - 325
     - 1,464
     - 50.2
     - 53.8
   * - Attempt 5, tt, 50 steps
     - 1,327 (with two calibrations)
     - 107
     - 322 (the last)
     - 1,171
     - 43.4
     - 41.7
   * - Attempt 6, tt, 25 steps
     - 853 (with two calibrations)
     - 86
     - 220 (the last)
     - 825
     - 29.4
     - 57.1
   * - Attempt 7, tt, 50 steps
     - 845 (with one calibration)
     - 90
     - 337
     - 1,221
     - 35.9
     - 44.9
   * - CI signoff run of 074b0e9, tt / ss / ff, 50 steps
     - 807 / 871 / 1,076 (with one calibration)
     - 58 / 115 / 63
     - 233 / 235 / 333
     - 1,019 / 928 / 1,191
     - 31.4 / 31.9 / 38.8 (not met)
     - 37.5 / 34.1 / 42.5

Attempts at the budget, each at tt on the schematic:

1. 50 steps a cycle as the loop bench runs, on the earlier design: 55.5 minutes, 13.04 ps.
2. 25 steps a cycle on the earlier design: 48.8 minutes, the steps being dearer (4.4 against 3.7
   Newton iterations and 73.7 against 52.7 ms a step), and ``dj_pp`` moved by 4.1 ps to 17.10 ps,
   so the figure is not usable.
3. The static offset without its repeated pattern run (about 75 s less) and the calibration cut
   from 90 to 60 ns on the earlier design, the least that gives the loop bench's five checked
   divider cycles.
4. The present design (50-MOS PFD, oscillator-bench loads that match the ring's place, the V-to-I
   with its flat reference) with the loop bench's tuning: about 50 minutes, of which the ripple
   run is 24.4 and the tuning 18.9 (seven tries in place), 16.67 ps.
5. Tuning by the secant of the tries in place, and the calibration run as the last try, so the
   ripple run starts from the state whose ring frequency and feedback edges were read
   (``python3 -m bench.ripple --corner tt --steps 50``): 43.4 minutes, 14.39 ps. The tuning took
   22.1 minutes, because the first calibration run missed the word by 0.032% after a short try at
   +0.024% (see the failures below) and had to be repeated.
6. The same with calibration runs from 0.5% off the word and 25 steps a ring cycle, under
   ``signoff sim signoff/atrova.toml ripple --corner tt``: 29.4 minutes, 16.54 ps, inside the
   budget. The tuning took 14.2 minutes in four tries (+2.11 and -0.187% in the short tries,
   +0.014 and +0.0007% in the calibration runs). The figure is 2.15 ps from the 50-step one, so
   the step count is not usable (design review R12 above).
7. The bench as it now stands, at 50 steps (calibration runs from 0.5%), under ``signoff sim
   signoff/atrova.toml ripple --corner tt``: 35.9 minutes, 13.66 ps. The tuning took 14.1 minutes
   in two short tries and one calibration run, and the ripple run 20.4 minutes. This is inside the
   45-minute time-out and 0.9 minutes over the budget.

Not tried: a ripple run whose first period is cut short. In the time error of attempt 4's ripple
run, every 100 ns window that starts 50 to 75 ns after the ripple's start reads 19.9 ps against
16.67 ps over the second period, because the loop is still settling at 50 ns. A shorter first
period would raise the figure, not save time on the same figure.

Failures met
------------

In the CI signoff run of commit 074b0e9 the bench read ``dj_pp_ps`` 26.59 ps at ss and 20.54 ps at
ff against 20 ps (14.40 at tt). The cause is not looked into yet, and no fix is made. At ss the
ring's gain from ``vddh`` is 105.40 MHz/V in the same run, against the 50 MHz/V that design review
R4 sets so that the ripple row can be met; at ff it is 24.16 MHz/V, so the gain alone does not
account for ff.

The first 50-step run at tt on the earlier design read ``dj_pp_ps`` = 556 ps (798 ps over the first
period). Within 20 ns of the release ``vctrl`` fell by 34 mV although the loop started at its
balance, the output fell 790 ps behind, and the loop was still pulling it back at the end of the
run. The loop bench's snapshot had set the pump's dummy node to 0.029 V against 0.517 V on
``vctrl`` (design review D1), as a bias that has not started leaves it, and the undriven dummy node
shares charge into ``vctrl`` the wrong way at every steering edge until it recovers. The bench now
leaves every net of the pump (``xtop.xcp.*``) to the operating point, where the dummy node sits
within 16 mV of ``vctrl``. Run again from the same tuning and calibration, the time error stays
within -16 to +9 ps of the ideal clock and ``dj_pp_ps`` is 13.0 ps.

Under ``signoff sim signoff/atrova.toml ripple --corner tt`` on the present design the bench stopped
in the loop bench's tuning after 15.6 CPU minutes, still -0.012% off the word after six tries in
place (+1.84, -0.36, +0.11, -0.050, -0.017 and -0.012%, band 4, ``vtune`` 0.6775 to 0.6546 V). The
corrections followed the oscillator bench's curve, whose gain is some 20% below the ring's in place,
and the last two moved the ring by 65% and 31% of the step that they aimed at. Fix: the bench has
its own tuning (``ripple.tune()``), whose corrections after the first follow the secant of the
last two short tries.

The run by hand with eight tries then stopped after its calibration with "calibration run holds too
few divider cycles". In the 38 ns calibration the divider's lead edges fell at 0.07, 9.99, 19.87
and 29.75 ns, and the next one, at about 39.6 ns, came after the end of the run, so only two
cycles after the logic's reset could be checked against the three that the calibration needs.
Whether 38 ns holds three such cycles depends on the ring's phase at the start. Fix: the bench's
own calibration is 48 ns, one reference period longer than the loop bench's.

In attempt 5 the short try at 0.65536 V read +0.024%, and the calibration run at 0.65510 V, aimed
at the word, read -0.032%. Over the 48 ns calibration the ring slows from -0.022% (6 to 12 ns) to
-0.043% (42 to 48 ns), so a short try reads it fast against a calibration run. The cause of that
drift was not looked into. The second calibration run, corrected along the secant of the short
tries, read -0.0047%. Fix: the bench turns to calibration runs once a short try is within 0.5% of
the word instead of 0.1%, and takes no secant between a short try and a calibration run.

Not run
-------

The step-count comparison was not run at 100 steps.
