Bias (ptat_bias)
================

The bias block gives the ring and the three CML bias lines a current that is
proportional to absolute temperature, so the transconductance of the HBTs stays
steady from -40 to 125 °C. It also gives the pump a reference current made from
a flat voltage across an rppd resistor, buffers the centre of the control
window as ``vref_mid``, and raises ``bias_ok`` once the currents have settled,
``vddh`` is above 1.65 V and ``vdd`` is above 1.1 V. The block draws 285 µW at the typical corner,
output currents included. The reasons for the pump reference and for the
start-up and ``bias_ok`` conditions are given in the architecture document
(Blocks, Bias) and in the design review (R7, R9).

The block is three leaf cells joined by ``spice/bias.spice``, which defines the
subcircuit ``ptat_bias``.

.. list-table::
   :header-rows: 1
   :widths: 22 11 68

   * - Cell
     - Devices
     - Contents
   * - ``bias_core``
     - 50
     - PTAT core, start-up, enable level shifter, Vbe/R loop, output mirrors, flat rail ``nf``, trip reference ``vth``, core current check
   * - ``bias_detect``
     - 42
     - ``vddh`` and ``vdd`` comparators, ``en`` inverter, settling timer, ``bias_ok`` driver
   * - ``bias_vmid``
     - 17
     - ``vdd/2`` divider and ``vref_mid`` buffer

Core and outputs
----------------

Two npn13G2 with one and eight emitters share their base. The single-emitter
device is diode connected, the eight-emitter device has R1 (21.5 kΩ rppd) in its
emitter, and a thick-oxide pMOS mirror (unit W/L = 5/4 µm) forces equal
collector currents, so each branch carries VT·ln8/R1, 2.57 µA at 27 °C. Every
20 µA output is eight output units (W/L = 4.865/4 µm, trimmed to 20.0 µA). The
long channel gives an output resistance high enough that no cascode is needed,
which keeps every output within 0.24 % from 0.3 to 0.9 V at the pin at every
corner and crossing. All devices
that touch ``vddh`` are sg13_hv, because a gate or drain can swing from 0 to
``vddh`` while the block is off or starting. A 0.5 pF capacitor ties the mirror
gates to ``vddh`` so that supply steps move gate and source together.

The start-up circuit watches the core through a 0.6 µA PTAT sense mirrored
four times onto node ``k``, which a 0.5 µA weak pull-up otherwise holds high.
While ``k`` is high, an nMOS from the mirror gate to the diode node injects
current into both branches. The injector is off once the core carries about a
fifth of its nominal current.

Pump reference
--------------

A third HBT (eight emitters) is biased at 1.25 µA PTAT. Its collector drives a
thick-oxide nMOS follower whose source holds the base at Vbe and drives R2
(281 kΩ rppd), so the follower current is Vbe/R2, about 2.4 µA. The collector
node ``z`` carries the only high-impedance pole of this loop (0.5 pF), which
keeps it stable. A pMOS diode in the follower drain senses the current.
``ibias_cp`` is the sum of eight PTAT units and eight Vbe/R units whose widths
were fitted so that ``ibias_cp`` times the resistance of an rppd test resistor
is flat from -40 to 125 °C (0.49 % spread at tt). Both shares scale as 1/R, so
the current follows R_typ/R of the rppd corner, as the filter resistor does.
One unit of each kind forms the 1.25 µA flat rail ``nf`` that biases the
comparator, the timer and the buffer, and another pair drives R3 (677 kΩ) to
make the trip reference ``vth`` (0.83 V).

``vref_mid`` buffer
-------------------

Two matched lv pMOS diodes in their own wells divide ``vdd`` by two. The output
stage is a flipped voltage follower: a minimum-length pMOS follower from
``vref_mid`` to node ``x`` (7.5 µA), an nMOS shunt at ``vref_mid`` driven from
``x``, and a class A pull-up of 72 µA from the flat rail. The local loop has one
small internal node, so it answers a load step within a few nanoseconds. A
pMOS-input amplifier (5 µA tail, 0.22 pF) trims the follower gate so that the
output sits at ``vdd/2``. The minimum length of the follower keeps that gate
above 0.15 V. The pull-up leaves 58 µA for sourcing at ss, where the flat
current is 9 % low. ``vref_mid`` is held within 10.3 mV of ``vdd/2`` over
temperature and corners.

