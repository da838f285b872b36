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
one deck in ``build/run/DECK-CORNER`` and prints its figures as ``name = number``; ``all`` runs the
four. Under signoff the script takes the header and netlist from ``$SIGNOFF_HEADER`` and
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
   * - ``bench/pfdcp_gain.sp`` (``gain``)
     - The vector PFD drives the vector pump; ``vctrl`` sits on 150 pF of kit MIM through a 0 V meter.
       One feedback source drives all four muxes, with errors of 0, 0, +100, -100, +50, -50, +20,
       -20, +10, -10, 0, +5, -5 and 0 ps. The signs alternate so that the trim loop sees no net
       charge. The net charge of each reference cycle is fitted against the error. Separate supplies
       give the power of the PFDs (with ``ref_buf``) and of the pumps, and ``power_mw`` is their sum.
   * - ``bench/pfdcp_ripple.sp`` (``ripple``)
     - The pump drives a loop filter of kit parts (3 pF on ``vctrl``, 90 pF through 4 kohm, a 40 MHz
       pole to ``vtune`` and a 0.1 pF gate load). Five cycles with all four errors at zero, as in the
       fallback mode, then six with two elements half a ring period (206 ps at 2.43 GHz) early and two
       as much late, as in the averaging mode. Peak-to-peak ripple and the 100 MHz tone on ``vctrl``
       and ``vtune`` over the last three cycles of each pattern, after removing the drift.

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
   * - Charge gain, four elements, -100 to +100 ps (uA) [gain]
     - 136.8
     - 124.7
     - 149.3
     - not run
     - not run
     - linear through zero
   * - Charge gain within 25 ps of balance (uA) [gain]
     - 143.7
     - 127.1
     - 161.6
     - not run
     - not run
     - 
   * - Charge gain 40 ps and more from balance (uA) [gain]
     - 135.0
     - 123.4
     - 147.1
     - not run
     - not run
     - 
   * - Largest departure from the fitted line (fC, % of full scale) [gain]
     - 0.64 (4.1)
     - 0.59 (4.0)
     - 0.93 (5.5)
     - not run
     - not run
     - 
   * - Charge at zero pin error (fC) [gain]
     - -11.1
     - -13.3
     - -9.6
     - not run
     - not run
     - 
   * - Charge balance at the pins (ps) [gain]
     - 81
     - 107
     - 65
     - not run
     - not run
     - 
   * - ``vctrl`` ripple peak to peak, fallback / averaging (mV) [ripple]
     - 2.5 / 7.0
     - 2.6 / 6.0
     - 2.7 / 8.2
     - not run
     - not run
     - small
   * - ``vtune`` ripple peak to peak, fallback / averaging (uV) [ripple]
     - 161 / 394
     - 180 / 312
     - 170 / 523
     - not run
     - not run
     - 
   * - ``vtune`` tone at 100 MHz, fallback / averaging (uV) [ripple]
     - 55 / 118
     - 57 / 96
     - 63 / 155
     - not run
     - not run
     - 

Over -100 to +100 ps the charge gain is 11 to 17% above four times the DC element current, and
within 25 ps of balance about 20% above it. Each switch edge disturbs the cascode drain node, which
then settles over about 200 ps, and the late pulse of about 165 ps ends before it has settled, so a
short pulse carries a little more charge per picosecond than a long one. The model should take the
gain near zero error from ``gain_ua_near``. The charge balance lies 25 to 50 ps before the balance
of the pulse widths, because the switches inject charge. The loop locks at the charge balance, so
this is a static phase offset.

With a tuning gain of 1 GHz/V at 2.43 GHz, the averaging-mode tone on ``vtune`` at tt gives a
reference spur of about -65 dBc. This is an estimate; the row ``pfdcp.ref_spur_dbc`` is left to the
bench with the fitted oscillator gain.

Power and CPU time
------------------

The pump power in operation is below the static figure because the ``ibias_cp`` stand-in has its own supply in the transient decks.

.. list-table::
   :header-rows: 1
   :widths: 50 10 10 10 20

   * - Quantity
     - tt
     - ss
     - ff
     - Budget at tt
   * - Four PFDs and ``ref_buf`` at 100 MHz, near balance (mW) [gain]
     - 0.199
     - 0.178
     - 0.225
     - 0.4
   * - Four pump elements and the amplifier, code 1, in operation (mW) [gain]
     - 0.167
     - 0.141
     - 0.198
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
   * - ``gain`` (s)
     - 207
     - 197
     - 257
     - not run
     - not run
   * - ``ripple`` (s)
     - 191
     - 171
     - 120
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
figures from this block yet. Noise (.noise) was not run. The charge gain and the ripple were not run
at the crossings. Nothing here is extracted.
