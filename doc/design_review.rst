Design review
=============

The plan was reviewed before design work by reading and arithmetic, with small scripts of the
modulator and of the linearised loop, and no circuit was simulated. The faults found are R1 to R10.
A second reading of the plan against the specification found C1 to C6. When the loop's sign-off
moved to the specification's two-run substitute, the changed plan was reviewed again (R11 to R15).
The first transistor loop was then read netlist by netlist, with three short single-block runs at
tt, which found the circuit faults D1 to D6. That last reading gave no grades, so the grades of D1
to D6 below follow the rows that each case puts at risk.

Each entry gives the failing case, its grade, the fix, the command that covers it and its status
as the block descriptions give it today. CORNER stands for ``tt``, ``ss`` or ``ff``, and "open" says
what is still missing. The modes are ``sta`` (space-time averaging) and ``fallback``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Grade
     - Fix
     - Covered by
     - Status
   * - R1
     - Eight binary-weighted bands cannot span the 2.6:1 that the passives' corners need.
     - blocker
     - Eight bands in equal ratios of about 1.125, from seven graded capacitor units under a
       thermometer decoder, each band at least +-7% wide.
     - ``python3 -m bench.osc --corner CORNER`` (rows range_low, range_high, band_overlap)
     - Met on the schematic with the real loads, the bias block and the phase sampler: lowest
       1.014, 0.902 and 1.161 GHz, highest 4.300, 3.280 and 5.683 GHz, smallest overlap 50.97% at
       tt, ss and ff in the CI signoff run of 02f7eda (Oscillator, Results).
   * - R2
     - A lock counter whose window closes where the lag edges fall counts 0 or 2 edges in
       ordinary lock.
     - blocker
     - Lag-domain Gray counters read on the falling edge of ref, and the word and mode cross by a
       handshake.
     - ``python3 -m bench.logic``, cases ``offset_*`` (FCW 24.3, 24.3001, 27.7 and 29.9, lag
       moved over +-0.5 ring period)
     - Met in the RTL: every offset case passes with locked held and loss_of_lock clear (Logic,
       Logic bench).
   * - R3
     - The lock rows cannot be met from a 128-cycle flag or within a 1.2 us run.
     - blocker
     - ``lock_ns`` from the output's time error against an ideal clock anchored to the reference,
       in a 1.5 us settling run.
     - ``python3 -m bench.settling --corner CORNER`` (``lock_ns``)
     - Open at ff: the settling run reads 502.3, 773.0 and 1201.9 ns at tt, ss and ff in the CI
       signoff run of 02f7eda, so ff misses the 1000 ns. The ff time error wanders by about
       +-17 ps after 0.35 us (The closed loop, Design failures).
   * - R4
     - Ripple at a supply gain of 150 MHz/V pushes the deterministic jitter past 20 ps.
     - major
     - Supply gain under 50 MHz/V at 10 MHz, and a ripple run started in lock.
     - ``python3 -m bench.osc --corner CORNER`` (``supply_gain_mhz_v``), ``python3 -m bench.ripple
       --corner CORNER`` (``dj_pp_ps``)
     - Open at ss: with 8.1 pF filters on the V-to-I's mirror gate and ``vmid`` the ring's gain from
       ``vddh`` is 20.52, 105.40 and 24.16 MHz/V at tt, ss and ff in the CI signoff run of 02f7eda,
       with the bias block and the phase sampler in the bench (Oscillator, Results; five attempts
       under Open items). ``dj_pp_ps`` is 14.40, 26.59 and 20.54 ps at tt, ss and ff in the CI
       signoff run of 074b0e9, so the ripple row fails at ss and ff (Ripple bench).
   * - R5
     - One run for settling and ripple does not fit the CPU time.
     - major
     - Separate settling, ten-cycle and ripple benches, each printing its own CPU time.
     - ``cpu_s`` of the settling, loop and ripple benches
     - Open: in the CI signoff run of 074b0e9 the settling bench takes 7.3, 7.0 and 8.9 CPU minutes
       at tt, ss and ff against 20, the loop bench 24.8, 25.4 and 31.1 against 30 and the ripple
       bench 31.4, 31.9 and 38.8 against 35, so ff misses both. In the CI signoff run of 02f7eda,
       on the same cells, the loop and ripple benches ran into their 45-minute time-outs, and in
       that of e0d889e the loop bench did (The closed loop, Design failures; Ripple bench).
   * - R6
     - Words that the divider cannot divide by are accepted.
     - major
     - Every write checked as a pair of word and mode, a refused write keeps the old settings and
       sets cfg_error, and the ratio saturates at 16 and 31 with an assertion.
     - * ``python3 -m bench.logic``, case ``refused_words``
       * ``python3 -m pytest -q tests/test_logic.py``
       * ``tests/faults/logic_word_check.patch``
     - Met in the RTL: ``refused_words`` passes and the assertion fires exactly in the cycles
       that ask for 32 or 15 (Logic, Verification). The planted fault fails ``refused_words`` alone, and
       signoff runs it as a [[fault]] of row logic_failures.
   * - R7
     - A retarget picks among unmeasured table entries, or a dead bias gives eight zero counts and
       a permanent cal_fail.
     - major
     - table_valid, a search at every cold start, the override picking the band only, and bias_ok
       and lag activity gating the search, with up to three retries.
     - * ``python3 -m bench.logic``, cases ``override_at_reset``, ``silent_ring`` and
         ``failing_calibration``
       * ``python3 -m bench.bias start --corner CORNER``
     - Met: the three cases pass in the RTL (Logic, Logic bench), and the bias starts from a forced
       zero state in both supply orders with 1 us and 1 ms ramps at tt, ss, ff, -40 and 125 °C
       (Bias, Results, schematic).
   * - R8
     - A 64-cycle count is coarser than the band overlap.
     - major
     - ``div16`` counted over 256 reference cycles for each band (0.26% a count).
     - ``python3 -m bench.logic``, case ``band_edges``
     - Met in the RTL: the word 0.5% above one band's top and 1.5% above the next band's bottom
       picks the right band at four gate phases (Logic, Logic bench).
   * - R9
     - A PTAT pump current into an rppd filter erodes the phase margin at ss.
     - major
     - Pump current from a flat reference voltage across rppd of the filter's kind.
     - * ``python3 -m bench.bias dc --corner CORNER`` (``ibias_cp`` times R)
       * ``python3 -m model.bench --corner CORNER`` (``pm_min_deg``)
     - The current is built: ``ibias_cp`` times R stays within 0.49, 0.77 and 0.43% from -40 to
       125 °C (Bias, Results). Open: the phase margin is 53.9, 52.5 and 55.6° (model), because the
       oscillator gain of about 0.40·f per volt puts the crossover at 3.0 to 3.5 MHz
       (Behavioural loop model, Rows not met).
   * - R10
     - The bandwidth was inconsistent, and the word step settled without margin.
     - major
     - Crossover 2.4 MHz, hold pulsed for 20 ns at a retarget, settling read with 16-cycle
       averaging, and a fourfold pump current with R1 halved for 0.5 us if the margin stays under
       10%.
     - * ``python3 -m model.bench --corner CORNER`` (``settle_us``)
       * ``python3 -m bench.hold_path --corner CORNER``
     - Built: the logic asserts ``boost`` for 50 reference cycles after a retarget's hold with
       ``cp_code`` 3, and a switch of 17.9, 26.9 and 11.0 ohm (fitted at tt, ss and ff) shorts the
       half of R1 next to C1. ``settle_us`` is 0.663, 1.725 and 0.979 us with it (model, ``signoff
       sim`` before the phase sampler was merged), read against a run locked at the new word. The
       CI run's model bench ran into its time-out. Open until CI measures it.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Grade
     - Fix
     - Covered by
     - Status
   * - C1
     - A band calibrated cold at low supply runs out of control range when the tile warms at high
       supply, and a lost lock starts no new search.
     - major
     - Bands wide enough for half a step plus the drift, judged on the band the search would
       choose for every word over the four pairs of temperature and supply extremes.
     - ``python3 -m bench.osc --corner CORNER`` (row drift_room)
     - Met on the schematic: the least drift room is +1.22% at tt (band 5), +0.94% at ss (band 6)
       and +5.63% at ff (band 3) in the CI signoff run of 02f7eda (Oscillator, Results).
   * - C2
     - The band search counts bands above 4 GHz on fast parts, beyond the divider's speed.
     - major
     - The search runs upwards from band 0, stops after the first centre above 3.0 GHz and marks
       the bands above it unusable. The divider and selector are benched at the top of that band.
     - * ``python3 -m bench.logic``, cases ``cold_averaging`` and ``cold_fallback``
       * ``python3 -m bench.divider --corner CORNER``
     - Met: the rule is in the sequencer and both cold cases pass (Logic, Start-up and band search),
       and with the ratio gate the divider and selector count every ratio at 3.0 GHz and at the top of
       the highest usable band at tt, ss and ff (Multi-modulus divider, Results). The row
       divider_miscount runs under signoff.
   * - C3
     - bias_ok at half current lets the search calibrate during a slow ``vddh`` ramp.
     - major
     - bias_ok only with ``vddh`` above about 1.65 V and the core settled, and a wait of 150 us
       before the search.
     - * ``python3 -m bench.bias start --corner CORNER``
       * ``python3 -m bench.logic``, case ``supply_ramp``
     - Met: bias_ok rises at a ``vddh`` of 1.656 to 1.671 V at tt, ss, ff, -40 and 125 °C (Bias,
       Results), and the search starts 150 us after both supplies are good (Logic, Logic bench).
       At the crossings the trip is 1.701 V slow and cold and 1.649 V fast and hot at low supply,
       both listed in the bias description.
   * - C4
     - locked stays high while the frequency is still wrong after a retarget, or while the count
       slips.
     - major
     - locked cleared at every retarget, mode change and search, and set only after 2 us in which
       the lag edge stayed within two ring periods of its place.
     - ``python3 -m bench.logic``, cases ``retarget``, ``mode_change`` and ``short_band``
     - Met in the RTL with the phase sampler modelled: locked is set only after 200 cycles in the
       two-period window with a net walk under a quarter period, and ``retarget``, ``mode_change`` and
       ``short_band`` pass (Logic, Lock detection). The sampler cell is on the ring and in the top
       (Phase sampler). Open: no transistor run reads its codes through the lock detector.
   * - C5
     - The pumps pull ``vctrl`` off ``vref_mid`` during calibration.
     - major
     - The PFDs held in reset with the pumps on the dummy node during the search (``pfd_hold``),
       and a transistor bench of the hold path from the real ``vref_mid``.
     - ``python3 -m bench.hold_path --corner CORNER``
     - Met on the schematic: at the end of the search hold ``vctrl`` and C1's node read 0.0 mV
       from ``vref_mid`` at tt, ss and ff, and the release steps ``vctrl`` by at most 0.37 mV (Vector PFD and vector charge pump, Hold path).
   * - C6
     - Cold start reports cal_fail for legal words at the ends of the range.
     - minor
     - Band 0's centre at most 1.91 GHz and band 7's at least 2.81 GHz at every corner.
     - ``python3 -m bench.osc --corner CORNER`` (rows band0_centre, band7_centre)
     - Met on the schematic: band 0's centre is 1.334, 1.090 and 1.677 GHz and band 7's 3.672,
       2.890 and 4.704 GHz at tt, ss and ff in the CI signoff run of 02f7eda (Oscillator, Results).