The loop filter's hold drivers take ``vref_mid`` on two input gates and draw no
current from it, so the filter never hangs its capacitors on this buffer. Their
turn-on kicks ``vref_mid`` by about 40 mV for a few nanoseconds, and the buffer
ends every 20 ns hold within 0.5 mV of its value before (the pump and filter
description, Hold path). The load-step deck still checks the buffer with 2 pF
and with 150 Ω to 48 pF, two loads that bracket any wiring to the filter.

``bias_ok``
-----------

``bias_ok`` is high when ``en`` is high, the core current is above about half
its nominal value, ``vddh`` and ``vdd`` are above their trip points, and a
settling timer has run out. Both supplies must be good because the logic's
band search runs as soon as ``bias_ok`` rises, and a search at low ``vdd``
builds a table some 2.6 % low (design review R13).

* ``vddh`` is halved by two matched lv pMOS diodes and compared with ``vth``.
  The trip point is 1.656 to 1.671 V at tt, ss, ff, -40 °C and 125 °C.
* ``vth`` is made from the flat current, which collapses below about 1.5 V of
  ``vddh`` because the Vbe/R loop runs out of headroom. A collapsed ``vth``
  would pass a low ``vddh`` as good, so the comparator has a second reference
  input in parallel with ``vth`` and the larger of the two wins. The second
  input ``zh`` comes from a 2:1 pMOS stack on ``z`` and sits above ``z/2``, so
  ``vddh`` must clear ``z`` with margin before ``vth`` is trusted. When the loop
  starves, ``z`` rises with ``vddh`` and keeps ``bias_ok`` low.
* ``vdd`` is checked by a second comparator of the same kind. A stack of four
  matched lv pMOS diodes puts ``vd`` at three quarters of ``vdd``, and ``vd``
  is compared with ``vth``, so the trip point is 4/3 ``vth``, about 1.11 V.
  Its output ``vdc`` adds a fourth series switch to the timer's charge path
  and a fourth clear switch. Below about 0.5 V of ``vdd`` no comparator works,
  but ``bias_ok`` cannot rise above ``vdd`` either.
* The core current is checked at node ``j``, where a PTAT sense of half a unit
  pulls up against a mirror of the flat rail. The threshold was found by hand on a
  copy of the netlist with the emitter node ``e2`` brought out and fed by a
  current source. It is 49 % of the nominal current at tt and 27 °C. With tt,
  ss and ff process at -40 and 27 °C it lies between 46 and 56 %, and with ss
  process at 125 °C it is 48 %. The sweep did not converge at 125 °C with tt
  and ff process.
* The timer is a 1 pF capacitor charged by 0.25 µA from the flat rail through
  four series pMOS switches (``enb``, ``core_okb``, ``vc``, ``vdc``) and cleared
  by four parallel nMOS switches. It runs out about 2 µs after every condition is
  met, and longer while the flat current is still rising.
* A 150 fF capacitor from ``vdd`` to the node before the output inverter holds
  ``bias_ok`` low through a ``vdd`` step with every node at 0 V.

Enable and start-up
-------------------

``en`` reaches the ``vddh`` domain through a thick-oxide nMOS against a weak
pull-up, so the block stays off while ``vdd`` (and with it ``en``) is absent.
With ``en`` low the mirror gates, the follower diode and ``z`` are pulled to
their off rails, node ``a`` is grounded, ``vref_mid`` is pulled to ground and
``bias_ok`` is held low. The block then draws about 1 µW. With ``en`` high
again the core restarts and ``bias_ok`` rises 2.2 to 3.5 µs later.

Thin-oxide devices are used only where every terminal stays within ``vdd`` or
within a fraction of ``vddh``: the ``vddh/2`` and ``z`` stacks, the comparator
inputs and the ``vdd``-domain logic and buffer. The largest voltage across one
of them in every start-up and enable run is 1.10 V (ff).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 19 13 68

   * - Port
     - Direction
     - Function
   * - ``vddh``
     - supply
     - 1.71 to 1.89 V, feeds the core, mirrors and outputs
   * - ``vdd``
     - supply
     - 1.14 to 1.26 V, feeds the comparator, logic and buffer
   * - ``vss``
     - ground
     -
   * - ``en``
     - in
     - CMOS at ``vdd`` levels, active high, low turns every output off
   * - ``ibias_ring``
     - out
     - 20.0 µA at 27 °C, PTAT, sourced into a diode-connected nMOS
   * - ``ibias_cml0``, ``ibias_cml1``, ``ibias_cml2``
     - out
     - as ``ibias_ring``
   * - ``ibias_cp``
     - out
     - 10 µA times R_typ/R of the rppd corner, sourced
   * - ``vref_mid``
     - out
     - ``vdd/2``, buffered
   * - ``bias_ok``
     - out
     - CMOS, 0 or ``vdd``
   * - ``nf``
     - out
     - gate line of the 1.25 µA flat rail (hv nMOS diode, 1/4 µm), for mirrors of the same device in other blocks

