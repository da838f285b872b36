Output buffer
=============

The output buffer turns the ring's Q phase (CML on ``vddh``) into the tile clock ``clk_out``, a
CMOS signal on ``vdd`` that drives 100 fF at 1.8 to 3.0 GHz with a duty cycle of 50 +- 5%. The
cell is ``xschem/outbuf.sch``, with 2 HBTs, 18 MOS transistors, 4 rppd resistors, 2 MIM
capacitors and 12 estimated wire loads (``cap_cpara``).

Design
------

Two emitter followers (40 uA sinks) shift ``inp`` and ``inn`` down into the ``vdd`` domain,
where an nMOS pair with a 400 uA tail and 2.2 kohm rppd loads switches the whole tail with the
ring's 350 mV. Its outputs swing 550 to 650 mV with sharp edges, which a CMOS inverter at 3 GHz
needs: a self-biased inverter driven by the ring's swing alone has a gain near 1 at ss.

The pair's output is coupled through 50 fF into an inverter (2/4 um) that a 40 kohm rppd biases
at its own trip point, so the swing is cut at its middle whatever the corner does to the trip
point. Three more inverters with the same p/n ratio follow (2/4, 4/8 and 8/16 um) and drive the
load. They are DC-coupled, and because they share the ratio their inputs idle at their own trip
points too. The other output of the pair drives the same coupling capacitor, inverter and next
inverter, so both sides of the pair and both ring phases see the same load.

``ibias`` feeds one diode-connected unit (2/0.5 um, 20 uA), and the followers and the tail are
2 and 20 such units. ``clk_out`` is in phase with ``inp``.

Ports
-----

The subcircuit's ports are, in order: ``inp inn clk_out ibias vddh vdd vss``.

.. list-table::
   :header-rows: 1
   :widths: 15 10 15 60

   * - Port
     - Direction
     - Domain
     - Function
   * - ``inp``, ``inn``
     - in
     - CML, vddh
     - Ring Q phase, about 350 mV single-ended with its high level near ``vddh``. Each is one
       HBT base.
   * - ``clk_out``
     - out
     - CMOS, vdd
     - Tile clock, 100 fF of load.
   * - ``ibias``
     - in
     - current
     - 20 uA PTAT sourced into the pin.
   * - ``vddh``
     - supply
     - 1.8 V
     - Followers.
   * - ``vdd``
     - supply
     - 1.2 V
     - Gain stage and inverters.
   * - ``vss``
     - supply
     - 0 V
     - Ground.

Testbench
---------

``bench/outbuf_duty.sp`` drives ``inp``/``inn`` from the same CML driver as the selector benches
(npn13G2 pair, rppd loads, pulse sources through 50 ohm with 30 ps edges, common mode about
``vddh`` - 0.2 V, about 350 mV single-ended) and loads ``clk_out`` with 100 fF of ``cap_cpara``.
It runs 12 ns plus 30 periods at 3.0 GHz and then at 1.8 GHz, with trapezoidal integration and a
4 ps step limit. ``python3 -m bench.sel_measure outbuf --corner ss`` runs it and prints
``duty_pct_1p8`` and ``duty_pct_3p0`` (mean high time at ``vdd``/2 over the last 20 periods),
``duty_err_pct`` (the one further from 50, with its sign) and ``power_mw`` (both rails, the larger
of the two frequencies).

Results
-------

All figures are from the schematic with estimated wire loads, without mismatch.

.. list-table:: bench/outbuf_duty.sp, schematic
   :header-rows: 1
   :widths: 28 12 12 12 12 14

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 125 C, low supply
   * - ``duty_pct_1p8``
     - 48.99
     - 49.10
     - 48.76
     - 48.60
     - 48.56
   * - ``duty_pct_3p0``
     - 48.89
     - 47.35
     - 49.11
     - fails
     - 49.34
   * - ``power_mw_1p8``
     - 1.34
     - 1.31
     - 1.41
     - 0.97
     - 1.46
   * - ``power_mw_3p0``
     - 1.77
     - 1.60
     - 1.91
     - fails
     - 1.88
   * - CPU of the run
     - 11 s
     - 12 s
     - 13 s
     - not kept
     - 10 s

The duty cycle is within 50 +- 5% at tt, ss and ff from 1.8 to 3.0 GHz, and the power at tt is
1.77 mW at 3.0 GHz against the budget of 2.0 mW.

The crossing of slow devices and -40 C (ss, vdd 1.14 V, vddh 1.71 V) fails at 3.0 GHz:
``clk_out`` does not toggle. There the lv thresholds add up to about ``vdd``, the self-biased
inverter idles in weak inversion, and with the gain stage's swing shrunk to 420 mV (its tail is
pressed to 70 mV) the first inverter's gain at 3 GHz is about 1. At 1.8 GHz the same crossing
gives 48.6%. Four mends were tried at this crossing and none holds all cases:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt
     - Result
   * - nMOS pair of 8 um instead of 4 um
     - Tail node up to 0.13 V, first inverter output still 340 mV, no output.
   * - First inverter of 3/6 um as well
     - No output.
   * - First stage with split gates: nMOS and pMOS gates coupled separately and biased from
       replicas at 80 uA each
     - Full swing at the first stage at ss, -40 C, but the DC-coupled inverters after it did
       not toggle there and gave 59 to 63% at tt, ss and ff.
   * - Pair gates coupled from the ring and biased at 0.7 ``vdd`` instead of the followers
     - No output at ss, -40 C, and 30.6% at ss.

The crossing stays listed as a miss at 3.0 GHz.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Two coupled inverter chains with cross-coupled inverters and a dummy 100 fF load gave
       57.8% at tt and 3.0 GHz.
     - The cross-coupled pairs held the two halves at 44% and 55%: the symmetric state was not
       the one the circuit settled in.
     - Dropped.
   * - One chain with only the first inverter self-biased gave 45.5% at tt and 3.0 GHz.
     - The DC-coupled stages had partial swings at 3 GHz, so each trip point offset moved the
       duty by 2 to 5%.
     - A current-mode gain stage in front, so the first inverter gets 550 mV with sharp edges.
   * - A duty loop (output mean against ``vdd``/2, integrated on the first stage's bias)
       oscillated at ss and slewed for over 400 ns.
     - The chain's duty moved by 16% per 10 mV of bias at tt and far more at ss, so the plant
       gain swamped the loop, and a gm small enough to keep it stable left only 0.1 mV/ns of
       slew.
     - Dropped in favour of a chain whose duty does not need a loop.
   * - Two or three coupled, self-biased inverters in a row did not toggle at ss and 3.0 GHz.
     - A self-biased inverter has a gain near 1 at 3 GHz at ss.
     - One such stage only, fed by the current-mode stage.
   * - An HBT CML stage in front (450 mV swing on ``vddh``) did not help at ss.
     - Same gain limit after the coupling capacitor.
     - nMOS current-mode stage on ``vdd`` with a larger swing.