Second round: the loop's sign-off by two runs
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Grade
     - Fix
     - Covered by
     - Status
   * - R11
     - The ten-cycle rows fail a correct design when the ring starts slightly off the word: at a
       residual of 0.18% the agreement gap is 20.3%.
     - major
     - Tune in place until the ring is within 0.01% of the word, print the residual, and start the
       model's ten cycles with the same residual.
     - * ``python3 -m bench.loop --corner CORNER`` (``residual_ppm``, ``correction_pct``,
         ``agreement_pct``)
       * ``python3 -m pytest -q tests/test_loop.py``
     - Met on the schematic at pump code 0: residual -85.1, +65.0 and +66.1 ppm, ``count_errors`` 0,
       ``correction_pct`` 114.21, 108.12 and 112.44 and ``agreement_pct`` 14.01, 8.28 and 12.25 at
       tt, ss and ff (The closed loop, Results; tt from ``signoff sim``, ss and ff from the CI
       signoff run).
   * - R12
     - A rule on edge times for the ripple run's step count forces about 175 steps a ring cycle.
     - major
     - Judge the step count on ``dj_pp`` itself at n and 2n steps, each with its own tuning in
       place, once outside CI, over the second of two ripple periods.
     - ``python3 -m bench.ripple --corner tt --steps N``
     - Open: on the present cells 25 and 50 steps a ring cycle gave 16.54 and 13.66 ps at tt, 2.9 ps
       apart, each with its own tuning, so 50 steps stay. The pair 50 and 100 was not run, so the
       1 ps agreement is not shown (Ripple bench).
   * - R13
     - Cold start calibrates at low ``vdd`` when ``vddh`` comes up first, which builds a table
       about 2.6% low.
     - major
     - bias_ok needs both supplies (``vddh`` above about 1.65 V, ``vdd`` above about 1.1 V), and the
       150 us wait starts once both are good.
     - * ``python3 -m bench.bias start --corner CORNER`` (``start_vdd_min_v``)
       * ``python3 -m bench.logic``, case ``supply_ramp``
     - Met: with ``vdd`` ramped over 1 ms after ``vddh``, bias_ok rises at 1.108 to 1.126 V at tt,
       ss, ff, -40 and 125 °C (Bias, Results, schematic), and ``supply_ramp`` passes in the RTL.
       With ss MOS and bcs passives the trip is 6 mV under 1.14 V, which the bias description
       lists.
   * - R14
     - The lock flag holds on a word that the band cannot reach, and a one-edge rule sets the sticky
       loss_of_lock at every cold start.
     - major
     - The window checked in every cycle while locked, the net walk over the 200 cycles held under a
       quarter ring period, and loss_of_lock armed only at the first lock after a search, retarget
       or mode change.
     - ``python3 -m bench.logic``, cases ``short_band``, ``cold_*`` and ``retarget``
     - Built in the RTL: the lock detector reads the ring's phase at each reference edge from a
       phase sampler, and ``short_band`` passes with locked low and loss_of_lock clear; two attempts are
       recorded (Logic, Lock detection). The sampler cell passes its own bench at tt, ss and ff (Phase
       sampler). The sampler is on the ring and in the analog top, and moves band 0 and band 7 by at
       most 0.84%. Open: no transistor run reads its codes through the lock detector, and the logic
       bench models it.
   * - R15
     - No loop run exercises the divider's other ratios or 3.0 GHz.
     - major
     - A divider-and-selector bench on transistors at every corner, all sixteen ratios with the
       jumps between 16 and 31, at 3.0 GHz and at the top of the highest usable band, with a
       miscount row at zero.
     - ``python3 -m bench.divider --corner CORNER`` (``miscount``)
     - Met on the schematic: miscount 0 at 3.0 GHz and at the top of the highest usable band at tt,
       ss and ff, after the ratio gate that samples the ratio bit half an input period later; five
       attempts are recorded (Multi-modulus divider, Design failures). The bench takes 938 to 1187 CPU
       s a corner against 10 minutes.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Grade
     - Fix
     - Covered by
     - Status
   * - D1
     - The pump's dummy node has no driver, so a dummy node seeded at 0.04 V moves ``vctrl`` by
       -31 mV at the first edge although the reference leads, and recovers at only 7 mV/ns.
     - major
     - A class A buffer drives the dummy node to ``vctrl``, the trim works on a fifth, replica
       element, and every deck starts the pump from its operating point.
     - * ``python3 -m bench.hold_path edge --corner tt --first-edge-ns 5``, with and without
         ``--seed 0.04``
       * ``python3 -m bench.hold_path --corner CORNER``
     - Fixed on the schematic: from the operating point the first step is +13.4, +12.0 and +14.8 mV at
       tt, ss and ff, and after a retarget hold +9.6 to +18.1 mV (Vector PFD and vector charge pump,
       First correction after a hold). In the ten transistor cycles at tt ``vctrl`` rose 12.9 mV at the
       first reference edge (Closed loop, Results).
   * - D2
     - The ring moves by about -290 MHz/V with ``vdd``, because the V-to-I's ``vmid`` is ``vdd``/2.
     - major
     - ``vmid`` and the reference current from the bias's flat reference.
     - ``python3 -m bench.osc --corner CORNER`` (``vdd_gain_mhz_v``)
     - Fixed for ``vmid``: the V-to-I takes its reference and ``vmid`` from the bias's flat rail. The
       ring's gain from ``vdd`` is 92.18, 53.26 and 9.86 MHz/V at tt, ss and ff, read at 20 MHz in the
       CI signoff run of 02f7eda (Oscillator, Results). The gain from ``vddh`` stays open at ss (R4).
   * - D3
     - About 100 ps of static phase offset sits in the reference path, 65 to 160 ps by corner.
     - major
     - The offset is measured at the corner and taken into the calibration and the model. No
       buffer is added to the feedback paths.
     - * ``signoff sim signoff/atrova.toml pfdcp --corner CORNER`` (``static_offset_ps``)
       * ``python3 -m bench.loop --corner CORNER`` (``agreement_pct``)
     - Built: the offset is 152.0, 213.7 and 139.3 ps in the ``sta`` mode at pump code 1 (Vector PFD
       and vector charge pump, Static offset of the loop), and the loop benches place the reference
       with the offset fitted at the band's pump code and measure the reference path's delay in their
       calibration.
   * - D4
     - Thin-oxide gates reach about 1.4 V before the bias starts.
     - major
     - A 30 kohm sink on every clock follower and a 20 kohm trickle on every tail node in the
       divider and selector, and a thick-oxide input pair with no followers in the output buffer.
     - ``python3 -m bench.mmd unbiased --corner CORNER``, and ``--corner ff --temp 125`` and
       ``--corner ss --temp -40`` for the crossings
     - Met on the schematic: the largest thin-oxide voltage is 1.283 V in the divider, 1.264 V in
       the selector and 1.251 V in the buffer, against 1.32 V (Multi-modulus divider, Before the bias
       starts).
   * - D5
     - The output buffer's input pair runs out of headroom at ss, -40 °C and 1.71 V.
     - major
     - A thick-oxide nMOS pair driven by the ring's own levels, with no follower shift.
     - ``python3 -m bench.outbuf --corner ss --temp -40 --vdd 1.14 --vddh 1.71``
     - The headroom is mended: the pair switches 550 mV with its tail at 0.37 V. Open:
       ``clk_out`` makes no edge at 3.0 GHz at that crossing, and on the ring's own Q phase none at
       FCW 24.3 either, and ss with bcs passives gives a duty cycle of 36.2%. Nine attempts are recorded (Output buffer, Open items).
   * - D6
     - The V-to-I amplifier misses ``vmid`` by 32 mV, because its mirror load runs with unequal
       drain voltages.
     - minor
     - Balance the load or add gain.
     - ``python3 -m bench.osc --corner CORNER`` (``vmid_v``)
     - Fixed: the flat reference has no amplifier, so there is no offset. ``vmid`` reads 0.629, 0.622
       and 0.640 V at tt, ss and ff (Oscillator, Results).
