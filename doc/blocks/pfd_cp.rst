Vector PFD and vector charge pump
=================================

The vector PFD holds four NAND-based tri-state phase-frequency detectors that share one reference
buffer. Each compares ``ref`` with its own feedback edge ``fbK`` and drives one element of the vector
pump. The pump holds four current-steering elements on a common dummy node and one amplifier, and all
four elements add their charge into ``vctrl``. The leaf cells are ``pfd``, ``ref_buf``, ``cp`` and
``cp_amp`` (xschem). ``spice/vpfd.spice`` joins one ``ref_buf`` and four ``pfd``, and
``spice/vcp.spice`` joins one ``cp_amp`` and four ``cp``. Every device is a thin-oxide kit device on
``vdd``, so no terminal pair sees more than 1.26 V.

PFD
---

Each side of the PFD (``ref`` side for up, ``fb`` side for dn) has an input inverter and four NAND
gates. The inverter makes the core act on the falling edge of its output, that is on the rising edge
of the input. The input gate ``g`` = NAND(input inverter, state) rises on the event and stays high
while the state is set, so a feedback pulse that ends before the reference arrives still leaves dn
set. The state gate (active low) is NAND(``rstd``, ``g``, ``l``). The latch ``l``/``k`` is set while
the input is low and is cleared by the reset. Once cleared it holds the state off until the input has
gone low again, which is what makes the detector edge-triggered and frequency-sensitive.

The reset gate is an AOI: ``rstb`` falls when both sides have fired (``l`` and a copy ``h`` of ``g``
high on both sides) or when ``hold`` is high. ``rstb`` clears both latches at once, and two inverters
delay it into ``rstd``, which ends both states through the top device of each state gate. Because the
``l`` inputs keep ``rstb`` low until both latches have cleared, a slow side can never be left set
when the reset releases. The delay through the AOI, the two inverters and the state gate makes both
outputs high for about 165 ps at the typical corner when the errors balance, which is long enough for
both pump halves to turn fully on, so there is no dead zone.

Three details keep the transfer straight through zero. The AOI takes ``h``, a small copy of the input
gate, so that the Miller charge of the AOI as it fires loads the copy and not the late side's input
gate. The ``h`` inputs sit low in the AOI stack, so the delay does not depend much on which side
arrives last. The state gate has a wide pull-down and its reset device on top, so the late state falls
fully before the reset ends it and both states end on the same ``rstd`` edge.

The outputs are taken from the state through a transmission gate and an inverter (``up``) and through
two inverters (``upb``). The transmission gate matches one inverter delay, so ``up`` and ``upb`` cross
within about 10 ps, and likewise ``dn`` and ``dnb``. The final inverters drive one 4 um pump switch
and an estimated 4 fF of wire.

``hold`` forces ``rstb`` low for as long as it is high: both states are held off (``up`` = ``dn`` = 0)
and both latches are cleared. After the release a side whose input is still high waits for its next
rising edge, so no pulse follows the release.

The reference reaches each PFD through ``ref_buf`` (two inverters), so at the pins of the vector PFD
the outputs balance with ``fbK`` about 65 to 160 ps later than ``ref`` (with the selector's mux in
front of ``fbK``, depending on the corner). The loop locks at that balance, so the offset is a static
phase offset only. ``ref_buf`` drives the four PFD input inverters over one star wire (20 fF estimate),
so the four see the same reference edge.

Pump element
------------

The up source is three pMOS slices of 15 uA units (1, 1 and 2 units, each 10/1 um) under a pMOS
cascode, and the dn sink is three nMOS slices of 5 uA units (3, 3 and 6 units, each 2/1 um) over an
nMOS cascode. ``code0`` adds the second slice and ``code1`` the third, so the element current is
15 uA · (1 + code): 15, 30, 45 or 60 uA. The slices are switched at their gates by the shared lines
``pg1``, ``pg2``, ``ng1`` and ``ng2``, which ``cp_amp`` ties either to the bias or to the rail. Both
cascodes are wide devices in weak inversion, so their gate-source voltage moves little from code 0 to
code 3, and they have several fingers to keep their drain capacitance small.

