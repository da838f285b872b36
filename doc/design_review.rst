Design review
=============

The plan was reviewed before design work by reading and arithmetic, with small scripts of the
modulator and of the linearised loop. No circuit was simulated in the review. A second reading of
the plan and the specification found six more cases (C1 to C6 below). Each finding is listed with
its severity, its fix and the run that covers it. A status of "open" means that the covering bench
or logic is not built yet, and the finding stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Eight binary-weighted bands cannot span the 2.6:1 that the passives' corners need.
     - blocker
     - Eight bands in equal ratios of about 1.125 from seven graded capacitor units under a
       thermometer decoder, each band at least +-7% wide.
     - oscillator bench at every corner
     - STATUS_R1
   * - R2
     - A lock counter whose window closes where the lag edges fall counts 0 or 2 in ordinary lock.
     - blocker
     - Lag-domain Gray counters read on the falling edge of ref; word and mode cross by handshake.
     - logic bench (lag offset swept)
     - open: lock detection not built
   * - R3
     - The lock rows cannot be met from the 128-cycle flag or within a 1.2 us run.
     - blocker
     - lock_ns from the output's time error against an ideal clock, in a 1.5 us run.
     - loop bench
     - STATUS_R3
   * - R4
     - Ripple at 150 MHz/V supply gain pushes deterministic jitter past 20 ps.
     - major
     - Supply gain under 50 MHz/V at 10 MHz, and a ripple run started in lock.
     - oscillator bench, ripple bench
     - STATUS_R4
   * - R5
     - One run for settling and ripple does not fit the CPU time.
     - major
     - Separate settling and ripple benches of 45 minutes each, and the time of one step
       measured at tt.
     - loop bench (ms_per_step, cpu_s)
     - STATUS_R5
   * - R6
     - Words that the divider cannot divide by are accepted.
     - major
     - Writes checked as pairs of word and mode, and the ratio saturates at 16 and 31 with an
       assertion.
     - logic tests (saturation); logic bench for the register checks
     - STATUS_R6
   * - R7
     - A retarget picks among unmeasured table entries, or a dead bias gives eight zero counts.
     - major
     - table_valid, a search at every cold start, bias_ok and lag activity gating the search.
     - logic bench; bias start-up bench
     - STATUS_R7
   * - R8
     - A 64-cycle count is coarser than the band overlap.
     - major
     - div16 counted over 256 reference cycles (0.26% a count).
     - logic bench
     - open: band search not built
   * - R9
     - A PTAT pump current into an rppd filter erodes the phase margin at ss.
     - major
     - Pump current from a flat reference voltage across rppd of the filter's kind.
     - bias bench (ibias_cp); model phase margin
     - STATUS_R9
   * - R10
     - The bandwidth was inconsistent and the word step settled without margin.
     - major
     - Crossover 2.4 MHz, hold pulsed for 20 ns at retarget, settling with 16-cycle averaging.
     - model settling
     - STATUS_R10

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - A band calibrated cold at low supply runs out of control range when the tile warms at high
       supply, and a lost lock starts no new search.
     - STATUS_C1
     - FIX_C1
     - oscillator bench, drift_room_pct
     - STATUS2_C1
   * - C2
     - The band search counts bands above 4 GHz on fast parts, beyond the dividers' speed.
     - STATUS_C2
     - FIX_C2
     - COVER_C2
     - STATUS2_C2
   * - C3
     - bias_ok at half current lets the search calibrate during a slow vddh ramp.
     - STATUS_C3
     - FIX_C3
     - bias start-up bench
     - STATUS2_C3
   * - C4
     - locked stays high while the frequency is still wrong after a retarget, or while the count
       slips.
     - STATUS_C4
     - Clear locked at every retarget, mode change and search; set it after the lag edge has
       stayed within a few ring periods of ref for 2 us.
     - logic bench
     - open: lock detection not built
   * - C5
     - The pumps pull vctrl off vref_mid during calibration.
     - STATUS_C5
     - FIX_C5
     - COVER_C5
     - STATUS2_C5
   * - C6
     - Cold start reports cal_fail for legal words at the ends of the range.
     - STATUS_C6
     - Band 0's centre at most 1.91 GHz and band 7's at least 2.81 GHz at every corner.
     - oscillator bench, band0_centre_ghz and band7_centre_ghz
     - STATUS2_C6
