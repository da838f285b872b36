Output buffer
=============

The output buffer turns the ring's Q phase (CML on ``vddh``) into the tile clock ``clk_out``, a
CMOS signal on ``vdd`` that drives 100 fF at 1.8 to 3.0 GHz. Its duty cycle is within 50 +- 5%
with the testbench's square CML drive. On the ring's own Q phase it fails 45% at tt near 3.0 GHz
and at ss above FCW 24.3, and at ss near 3.0 GHz the high level of ``clk_out`` stays well below
``vdd``. The cell is ``xschem/outbuf.sch``, with 4 thick-oxide and 12 thin-oxide MOS transistors,
4 rppd resistors, 2 MIM capacitors and 10 estimated wire loads (``cap_cpara``).

Design
------

A thick-oxide nMOS pair (``sg13_hv_nmos``, 10/0.45 um) takes ``inp`` and ``inn`` at the ring's own
levels and switches a 400 uA tail into 2.2 kohm rppd loads on ``vdd``. Its outputs swing 550 to
650 mV with sharp edges, which a CMOS inverter at 3 GHz needs: a self-biased inverter driven by the
ring's swing alone has a gain near 1 at ss. The gates sit at ``vddh`` less a few hundred mV, so a
thin-oxide pair would need emitter followers in front. Those left the pair and its tail only about
0.55 V at ss, -40 °C and 1.71 V, and with no bias current they put 1.4 V on the thin-oxide gates.
The thick-oxide pair needs neither, and its tail node sits near 0.6 V at every corner.

The pair's output is coupled through 50 fF into an inverter (2/4 um) that a 40 kohm rppd biases
at its own trip point, so the swing is cut at its middle whatever the corner does to the trip
point. Three more inverters with the same p/n ratio follow (2/4, 4/8 and 8/16 um) and drive the
load. They are DC-coupled, and because they share the ratio their inputs idle at their own trip
points too. The other output of the pair drives the same coupling capacitor, inverter and next
inverter, so both sides of the pair and both ring phases see the same load.

``ibias`` feeds one thick-oxide diode (10/1 um, 20 uA), and the tail is 20 such units. ``clk_out``
is in phase with ``inp``.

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
       thick-oxide gate of 10/0.45 um.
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
     - Not used since the followers were removed; the port is kept for the top level.
   * - ``vdd``
     - supply
     - 1.2 V
     - Gain stage and inverters.
   * - ``vss``
     - supply
     - 0 V
     - Ground.

Testbenches
-----------

``bench/outbuf_duty.sp`` drives ``inp``/``inn`` from the same CML driver as the selector benches
(npn13G2 pair, rppd loads, pulse sources through 50 ohm with 30 ps edges, common mode about
``vddh`` - 0.2 V, about 350 mV single-ended) and loads ``clk_out`` with 100 fF of ``cap_cpara``.
The driver's npn pair squares the input whatever the pulse edge, so its edges are sharper than the
ring's own Q phase near 3.0 GHz, which is close to a sine.
It runs 12 ns plus 30 periods at 3.0 GHz and then at 1.8 GHz, with trapezoidal integration and a
4 ps step limit. ``python3 -m bench.outbuf --corner ss`` runs it (``--temp``, ``--vdd``, ``--vddh``
and ``--passives`` set a crossing) and prints ``duty_pct_1p8`` and ``duty_pct_3p0`` (mean high time
at ``vdd``/2 over the last 20 periods), ``duty_err_pct`` (the one further from 50, with its sign) and
``power_mw`` (both rails, the larger of the two frequencies).

The buffer's thin-oxide voltages before the bias starts are read by the divider's unbiased bench
(``python3 -m bench.mmd unbiased``, multi-modulus divider description, Before the bias starts).

Results
-------

All figures are from the schematic with estimated wire loads, without mismatch.

.. list-table:: ``python3 -m bench.outbuf --corner C``, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``duty_pct_1p8``
     - 49.33
     - 50.03
     - 48.65
   * - ``duty_pct_3p0``
     - 48.86
     - 49.84
     - 49.71
   * - ``power_mw_1p8``
     - 1.22
     - 1.19
     - 1.30
   * - ``power_mw_3p0``
     - 1.60
     - 1.26
     - 1.77
   * - CPU of the run (s)
     - 11
     - 10
     - 12