Each cascode feeds a pair of 4/0.13 um switches. ``up`` = 1 steers the up current into ``vctrl``
(``upb`` low) and ``up`` = 0 into the dummy node; ``dn`` does the same for the sink. The p switch is
wide enough (about 1 kohm on) that the up cascode stays in saturation at 60 uA with ``vctrl`` at
``vdd`` - 0.3 V, and the n switch has the same size so that the feedthrough of the two switches on
``vctrl`` cancels when ``upb`` falls as ``dn`` rises.

Amplifier and bias
------------------

``ibias_cp`` enters a self-biased cascode mirror: the pin is the dn cascode gate line, and a 12 kohm
rppd between the pin and the mirror gate ``ng0`` gives the sinks 0.12 V of drain room above a plain
mirror. ``ibias_cp`` follows 1/R of rppd, so that drop does not move with the resistor corner. The pin
sits at about 0.52 V.

The up sources take their gates from a replica: one 15 uA unit, its cascode and a 10 kohm rppd, which
set ``pg0`` and ``pcas`` the same way. The replica carries a 15 uA base current (three nMOS units)
plus a trim current from the amplifier.

The amplifier compares the dummy node with ``vctrl``. It has an n pair, which works above about
0.4 V, and a p pair, which works below about 0.55 V, both in weak inversion with 1.5 uA tails, so
together they cover the sweep from 0.2 V to ``vdd`` - 0.2 V at every corner. Their differential
currents are summed into the replica node, so a dummy node below ``vctrl`` raises the up current.
The only DC path into the dummy node is the steered element currents, so the loop settles with the
dummy node at ``vctrl`` (within about 5 mV) and the up currents equal to the dn currents. The
amplifier therefore holds the dummy node at ``vctrl`` by trimming the up sources rather than by
driving the node, and the same action cancels the up/dn mismatch that the cascodes leave at the ends
of the control window. A 5 pF MIM capacitor on the dummy node keeps the loop crossover below the pole
of the ``pg0`` line at code 3. The trim range is about 10% of the replica current.

A one-sided imbalance that exceeds the trim range for more than a few cycles (a PFD state asserted at
the operating point, or a long pull-in) drives the dummy node towards a rail, and it then recovers at
only about 8 mV/ns (some 70 ns from ``vss`` to mid window at tt). Every deck therefore holds
``hold`` high for the first nanosecond, and a deck that starts the whole loop must do the same or
start the PFDs in their reset state. During the band
search ``hold`` keeps all switches on the dummy node and the loop settled.

The code lines are made per bit by an inverter, an nMOS pass device and pull-down for the ng line, and
a transmission gate and pull-up for the pg line.

Device count
------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - MOS devices
     - Other
   * - ``pfd``
     - 78
     - four wire estimates
   * - ``ref_buf``
     - 4
     - two wire estimates
   * - ``cp``
     - 12
     - ten wire estimates
   * - ``cp_amp``
     - 32
     - two rppd, one cap_cmim, six wire estimates
   * - ``vpfd`` + ``vcp``
     - 396
     -

Ports
-----

``vpfd``:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ``ref``
     - in
     - Reference, CMOS. Acts on its rising edge.
   * - ``fb0`` ... ``fb3``
     - in
     - Feedback edges from the selector's muxes, CMOS. Act on their rising edges; pulses of 0.5 ns
       or more are fine, since the state is held by the latch.
   * - ``hold``
     - in
     - Active high, CMOS. Holds every PFD in reset with ``up`` = ``dn`` = 0.
   * - ``up0`` ... ``up3``, ``upb0`` ... ``upb3``
     - out
     - Up state and its complement. ``up`` = 1 when ``ref`` leads ``fbK``.
   * - ``dn0`` ... ``dn3``, ``dnb0`` ... ``dnb3``
     - out
     - Dn state and its complement.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground.

The port order is ``ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3
dnb0 dnb1 dnb2 dnb3 vdd vss``.