The subcircuit line is
``.subckt ptat_bias vddh vdd vss en ibias_ring ibias_cml0 ibias_cml1 ibias_cml2 ibias_cp vref_mid bias_ok nf``.

Testbenches
-----------

The decks include the run folder's ``header.spice`` and ``cells.spice`` and then
``root/spice/bias.spice``. They declare ``.global sub!`` and tie it to ground,
because the rppd symbol puts the resistor body on ``sub!``, which ngspice
otherwise treats as a floating node inside each subcircuit. Receiving blocks
are modelled by diode-connected lv nMOS (W/L = 1/1 µm for the 20 µA lines,
0.5/1 µm for the pump line), which sit at 0.52 to 0.74 V.

.. list-table::
   :header-rows: 1
   :widths: 29 71

   * - Deck
     - Content
   * - ``bench/bias_dc.sp``
     - operating point with diode loads, output current against pin voltage 0.3 to 0.9 V, ``vref_mid`` against a ±50 µA load, operating points at -40, -20, 0, 27, 50, 75, 100 and 125 °C with an rppd test resistor (w 0.5 µm, l 54 µm, 9 bends)
   * - ``bench/bias_vmid.sp``
     - ±50 µA load steps with 1 ns edges on ``vref_mid``, hold switch open (2 pF) and closed (150 Ω to 48 pF, 2 pF at the pin)
   * - ``bench/bias_start.sp``
     - start from a forced zero state (``uic``, every node at 0 V). One supply ramps in 1 µs and then in 1 ms while the other is applied in 1 ns at t = 0. ``en`` follows ``vdd`` through 1 kΩ.
   * - ``bench/bias_enable.sp``
     - ``en`` low from 5 to 15 µs through 1 kΩ, 30 µs in all

``python3 -m bench.bias [dc] [vmid] [start] [enable] --corner tt`` runs the
decks (all four by default) with the options ``--temp``, ``--vdd`` and
``--vddh`` of the runner, measures the written waveforms and prints every figure
as ``name = number``, with the CPU time of each run. Run folders are
``build/run/bias_<bench>-<corner>``. A failed simulation, a missing file or an
unparsed row is reported as an error and gives a non-zero exit code.
``tests/test_bias.py`` checks the measurements on signals with known answers.

Measurement rules:

* ``bias_ok`` rises when it first crosses half of the final ``vdd``.
* The current share is the load current near that time (averaged over 0.1 % of
  the run) over its value at the end of the run. Settled means within 2 %.
* ``vref_mid`` settles when it stays within 5 mV of its value over the last
  20 ns before the next edge.
* ``cp_spread_pct`` is the spread of ``ibias_cp`` times R_test(T)/R_test(27 °C)
  over temperature. ``ibias_cp_norm_ua`` is ``ibias_cp`` times rsh/260 Ω/sq of
  the corner.
* ``vref_rout_ohm`` is the largest ΔV/ΔI between zero and any point of the
  ±50 µA load sweep.

The start-up and enable decks use gear integration with a 1 TΩ shunt on every
node. With trap, the self-heating node of the kit's npn13G2 stopped the slow
ramps at three corners and the load currents rang point to point. The load-step
deck keeps trap.

Results
-------