With the testbench's driver the duty cycle is within 50 +- 5% at tt, ss and ff from 1.8 to
3.0 GHz, and the power at tt is 1.60 mW at 3.0 GHz against the budget of 2.0 mW. The first cut,
with followers in front of a thin-oxide pair, drew 1.77 mW.

With no bias current the largest thin-oxide voltage in the buffer is 1.227, 1.222 and 1.225 V at
tt, ss and ff, 1.172 V at ff and 125 °C and 1.251 V at ss and -40 °C, against 1.32 V
(``python3 -m bench.mmd unbiased --corner C``, schematic).

Crossings
---------

.. list-table:: ``python3 -m bench.outbuf`` with the crossing's options, schematic
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss, -40 C, 1.14/1.71 V
     - ff, 125 C, 1.14/1.71 V
     - ss, bcs passives
     - ff, wcs passives
   * - ``duty_pct_1p8``
     - 50.48
     - 49.22
     - 49.68
     - 48.36
   * - ``duty_pct_3p0``
     - fails
     - 50.05
     - 36.22
     - 49.96
   * - ``power_mw_1p8``
     - 1.02
     - 1.35
     - 1.15
     - 1.35
   * - ``power_mw_3p0``
     - fails
     - 1.72
     - 1.18
     - 1.88
   * - CPU of the run (s)
     - 11
     - 12
     - 11
     - 11

The slow and cold column comes from a run of the same cell repeated after the other columns, and
it gives the same result as before: ``clk_out`` makes no rising edge at 3.0 GHz, so the script stops
with an error after the 1.8 GHz figures.

Open items
----------

On the ring's own Q phase the duty cycle fails 45% at tt near 3.0 GHz and at ss above FCW 24.3, and
at ss near 3.0 GHz the high level of ``clk_out`` stays well below ``vdd``. At ss, -40 °C, 1.14/1.71 V
the ring's Q phase is smaller than the testbench's drive. There the duty cycle fails 45% at 1.8 GHz,
and ``clk_out`` makes no edge at FCW 24.3 or near 3.0 GHz.

With the testbench's driver, two crossings fail at 3.0 GHz and stay listed:

* Slow devices at -40 C and low supply (ss, 1.14 V, 1.71 V): ``clk_out`` does not toggle. The
  pair switches 550 mV there (0.49 to 1.04 V) with its tail at 0.37 V, so the headroom of the
  first cut is no longer the cause. The first inverter passes 430 mV, and the 4/8 um stage idles
  low and reaches only 0.55 V, which the last stage does not follow. At 1.8 GHz the same crossing
  gives 50.5% with the testbench's driver.
* Slow devices with bcs passives (ss, 125 C): 36.2% at 3.0 GHz. The lower rppd cuts the pair's
  swing, and at 125 C the chain is slow enough that its trip points set the duty.

The attempts at these two cases, the first four on the first cut:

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
   * - Thick-oxide pair on the ring's own levels, no followers (kept)
     - The pair's tail at 0.37 V and its swing 550 mV at ss, -40 C, but no output at 3.0 GHz.
   * - Coupling capacitors of 100 fF instead of 50 fF
     - No output at ss, -40 C.
   * - Loads of 2.7 kohm instead of 2.2 kohm
     - No output at ss, -40 C. 54.0% with ss and bcs passives, but 78.5% at ss.
   * - Self-bias resistors of 20 kohm instead of 40 kohm
     - 35.5% with ss and bcs passives.
   * - Tail of 500 uA instead of 400 uA
     - 44.3% with ss and bcs passives.

The last four attempts were run with copies of the netlist on the same deck and are not kept.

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
   * - The followers left the thin-oxide pair and its tail about 0.55 V at ss, -40 C and 1.71 V,
       and with no bias current they put 1.4 V on the pair's gates.
     - One ``vbe`` of level shift in front of a pair that needs a gate voltage plus a tail.
     - Thick-oxide pair driven by the ring directly, and a thick-oxide tail and bias diode.

Not run
-------

Mismatch, supply ripple, the buffer in the transistor loop at the crossings, and a layout or
extraction have not been run.