``vcp``:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ``up0`` ... ``up3``, ``upb0`` ... ``upb3``
     - in
     - Up state of each element and its complement, from ``vpfd``.
   * - ``dn0`` ... ``dn3``, ``dnb0`` ... ``dnb3``
     - in
     - Dn state of each element and its complement.
   * - ``code0``, ``code1``
     - in
     - Element current 15 uA · (1 + code), CMOS.
   * - ``ibias_cp``
     - in
     - 10 uA sourced into the pin, following 1/R of rppd. The pin sits at about 0.52 V.
   * - ``vctrl``
     - inout
     - Filter node. Window 0.3 V to ``vdd`` - 0.3 V.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground.

The port order is ``up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0
code1 ibias_cp vctrl vdd vss``.

The leaf cells have these port orders: ``pfd``: ``ref fb hold up upb dn dnb vdd vss``;
``ref_buf``: ``in out vdd vss``; ``cp``: ``up upb dn dnb pg0 pg1 pg2 pcas ng0 ng1 ng2 ncas vctrl
dummy vdd vss``; ``cp_amp``: ``code0 code1 ibias_cp vctrl dummy pg0 pg1 pg2 pcas ng0 ng1 ng2 vdd vss``.
In ``vcp`` the elements' ``ncas`` is the ``ibias_cp`` net. The rppd bodies of ``cp_amp`` sit on the
global net ``sub!``, which a deck must declare with ``.global sub!`` and tie to ground.

Testbenches
-----------

``python3 -m bench.pfdcp BENCH --corner CORNER`` (``--temp`` and ``--vdd`` for the crossings) runs
one deck in ``build/run/DECK-CORNER`` and prints its figures as ``name = number``; ``all`` runs
``pfd``, ``pump`` and ``spur``. Under signoff the script takes the header and netlist from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. ``make netlist`` must run first.

``ibias_cp`` comes from a stand-in for the bias block: 0.2576 V across a kit rppd of 25.8 kohm,
copied into the pin by an ideal current-controlled source, so it is 10.0 uA at tt, 8.9 uA at ss and
11.2 uA at ff. ``ref`` comes from a 50 ohm source with 100 ps edges. Each ``fbK`` is a 0.6 ns pulse
from a 50 ohm source with 100 ps edges through the kit's ``sg13g2_mux2_1``, the selector's mux. The
phase error is always taken at the pins of ``vpfd`` (``fbK`` minus ``ref`` at ``vdd``/2, positive when
``ref`` leads).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - What it does
   * - ``bench/cp_dc.sp`` (``pump``)
     - DC sweeps of ``vctrl`` from 0.2 V to ``vdd`` - 0.2 V in 20 mV steps, forced by a source that
       stands for a very large capacitor, at every code and for every element. The element under
       test first has ``up`` and ``dn`` on, which gives up - dn, and then ``dn`` alone, which gives
       dn. The other three elements stay on the dummy node, so the trim loop settles as it does in
       operation. Also the static power at code 1.
   * - ``bench/pfd_widths.sp`` (``pfd``)
     - Ten reference cycles with the vector pump as load and ``vctrl`` on 150 pF of kit MIM: two to
       settle, five that give the four elements 17 errors from -2 ns to +2 ns (with 10, 20, 50 and
       100 ps on both sides of zero), two under ``hold`` and one after its release. Up and dn widths
       at ``vdd``/2, fitted against the error.
   * - ``bench/pfdcp_lock.sp`` (``spur``)
     - The vector PFD, the vector pump, the loop filter, the PTAT bias and the V-to-I in lock, with
       the feedback edges from sources. See the next section.

Results
-------