All figures are from schematic simulation (kit junction areas, estimated wire
loads with cap_cpara). The corners are those of the locked limits: tt
(27 °C, 1.2 and 1.8 V), ss (125 °C, 1.14 and 1.71 V, rppd/cap/HBT wcs) and ff
(-40 °C, 1.26 and 1.89 V, bcs). The columns -40 and 125 are tt process at tt
supplies.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 27

   * - Figure (schematic)
     - tt
     - ss
     - ff
     - -40
     - 125
     - Deck
   * - ibias_ring (µA)
     - 20.01
     - 23.91
     - 17.29
     - 15.54
     - 26.41
     - bias_dc.sp
   * - deviation from PTAT (%)
     - -0.51
     - -0.64
     - -0.44
     - -0.51
     - -0.51
     - bias_dc.sp
   * - output change 0.3 to 0.9 V (%, worst output)
     - 0.20
     - 0.23
     - 0.18
     - 0.19
     - 0.21
     - bias_dc.sp
   * - ibias_cp (µA)
     - 9.98
     - 8.93
     - 11.11
     - 10.03
     - 9.76
     - bias_dc.sp
   * - ibias_cp · rsh/260 (µA)
     - 9.98
     - 9.82
     - 10.00
     - 10.03
     - 9.76
     - bias_dc.sp
   * - ibias_cp · R spread over -40 to 125 °C (%)
     - 0.49
     - 0.77
     - 0.43
     -
     -
     - bias_dc.sp
   * - ibias_cp spread over -40 to 125 °C (%)
     - 2.67
     - 2.40
     - 2.79
     -
     -
     - bias_dc.sp
   * - vref_mid - vdd/2 (mV)
     - 2.4
     - 1.2
     - 1.1
     - 5.2
     - -4.0
     - bias_dc.sp
   * - vref_mid - vdd/2, worst of -40 to 125 °C (mV)
     - 5.2
     - 10.3
     - -9.5
     -
     -
     - bias_dc.sp
   * - vref_mid DC output resistance (Ω)
     - 2.4
     - 7.4
     - 1.4
     - 2.1
     - 6.8
     - bias_dc.sp
   * - vref_mid settle, open (ns)
     - 10.1
     - 19.3
     - 6.9
     - 8.5
     - 11.3
     - bias_vmid.sp
   * - vref_mid peak, open (mV)
     - 23
     - 36
     - 17
     - 19
     - 34
     - bias_vmid.sp
   * - vref_mid settle, closed (ns)
     - 4.7
     - 17.4
     - 2.6
     - 3.2
     - 18.8
     - bias_vmid.sp
   * - power, both rails (µW)
     - 285.0
     - 285.1
     - 294.7
     - 250.9
     - 331.8
     - bias_dc.sp
   * - vddh at bias_ok, 1 ms vddh ramp (V)
     - 1.665
     - 1.665
     - 1.656
     - 1.671
     - 1.659
     - bias_start.sp
   * - worst current share error at bias_ok, four cases (%)
     - -0.09
     - -0.08
     - -0.16
     - -0.10
     - -0.26
     - bias_start.sp
   * - largest thin-oxide voltage (V)
     - 1.06
     - 1.01
     - 1.10
     - 1.05
     - 1.07
     - bias_start.sp
   * - en low: ibias_ring, ibias_cp (nA)
     - 0.07, 0.21
     - 0.18, 0.56
     - 0.08, 0.17
     - 0.09, 0.18
     - 0.24, 0.66
     - bias_enable.sp
   * - en low: vref_mid (mV), power (µW)
     - 0.04, 1.07
     - 0.08, 0.69
     - 0.03, 1.85
     - 0.03, 1.21
     - 0.08, 1.04
     - bias_enable.sp
   * - en high: bias_ok after (µs), current share (%)
     - 2.91, 99.93
     - 3.54, 99.94
     - 2.19, 100.00
     - 3.18, 99.96
     - 2.72, 99.90
     - bias_enable.sp

``ibias_ring`` at -40, 27 and 125 °C (``bias_dc.sp``, schematic) is 15.54,
20.01 and 26.41 µA with tt process, 14.10, 18.14 and 23.91 µA with ss process
and 17.29, 22.28 and 29.42 µA with ff process. The other three 20 µA lines
equal it to every printed digit.

At tt the block draws 104.1 µA from ``vddh`` (187.4 µW, of which 90.0 µA are
output currents) and 81.3 µA from ``vdd`` (97.6 µW, of which 72.5 µA are the
``vref_mid`` pull-up), 285.0 µW against the budget of 300 µW. The ``vdd``
comparator adds 1.2 µW: ``python3 -m bench.bias dc --corner tt`` now gives
286.2 µW. The power row of the table above was taken before it was added.

