Design review
=============

The plan was reviewed before design work by reading and arithmetic, with small scripts of the
modulator and of the linearised loop. No circuit was simulated in the review. A second reading of
the plan and the specification found six more cases (C1 to C6 below), each of which was then run
on the shortest bench that shows it, or put on the pending list where its part is not built. Each finding is listed with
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
     - met on the schematic: lowest 1.33, 1.09 and 1.65 GHz, highest 4.40, 3.27 and 5.83 GHz at tt, ss and ff, overlap at least 24%, with the bench's load models, which are heavier than the blocks (the ring runs about 23% faster in the loop; listed)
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
     - built: 346 ns at tt from a 750 ns transistor run outside signoff; under signoff the bench times out (R5)
   * - R4
     - Ripple at 150 MHz/V supply gain pushes deterministic jitter past 20 ps.
     - major
     - Supply gain under 50 MHz/V at 10 MHz, and a ripple run started in lock.
     - oscillator bench, ripple bench
     - open: supply gain 30 MHz/V at tt, 102 at ss and 106 at ff; ripple bench not built
   * - R5
     - One run for settling and ripple does not fit the CPU time.
     - major
     - Separate settling and ripple benches of 45 minutes each, and the time of one step
       measured at tt.
     - loop bench (ms_per_step, cpu_s)
     - open: 57.6 ms a step at tt, about 210 CPU minutes for the 1.5 us bench against 45; three attempts recorded in the loop's description
   * - R6
     - Words that the divider cannot divide by are accepted.
     - major
     - Writes checked as pairs of word and mode, and the ratio saturates at 16 and 31 with an
       assertion.
     - logic tests (saturation); logic bench for the register checks
     - saturation at 16 and 31 built and tested; the register checks are not built
   * - R7
     - A retarget picks among unmeasured table entries, or a dead bias gives eight zero counts.
     - major
     - table_valid, a search at every cold start, bias_ok and lag activity gating the search.
     - logic bench; bias start-up bench
     - bias_ok and its start-up bench built; table_valid and the search gating are not built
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
     - built: ibias_cp from a flat reference across rppd (bias bench); phase margin not run
   * - R10
     - The bandwidth was inconsistent and the word step settled without margin.
     - major
     - Crossover 2.4 MHz, hold pulsed for 20 ns at retarget, settling with 16-cycle averaging.
     - model settling
     - filter designed for a 2.4 MHz crossover; the hold pulse and the model's settling run are not built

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
     - major
     - Bands wide enough for half a step plus the drift, or a new search when lock is lost; a row that sets the band at one extreme and runs the other.
     - oscillator bench, drift_room_pct
     - still open: the row drift_room reads -8.7% at tt (band 7, set cold and run hot)
   * - C2
     - The band search counts bands above 4 GHz on fast parts, beyond the dividers' speed.
     - major
     - Search upwards from band 0, stop after the first centre above 3.0 GHz and mark the bands above it unusable; bench the dividers there at slow MOS and fast passives.
     - band search (logic bench); divider bench at 3.4 GHz
     - not built: the rule is in the band search's pending row. Band 7's centre is 4.02 GHz at tt; the divider counts ratio 16 up to 4.34 GHz at ss
   * - C3
     - bias_ok at half current lets the search calibrate during a slow vddh ramp.
     - major
     - bias_ok only with vddh above about 1.65 V and the core settled; the sequencer waits about 150 us before the search.
     - bias start-up bench
     - fixed in the bias (bias_ok rises at vddh of about 1.66 V); the 150 us wait is in the sequencer's pending row
   * - C4
     - locked stays high while the frequency is still wrong after a retarget, or while the count
       slips.
     - major
     - Clear locked at every retarget, mode change and search; set it after the lag edge has
       stayed within a few ring periods of ref for 2 us.
     - logic bench
     - open: lock detection not built
   * - C5
     - The pumps pull vctrl off vref_mid during calibration.
     - major
     - PFDs held in reset and pumps off during the search (a pfd_hold input on every PFD); a transistor bench of the hold path from the real vref_mid.
     - PFD and pump bench (hold); hold path bench
     - the PFD hold is built and benched; the search and the hold path bench are not built
   * - C6
     - Cold start reports cal_fail for legal words at the ends of the range.
     - minor
     - Band 0's centre at most 1.91 GHz and band 7's at least 2.81 GHz at every corner.
     - oscillator bench, band0_centre_ghz and band7_centre_ghz
     - still open: band 0's centre is 1.53, 1.21 and 1.94 GHz at tt, ss and ff, so the row band0_centre misses at ff and is listed; band 7's is 4.02, 3.01 and 5.30 GHz, met