Every figure is from the schematic (transistors with estimated wire loads), at code 1 unless a code is
named, from ``python3 -m bench.pfdcp`` with the deck in brackets. The crossings are ss at -40 °C
(1.14 V) and ff at 125 °C and 1.14 V.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 10 11 18

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
     - Limit
   * - ``ibias_cp`` from the stand-in (uA) [pump]
     - 10.00
     - 8.91
     - 11.21
     - 9.18
     - 10.89
     - 
   * - Up / dn at ``vdd``/2, code 0 (uA) [pump]
     - 15.20 / 15.20
     - 13.63 / 13.63
     - 17.03 / 17.02
     - 13.84 / 13.84
     - 17.13 / 17.12
     - 15 uA · ``ibias_cp``/10 uA
   * - Up / dn at ``vdd``/2, code 1 (uA) [pump]
     - 29.92 / 29.91
     - 26.69 / 26.67
     - 33.58 / 33.57
     - 27.27 / 27.27
     - 33.14 / 33.11
     - 30 uA · ``ibias_cp``/10 uA
   * - Up / dn at ``vdd``/2, code 2 (uA) [pump]
     - 44.36 / 44.35
     - 39.39 / 39.37
     - 49.89 / 49.87
     - 40.49 / 40.48
     - 48.75 / 48.71
     - 45 uA · ``ibias_cp``/10 uA
   * - Up / dn at ``vdd``/2, code 3 (uA) [pump]
     - 58.56 / 58.55
     - 51.74 / 51.72
     - 65.98 / 65.97
     - 53.52 / 53.52
     - 63.96 / 63.91
     - 60 uA · ``ibias_cp``/10 uA
   * - Worst up/dn mismatch, 0.3 V to ``vdd`` - 0.3 V, every code and element (%) [pump]
     - 0.32
     - 1.02
     - 0.21
     - 0.17
     - 0.76
     - 5
   * - Worst up/dn mismatch, 0.2 V to ``vdd`` - 0.2 V (%) [pump]
     - 6.7
     - 12.8
     - 2.7
     - 3.7
     - 11.9
     - reported
   * - Worst change of up or dn over the window against ``vdd``/2 (%) [pump]
     - 1.10
     - 1.68
     - 0.95
     - 0.65
     - 1.82
     - 
   * - Worst departure from the nominal current (%) [pump]
     - 2.4
     - 3.3
     - 1.9
     - 2.8
     - 4.9
     - 
   * - Reset pulse at balance, up and dn both high (ps) [pfd]
     - 164
     - 229
     - 119
     - 220
     - 154
     - about 150, 100 to 250
   * - Shortest / longest overlap over -2 to +2 ns (ps) [pfd]
     - 161 / 175
     - 223 / 243
     - 117 / 128
     - 217 / 236
     - 150 / 162
     - 100 to 250
   * - Up minus dn width per ps of error, -2 to +2 ns [pfd]
     - 1.005
     - 1.007
     - 1.003
     - 1.006
     - 1.005
     - linear
   * - Same, within 100 ps of balance [pfd]
     - 1.098
     - 1.114
     - 1.071
     - 1.099
     - 1.096
     - no dead zone
   * - Largest departure from the fitted line (ps) [pfd]
     - 8.1
     - 10.3
     - 5.8
     - 9.2
     - 7.6
     - 
   * - Balance point, ``fbK`` after ``ref`` at the pins (ps) [pfd]
     - 116
     - 158
     - 89
     - 154
     - 106
     - 
   * - Highest ``up`` or ``dn`` under ``hold`` (mV) [pfd]
     - 0.53
     - 0.47
     - 0.64
     - 0.42
     - 0.63
     - 0

Reference spur and static offset
--------------------------------

The signed-off bench ``pfdcp`` is ``python3 -m bench.pfdcp spur``. It runs the template
``bench/pfdcp_lock.sp``, which holds the vector PFD, the vector pump at code 1, the loop filter, the
PTAT bias (``ptat_bias``, which gives ``ibias_cp`` and ``vref_mid``) and the V-to-I as the filter's
load, all on transistors. The reference and the four feedback edges come from sources as in the
other decks, the feedback through the kit mux. The filter nodes start at the control voltage that
puts the ring on 2.43 GHz, and a 0 V meter between the pump and the filter reads the pump's charge.
The band, that control voltage and the oscillator gain come from the oscillator bench's own tuning
(``osc.tune``), run at the same corner in the same command. The bench makes four runs:

1. The tuning of the oscillator bench.
2. A sweep of nine cycles with the four feedback edges together. One cycle settles, six put the
   edges 80, 40 and 20 ps either side of a guessed balance, and two put them 1.5 ns late and
   1.5 ns early. The net charge of the six cycles is fitted against the error, which gives a first
   balance and the charge gain. The long cycles give the up and dn currents, from the mean current
   while one side alone is on.
3. The fallback mode's pattern. The feedback edges are placed as the logic's modulator puts them in
   lock at FCW 24.3 (its outputs from the 20th on), around the sweep's balance. All four elements
   move together by whole ring periods, and the pattern repeats every 20 cycles, so two cycles
   settle, 20 are measured and one more gives the drift.
4. The averaging mode's pattern, started from the fallback mode's balance. Each element is lead or
   one ring period later as the DWA pointer asks, and the mean edge moves by quarter periods. The
   element pattern repeats every 10 cycles, so two settle, 10 are measured and one more follows.

Each pattern run yields its mode's balance: the place of the mean feedback edge (with the
modulator's pattern removed, as the loop's calibration removes it) less the run's mean net charge a
cycle divided by the sweep's gain. A run that sits more than 5 ps (averaging) or 10 ps (fallback)
from that balance is repeated there once. The averaging mode's 100 MHz tone moves about 0.2 dB a ps
off balance and the fallback mode's about 0.05 dB, and off balance both read high.

The spur is read from ``vtune`` over the measured cycles. The drift is taken out as the change of
the one-cycle mean from the first measured cycle to the cycle after the last, and the tones at
100 MHz and its harmonics up to 500 MHz are taken over the whole window, where the fractional
pattern adds nothing. A tone of amplitude A at k·100 MHz on a control with gain K gives a narrowband
FM sideband of 20·log10(K·A / (2·k·100 MHz)) dBc. ``ref_spur_dbc`` is the largest of the ten
sidebands of both modes.

The static offset (``static_offset_ps``) is the averaging mode's balance, given as the time from the
reference source's edge (the start of its 100 ps ramp, which is the reference time that the loop
benches set) to the mean feedback edge at the pins of ``vpfd`` at ``vdd``/2. It holds three parts:
the ramp to the midpoint of ``ref`` at the pin (``ref_delay_ps``, 50 ps behind the 50 ohm source),
the delay of ``ref_buf``, and the charge balance of the PFD and pump.

Static offset of the loop (design review D3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset is accounted for in the calibration and in the model, and no buffer is added to the
feedback paths. A buffer matched to ``ref_buf`` in each feedback path would remove only the
buffer's share. The ramp's midpoint and the charge balance would remain, and the offset would still
move with the corner (105 to 148 ps today), so the calibration needs the measured figure in either
case. ``pfdcp.static_offset(header, netlist, folder, vtune, word, mode)`` runs the sweep and the
mode's pattern at a corner and control voltage and returns the offset in seconds. A loop bench
places its reference that much before the mean feedback edge that its calibration finds, and the
model delays its feedback by the same figure. The ripple bench does this (see the ripple bench's
description). The loop bench still places its reference at the calibrated edge itself, so its
0.5 ns phase error is 0.5 ns less this offset.

Results
~~~~~~~

Schematic, from ``signoff sim signoff/atrova.toml pfdcp --corner CORNER`` with the bench entry of
the configuration, FCW 24.3, code 1.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Band, ``vtune`` (V), oscillator gain (MHz/V) from the oscillator bench
     - 3, 0.588, 1033
     - 5, 0.542, 886
     - 1, 0.771, 1138
   * - ``ref_spur_dbc``, worst of both modes (limit -35 dBc)
     - -65.2
     - -68.9
     - -61.3
   * - Fallback mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc)
     - 106.5, -65.2
     - 80.7, -68.9
     - 152.2, -61.3
   * - Averaging mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc)
     - 32.2, -75.6
     - 25.7, -78.9
     - 49.8, -71.0
   * - ``static_offset_ps``, averaging mode
     - 122.9
     - 148.1
     - 104.6
   * - Static offset, fallback mode (ps)
     - 124.1
     - 147.2
     - 106.7
   * - Sweep balance, four edges together (ps)
     - 129.7
     - 155.4
     - 108.1
   * - ``ref`` pin after the source's edge (ps)
     - 50.2
     - 50.2
     - 50.3
   * - Charge gain over +-80 ps, four elements (uA)
     - 125.8
     - 112.7
     - 141.6
   * - Up / dn current of one element (uA)
     - 28.62 / 27.89
     - 27.30 / 25.52
     - 30.99 / 31.73
   * - Distance of the final fallback / averaging run from its balance (ps)
     - -5.7 / -1.2
     - -9.0 / 0.7
     - -1.5 / -2.3
   * - CPU time: tuning, sweep, fallback, averaging, total (s)
     - 76, 56, 128, 86, 347
     - 78, 48, 111, 72, 309
     - 121, 63, 127, 83, 394