Start-up cases (``python3 -m bench.bias start``, schematic). Each entry gives
the time at which ``bias_ok`` rises, ``vddh`` or ``vdd`` at that time (the one
that ramps) and the ring current at that time as a share of its final value.
In the two ``vdd`` ramps ``vddh`` comes up first, in 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Run
     - vddh ramps, 1 µs
     - vdd ramps, 1 µs
     - vddh ramps, 1 ms
     - vdd ramps, 1 ms
   * - tt
     - 3.65 µs, 1.80 V, 99.96
     - 3.37 µs, 1.20 V, 99.97
     - 925 µs, 1.665 V, 99.91
     - 932 µs, 1.119 V, 100.0
   * - ss
     - 4.28 µs, 1.71 V, 99.94
     - 4.03 µs, 1.14 V, 99.95
     - 974 µs, 1.665 V, 99.97
     - 988 µs, 1.126 V, 100.0
   * - ff
     - 2.99 µs, 1.89 V, 100.07
     - 2.61 µs, 1.26 V, 100.11
     - 876 µs, 1.656 V, 99.84
     - 880 µs, 1.108 V, 100.0
   * - tt, -40 °C
     - 3.90 µs, 1.80 V, 99.98
     - 3.65 µs, 1.20 V, 99.98
     - 928 µs, 1.671 V, 99.92
     - 927 µs, 1.112 V, 100.0
   * - tt, 125 °C
     - 3.56 µs, 1.80 V, 99.84
     - 3.15 µs, 1.20 V, 99.92
     - 921 µs, 1.658 V, 99.89
     - 935 µs, 1.122 V, 100.0

The ``vdd`` trip point (``start_vdd_min_v``) lies between 1.108 and 1.126 V,
including the 2 µs of the timer, which the 1 ms ramp turns into about 2.4 mV.
Before the ``vdd`` comparator was added, ``bias_ok`` followed ``vdd`` up and
rose at 0.6 V in the same case. With a 0.5/0.5 µm output pMOS in the
comparator, ``bias_ok`` still rose at 27 and 125 °C while ``vdd`` passed 0.6 to
0.75 V, because that device lost to the 1 µA sink at such a low ``vdd``; the
device is now 2/0.13 µm. Each start-up run took 74 to 83 CPU seconds.

The pump current is within 0.26 % of its final value at every one of these
rises.

CPU time of one run (seconds, one thread):

.. list-table::
   :header-rows: 1
   :widths: 38 12 12 12 12 12

   * - Deck
     - tt
     - ss
     - ff
     - -40
     - 125
   * - ``bias_dc.sp``
     - 19
     - 73
     - 6
     - 11
     - 56
   * - ``bias_vmid.sp``
     - 56
     - 57
     - 36
     - 50
     - 39
   * - ``bias_start.sp``
     - 89
     - 96
     - 69
     - 73
     - 90
   * - ``bias_enable.sp``
     - 17
     - 16
     - 15
     - 13
     - 17

The five start-up runs take 7.0 minutes together. The figures were taken while
other simulations shared the machine, and earlier runs of the same decks took
up to 40 % less.

Crossings
---------

Every deck was run once at the two crossings that the ranges allow.

.. list-table::
   :header-rows: 1
   :widths: 36 31 33

   * - Figure (schematic)
     - ss, -40 °C, 1.14 V, 1.71 V
     - ff, 125 °C, 1.14 V, 1.71 V
   * - ibias_ring (µA), ibias_cp · rsh/260
     - 14.10, 10.06
     - 29.38, 9.71
   * - vref_mid - vdd/2 (mV), Rout (Ω)
     - 10.3, 15.2
     - -7.0, 8.3
   * - vref_mid settle open, closed (ns)
     - 11.5, 4.1
     - 11.1, 21.6
   * - vddh at bias_ok, 1 ms vddh ramp (V)
     - 1.701
     - 1.649
   * - worst current share error at bias_ok (%)
     - -0.05
     - -1.24 (pump current, 1 µs ramps)
   * - vdd at bias_ok, 1 ms vdd ramp (V)
     - 1.128
     - 1.118
   * - bias_ok after a 1 µs ramp (µs)
     - 17.9
     - 2.96
   * - power (µW)
     - 214.5
     - 349.9

Slow and cold, the trip point is set by the ``z`` qualifier and lies 9 mV below
the lowest ``vddh`` of 1.71 V, because ``z`` reaches 1.55 V there. Fast and hot
at low supply, the closed-switch settling takes 21.6 ns, 1.6 ns over 20 ns,
and the trip falls 1 mV short of 1.65 V. Both are listed here and were not
mended. The start-up rows were run again with the ``vdd`` comparator
(``python3 -m bench.bias start`` with the crossing's ``--temp``, ``--vdd`` and
``--vddh``). Slow and cold, ``vdd`` at 1.14 V is only 12 mV above the ``vdd``
trip point, so that comparator settles slowly and ``bias_ok`` comes 17.9 µs
after a 1 µs ramp instead of 4.3 µs at ss.

With the passives against the MOS corner (``--passives``), ss with bcs passives
trips at 1.672 V of ``vddh`` and 1.134 V of ``vdd``, and ff with wcs passives
at 1.646 V and 1.102 V; the worst current share error at ``bias_ok`` is
-0.35 % and -0.16 %. The ``vdd`` trip at ss with bcs passives is only 6 mV
below the lowest ``vdd`` of 1.14 V, and mismatch was not run. A tap at 7/9 of
``vdd`` from nine diodes, for a trip near 1.07 V, was tried. With nine long
devices in series the tap settled so slowly that ``bias_ok`` never rose after
the 1 µs ramps at tt, -40 °C and slow-cold, and the trip moved up to 1.170 V at
ff with wcs passives, so the four-diode tap was kept. The margin stays listed.

Open items
----------

Slow and cold, the ``vddh`` trip lies 9 mV below the lowest ``vddh`` of 1.71 V,
and with ss transistors and bcs passives the ``vdd`` trip lies only 6 mV below
1.14 V. Both margins are nominal figures, because no mismatch run was made.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 32 34 34

   * - Failure
     - Cause
     - Fix
   * - ``vref_mid`` two-stage buffer with an nMOS input pair had 120 Ω DC output resistance
     - drain-induced barrier lowering of the lv nMOS (early voltage near 1 V) left a first-stage gain near 20
     - pMOS input pair with an hv nMOS mirror
   * - the same buffer, class A two-stage, dipped 140 mV and settled in 190 ns on a 50 µA step
     - output resistance near 1/gm of the sink at high frequency and the gate swing slewed by a 3 µA stage
     - flipped voltage follower with a trim loop
   * - follower gate at 0.07 V, below the trim amplifier's range
     - halo implants raise the threshold of the 0.5 µm lv pMOS
     - minimum-length follower
   * - closed-switch settling 93 ns, then 75 ns
     - trim loop too slow (1.35 pF, 2.5 µA) for the drift left after the fast response
     - 0.22 pF and 5 µA tail
   * - ss load step failed (64 mV, 90 ns)
     - follower bias set to 15 µA by a multiplier slip, leaving under 50 µA to source
     - 7.5 µA bias and a 72 µA pull-up
   * - pump current and ``vth`` oscillated by ±5 %
     - the first Vbe/R loop had three high-impedance nodes
     - follower loop with its single dominant pole on ``z``
   * - follower loop starved at ss, -40 °C (``z`` at 1.67 V of 1.71 V)
     - body effect of the thick-oxide follower (Vgs 0.88 V)
     - 40 µm then 80 µm follower and eight emitters on the Vbe transistor
   * - ``bias_ok`` rose at ``vddh`` = 1.09 V in the 1 ms ramp
     - ``vth`` collapses with the flat current below about 1.5 V
     - second comparator reference from ``z``
   * - trip at 1.61 V
     - comparator mirror drawn 1/2 µm against 1/1 µm
     - matched mirror
   * - trip at 1.72 V at -40 °C
     - ``z`` qualifier too high (4:1 stack)
     - 2:1 stack
   * - trips 1.637 to 1.645 V
     - reference set for the bare comparison
     - R3 raised 1.3 %
   * - ``bias_ok`` high for a moment at t = 0 of the forced zero state
     - with every node at 0 V the output inverter's input starts low
     - 150 fF from ``vdd`` to the inverter input
   * - ``bias_ok`` at 96 % of the pump current
     - the Vbe/R loop starts 1 to 2 µs after the core
     - 1 pF timer and 0.5 pF loop capacitor
   * - 25 nA on ``ibias_cp`` with ``en`` low
     - the Vbe/R sense diode floated
     - disable switch on the sense diode
   * - power 299.6 µW
     - large sense and reference branches
     - sense 0.6 µA, flat rail and ``vth`` branch 1.25 µA
   * - 20.56 µA on the 20 µA lines
     - output units equal to the core units
     - output units narrowed to 4.865 µm
   * - start-up deck stopped with "timestep too small" at tt 125 °C, tt and ff
     - self-heating node of npn13G2 under trap, and a true supply step at t = 0
     - gear and a 1 TΩ shunt on every node, and the supply that is already up is applied in 1 ns

Not run
-------

No mismatch or Monte Carlo run was made, so the trip point, the offset of
``vref_mid`` and the matching of the four 20 µA lines are nominal figures. The
core current threshold of ``bias_ok`` was found by hand on a copy of the
netlist, not by a deck. Noise and supply rejection were not simulated. Of the
four decks only the start-up deck was run with the passives against the
transistors (``--passives``). The block is not drawn.