The largest sideband is always the fallback mode's at 100 MHz. The tones on ``vtune`` fall off about
as 1/k with the harmonic, so each harmonic's sideband is 10 to 11 dB below the one before. The pump currents are read
in operation with the real bias and so differ from the pump deck's, whose ``ibias_cp`` is a stand-in.

The charge against the error is not straight near the balance. In the sweep at ff the slope rises
from 115 uA 90 ps before the balance to 160 uA 30 ps after it, against 125 uA for the long cycles.
The patterns spread the elements' errors over several hundred ps, so the averaging mode's balance
lies 3 to 8 ps before the sweep's, and each mode's own balance is the figure to use.

The bench runs over its budget of 5 CPU minutes at every corner (below).

Failures met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With steps of up to 100 ps the charges of a cycle were up to 5 fC off, and the edges up to
       4 ps, against the same deck at 10 ps (which took 224 s for 11 cycles).
     - At the default ``trtol`` of 7 the steps over the pump's switching edges are too long.
     - ``trtol=1`` with steps of up to 200 ps: within 0.3 fC and 1.4 ps of the 10 ps run, in 80 s.
   * - With the long cycles first, the two fine cycles after them were about 3 fC off the line.
     - Each 1.5 ns cycle moves ``vctrl`` by some 50 mV, and the next cycles do not yet see the pump as
       it is in lock.
     - The long cycles come last.
   * - The charge window of the first cycle began before time zero.
     - The first reference edge was at 2 ns and a window starts 4 ns before its edge.
     - The first reference edge is at 5 ns.
   * - Every fine cycle of the first sweep lay after the balance.
     - The kit mux and the source's ramp put the feedback pin 146 ps after its source's edge.
     - The guess is 30 ps before the reference source's edge.
   * - The averaging mode's pattern repeats every 5 cycles in its mean edge but every 10 in its
       elements.
     - The DWA pointer's order of elements repeats over two of the modulator's periods.
     - The window is a whole number of the element pattern's periods.

CPU time of the spur bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is 5 CPU minutes a corner. Every attempt below is with the 78-MOS PFD, whose 312 MOS are
some 55% of the deck's devices.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Run
     - CPU time (s)
   * - Steps of up to 10 ps, as in the older decks: 11 cycles of the sweep alone
     - by hand, tt
     - 224 (about 1,000 for the bench)
   * - ``trtol=1`` and 200 ps steps, both modes repeated whenever 2 ps from balance, three settling
       cycles
     - by hand, tt
     - 608
   * - The same with two settling cycles and a 5 ps tolerance
     - ``signoff sim``, tt, ss, ff
     - 551, 397, 413
   * - The fallback mode first and the averaging mode from its balance, 10 ps tolerance for the
       fallback mode
     - ``signoff sim``, tt, ss, ff
     - 347, 309, 394

Power and CPU time
------------------

The pump power in operation is below the static figure because ``ibias_cp`` comes from the bias on its own supply in the spur bench.

.. list-table::
   :header-rows: 1
   :widths: 50 10 10 10 20

   * - Quantity
     - tt
     - ss
     - ff
     - Budget at tt
   * - Four PFDs and ``ref_buf`` at 100 MHz, averaging mode in lock (mW) [spur]
     - 0.200
     - 0.178
     - 0.226
     - 0.4
   * - Four pump elements and the amplifier, code 1, averaging mode in lock (mW) [spur]
     - 0.167
     - 0.141
     - 0.196
     - 0.5
   * - Same, static (mW) [pump]
     - 0.179
     - 0.151
     - 0.211
     - 

The transient decks spend about 12 ms of CPU time per time step on 400 devices, nearly all of it in the PSP device evaluation. The PFDs hold 316 of the 396 MOS devices, which is worth keeping in mind for the transistor loop run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Bench (one thread, ngspice 45)
     - tt
     - ss
     - ff
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
   * - ``pump`` (s)
     - 19
     - 11
     - 22
     - 16
     - 13
   * - ``pfd`` (s)
     - 135
     - 171
     - 204
     - 165
     - 176
   * - ``spur`` (s), under ``signoff sim``
     - 347
     - 309
     - 394
     - not run
     - not run

Design notes and failures
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A reset path of NAND4, three inverters and NOR2 gave 320 ps at tt.
     - Gates in this kit are slow (fan-out-of-four delay about 85 ps at tt, 120 ps at ss, 60 ps at ff).
     - One AOI takes both sides and ``hold``, followed by two inverters of delay.
   * - With the AOI output ending the states directly, a side arriving 100 to 200 ps late gave a runt or no pulse (a dead zone), although both outputs overlapped by 150 ps at zero error.
     - The AOI and the late side's state gate both switch on the same input edge, and the AOI won.
     - The latch is cleared through ``k`` and the state is ended by ``rstd`` two inverters later, after it has fallen fully.
   * - An rppd and MIM delay in the reset path did not flatten the corner spread.
     - The slow ramp into the next gate made that delay as process-dependent as the gates (ss/ff 1.9), and it added 60 ps.
     - Removed.
   * - The leading side's pulse ended 10 to 20 ps after the late side's, a step in up minus dn at balance (small-signal slope 1.25).
     - Miller charge of the firing AOI on the late input gate, and a late state that had not fully fallen when the reset came.
     - The ``h`` copy of the input gate feeds the AOI low in its stack, the reset device sits on top of the state stack and the state pull-down is wider. The slope near balance is now 1.07 to 1.11.
   * - The first pump deck stopped on a singular matrix at ``sub!``.
     - The rppd bodies sit on ``sub!``, which floated inside the subcircuit.
     - Every deck declares ``.global sub!`` and ties it to ground.
   * - The dn current at code 3 was 10% short at ss.
     - The element cascode ran at twice the reference's current density and pushed the slices out of saturation.
     - Wide cascodes in weak inversion (6 × 8 um n, 2 × 20 um p), the same unit in the reference, and 12 kohm of drain room.
   * - Up fell 6.6% below dn at ``vdd`` - 0.3 V, ss, code 3.
     - With 2 um p switches the switch drop pushed the up cascode into triode.
     - 4 um switches.
   * - With the replica fixed and no trim, the mismatch reached 9% at ss, code 3 (6% at tt).
     - Channel-length modulation and headroom at the ends of the window.
     - The amplifier trims the up replica, so up follows dn.
   * - A deck whose operating point had a PFD state set gave charges of -60 to -100 fC a cycle.
     - The one-sided current drove the dummy node to ``vss``, beyond the trim range, and it took about 70 ns to recover.
     - Every deck holds ``hold`` high for the first nanosecond. The loop run needs the same.
   * - The charge gain near balance was up to 30% above four times the element current.
     - Each switch edge disturbs the cascode drain, which settles over about 200 ps, longer than the late pulse.
     - Multi-finger cascodes and an n switch as wide as the p switch brought it to about 20%. The rest is reported as ``gain_ua_near``.
   * - The gain script stopped at ss with "the phase errors do not straddle zero".
     - The mux delay puts every pin error above zero at ss, and the check looked at zero instead of the balance.
     - The script now requires the errors to straddle the fitted balance.

Not run
-------

No mismatch samples were run, so the rows of the pump bench under mismatch (``pumps.*``) have no
figures from this block yet. Noise (.noise) was not run. The spur bench was not run at the
crossings. Nothing here is extracted.
