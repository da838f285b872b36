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

Each side of the PFD (``ref`` side for up, ``fb`` side for dn) is a NAND latch set by a short pulse
on the rising edge of its input. The set gate is a NAND3 of the input, a slowly falling inverted copy
of it (``udelay``, ``ddelay``) and ``rstb``, so it gives a pulse of about 100 ps at each rising edge
and none at a falling edge. The latch's two nodes (``ustate`` and ``ustateb``) then hold the state,
so the detector is edge-triggered without a lockout latch, and a feedback pulse that ends before the
reference arrives still leaves dn set.

The reset gate is an AOI: ``rstb`` falls when both states are set or while ``hold`` is high. ``rstb``
cuts both set pulses at once, and two inverters delay it into ``rstd``, which clears both latches
through their second NAND. Because the cut comes first, neither latch has a set pulse pending when the
reset arrives, so both states end on the same ``rstd`` edge whichever side came last. The AOI's
strength sets how soon the late side's pulse is cut after it has latched. A weaker AOI gives a
straighter transfer near zero and a longer reset (see the failures below). With the chosen size both
outputs are high for about 175 ps at the typical corner when the errors balance, long enough for both
pump halves to turn fully on, so there is no dead zone. The set pulse must end before ``rstb``
returns, or the late side would set again. It ends some 100 ps before that at every corner run.

The outputs are single inverters from the two latch nodes: ``upb`` and ``dnb`` from the set node,
``up`` and ``dn`` from the other. The two nodes switch one gate delay apart, so the inverters have a
strong pMOS and a weak nMOS. The slow fall of the earlier output brings each true and complementary
pair across mid-rail within about 10 to 25 ps of each other, with the switch that turns on leading,
so the steered current always has a path. The final inverters drive one 4 um pump switch and an
estimated 4 fF of wire.

``hold`` forces ``rstb`` low for as long as it is high: both set gates are blocked, both latches are
cleared, and ``up`` = ``dn`` = 0. After the release a side whose input is still high waits for its
next rising edge, so no pulse follows the release.

The reference reaches each PFD through ``ref_buf`` (two inverters), so at the pins of the vector PFD
the outputs balance with ``fbK`` about 95 to 170 ps later than ``ref`` (with the selector's mux in
front of ``fbK``, depending on the corner). The loop locks at that balance, so the offset is a static
phase offset only. ``ref_buf`` drives the four PFD input gates over one star wire (20 fF estimate),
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
plus a trim current from the trim amplifier.

Up trim. A fifth element in ``vcp`` has both halves switched on into its own node ``rep``. The trim
amplifier compares ``rep`` with ``vctrl``. It has an n pair, which works above about 0.4 V, and a p
pair, which works below about 0.55 V, both in weak inversion with 1.5 uA tails, and their differential
currents are summed into the replica node, so ``rep`` below ``vctrl`` raises the up current. ``rep``
sits between two cascoded sources, so the loop settles with the fifth element's up current equal to
its dn current at ``vctrl``, and the same gate lines match the four working elements. The trim
amplifier's own offset puts ``rep`` 16 to 26 mV above ``vctrl``, which the output resistance of the
cascodes turns into less than 0.1% of current. A 1.25 pF MIM from ``rep`` to ``vctrl`` is the loop's
integrator. It goes to ``vctrl`` rather than to ground, so that ``rep`` follows ``vctrl`` through a
hold and the trim sees only the mismatch. The trim range is about 10% of the replica current.

Dummy buffer. A class A buffer drives the dummy node to ``vctrl``, so that a switch turning towards
``vctrl`` finds its cascode node already at ``vctrl`` and shares no charge with the filter. Its n and p
input pairs share one tail, which a current switch hands from the p pair to the n pair once ``vctrl``
is above ``bswitch`` (about 0.5 V, a line of the buffer's own). The pair currents are summed into two
diodes, ``bup`` and ``bdn``, whose five-times mirrors source into and sink from the dummy node. The
tail is built of slices on the ``pg`` lines, so it follows ``cp_code``: 16 uA a code step, which allows
up to 80 uA a step of output current against the 60 uA a step that four one-sided elements steer. A
5 pF MIM on the dummy node carries the steered current for the first nanosecond and makes the output
the buffer's dominant pole.

The output mirrors run with drain voltages that move across the window, which would leave the buffer
30 mV off ``vctrl`` at the window's ends. A slow offset null removes that: a second low-current
rail-to-rail amplifier integrates the gap on 0.5 pF and injects 0 to 16 uA into ``bup`` against a
6 uA standing current into ``bdn``. The null loop crosses near 1 MHz, far below the buffer. Its
injection is capped, so that a null wound up by a long excursion of the dummy node pushes the buffer
by tens of millivolts, not to a rail.

Every deck starts the amplifier, the dummy node and ``rep`` from the operating point. A start from a
state taken before the bias runs leaves the dummy node near ground and winds both integrators up
(see the failures below). ``hold`` high for the first nanosecond keeps each deck's PFDs in reset at
the operating point, and during the band search ``pfd_hold`` keeps all switches on the dummy node.

The code lines are made per bit by an inverter, an nMOS pass device and pull-down for the ng line, and
a transmission gate and pull-up for the pg line.

Loop filter
-----------

``loop_filter`` holds R1 (4.7 kohm of rppd) in series with C1 (94 pF of cap_cmim) from ``vctrl``
to ground, C2 (1.26 pF) on ``vctrl`` and a third pole of R3 and C3 near 40 MHz towards ``vtune``. R1
is drawn as two equal halves of 2 um by 18 um, joined at ``r1mid``, so that the boost switch can short
the half next to C1.

While ``hold`` is high, two drivers hold C1's node (``zero``) and ``vctrl`` at ``vref_mid``. Each is
a symmetrical OTA in unity gain: an n input pair with ``vref_mid`` on one gate and the driven node on
the other, pMOS diode loads, and output mirrors whose drains sit directly on the node. The output
pair is the hold switch, so no current is drawn from ``vref_mid``, which sees two gates only. The C1
driver has a 0.7 mA tail and mirrors of 15, so it sources or sinks up to about 10 mA and brings C1
from the bottom of the window to within 5 mV of ``vref_mid`` in 10 to 15 ns. Its small-signal
output resistance, which the model fits as C1's switch, is 16, 24 and 12 ohm at tt, ss and ff, so
Ron times C1 is 1.5, 2.5 and 1.0 ns. The ``vctrl`` driver
is the same circuit with a 0.1 mA tail and mirrors of 5 (293, 429 and 210 ohm). Both tails are
mirrored from a 50 uA reference, an rppd of about 14.6 kohm from ``vdd`` into an nMOS diode, which a
pMOS switch connects only while ``hold`` is high. ``hold`` is inverted inside the cell.

The pull-down side of each driver mirrors twice. In the C1 driver the last mirror has 16 fingers
against the 15 of the pull-up, which cancels the offset that the short nMOS mirror's unequal drain
voltages would leave (about 4 mV at tt). The C1 driver's output pMOS are 0.2 um long and its
output nMOS 0.13 um, because the off leakage of the pMOS falls with length while that of the nMOS
grows with gate area. C1's node then leaks under 0.4 uA at 125 °C (see Crossings).

While ``hold`` is low the reference and both tails carry no current and the output gates are clamped
to their rails. The pMOS clamps are the stronger, so both halves of each output stop together at the
release. The drivers draw about 6 mA from ``vdd`` while ``hold`` is high. This costs nothing in lock
but flows through the whole band search. Turning the drivers on and off kicks ``vref_mid`` through the
input gates for a few nanoseconds (see Hold path). The buffer in the bias recovers well before the
end of a 20 ns hold.

Boost switch
~~~~~~~~~~~~

For 0.5 us after a retarget's hold the logic raises ``boost`` and runs the pumps at code 3. A
transmission gate between ``r1mid`` and C1's node then shorts the half of R1 next to C1, so the zero
moves up with the crossover and the phase margin holds. The gate is 200 um of nMOS and 200 um of
pMOS at 0.13 um. The pMOS sits in a well tied to C1's node, because a gate driven from 1.14 V is
weakest at mid window and the body effect of a well on ``vdd`` there roughly doubles the
on-resistance at ss and -40 °C. The on-resistance over the control window is at most 79 ohm at ss,
-40 °C and 1.14 V (3.1% of the 2.57 kohm half) and 14 to 33 ohm at tt, ss and ff. With its dummies
the switch adds about 1 pF to C1 even while ``boost`` is low, which delayed the settling run's entry
into the lock window at tt on the tree of its first run (see Settling with the switch under Results).

The switch's channel charge would otherwise move ``vctrl`` at every boost. Dummy devices of the same
total width, on while the switch is off, sit half on C1's node and half on ``r1mid``, so both nodes
take back the charge that the switch gives them, at every voltage of the window. The two gates ramp
over about 12 ns through long-channel inverters (3 um pMOS against 0.6 um nMOS, both 2 um long),
which keeps the ramps of ``ngate`` and ``pgate`` together, so the overlap charges of the two halves
cancel. The net step of ``vctrl`` over a boost is under 0.11 mV at every corner, most of it the
released hold drivers' leakage at ss. During the ramps ``vctrl`` moves by at most 4.0 mV and 55 mV ns,
about 35 ps of time error at the ring's gain of 0.64·f per volt.

``boost`` is a CMOS input from the logic. Two ramp inverters take it and its inverse from a fast
inverter inside the cell, all on ``vdd``. Every deck that does no retarget ties ``boost`` low with
a kit tie cell.

Device count
------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - MOS devices
     - Other
   * - ``pfd``
     - 50 (78 in the first cut)
     - four wire estimates
   * - ``ref_buf``
     - 4
     - two wire estimates
   * - ``cp``
     - 12
     - ten wire estimates
   * - ``cp_amp``
     - 67
     - two rppd, three cap_cmim, seven wire estimates
   * - ``loop_filter``
     - 41
     - four rppd, three cap_cmim, two wire estimates
   * - ``vcp`` (five ``cp``, ``cp_amp``)
     - 127
     -
   * - ``vpfd`` + ``vcp``
     - 331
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

``loop_filter``:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ``vctrl``
     - inout
     - Pump output and filter node.
   * - ``vtune``
     - out
     - Control voltage to the V-to-I, after R3 and C3.
   * - ``hold``
     - in
     - Active high, CMOS. The drivers hold C1's node and ``vctrl`` at ``vref_mid``.
   * - ``vref_mid``
     - in
     - Centre of the control window from the bias. It sees gates only.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground.
   * - ``boost``
     - in
     - Active high, CMOS. Shorts the half of R1 next to C1.

The port order is ``vctrl vtune hold vref_mid vdd vss boost``. ``boost`` comes last, after the
supplies, because the model's filter fit reads the ground from the sixth pin.

The leaf cells have these port orders: ``pfd``: ``ref fb hold up upb dn dnb vdd vss``;
``ref_buf``: ``in out vdd vss``; ``cp``: ``up upb dn dnb pg0 pg1 pg2 pcas ng0 ng1 ng2 ncas vctrl
dummy vdd vss``; ``cp_amp``: ``code0 code1 ibias_cp vctrl dummy rep pg0 pg1 pg2 pcas ng0 ng1 ng2 vdd vss``.
In ``vcp`` the elements' ``ncas`` is the ``ibias_cp`` net, and the fifth element's ``vctrl`` pin is
``rep``. The rppd bodies of ``cp_amp`` sit on the
global net ``sub!``, which a deck must declare with ``.global sub!`` and tie to ground.

Testbenches
-----------

``python3 -m bench.pfdcp BENCH --corner CORNER`` (``--temp`` and ``--vdd`` for the crossings) runs
one deck in ``build/run/DECK-CORNER`` and prints its figures as ``name = number``; ``all`` runs
``pfd``, ``pump`` and ``spur``. Under signoff the script takes the header and netlist from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. ``make netlist`` must run first.

In ``bench/pfd_widths.sp`` ``ibias_cp`` comes from the real ``ptat_bias`` on a supply of its own. The
other decks of this script take it from a stand-in for the bias block: 0.2576 V across a kit rppd of
25.8 kohm, copied into the pin by an ideal current-controlled source, so it is 10.0 uA at tt, 8.9 uA at
ss and 11.2 uA at ff. ``bench/cp_dc.sp`` keeps the stand-in because DC sweeps with the real bias are slow: ``bench/dummy_dc.sp``
takes about 0.4 s a sweep point at tt against 0.02 s in ``cp_dc.sp``, and a ``cp_dc.sp`` run with the real
bias at ss, -40 °C and 1.14 V was stopped after eight of its 32 sweeps, at about a minute a sweep. ``ref`` comes from a 50 ohm source with 100 ps edges. Each ``fbK`` is a 0.6 ns pulse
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

``python3 -m bench.hold_path STUDY --corner CORNER`` runs the hold-path bench (``hold``, the default)
or one of four studies (``edge``, ``dummy``, ``drivers``, ``boost``) in ``build/run/``. ``--temp``, ``--vdd``,
``--vddh`` and ``--passives`` (the rppd, MIM and HBT corner) set up the crossings. These decks take ``ibias_cp`` and
``vref_mid`` from the real ``ptat_bias``, whose other outputs feed diode-connected loads, and every
static control, ``hold`` and ``pfd_hold`` come through kit tie cells and buffers. Each run starts the
pump, its amplifier and the bias from their operating point, with ``pfd_hold`` high.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - What it does
   * - ``bench/hold_path.sp`` (``hold``)
     - Three runs, each with the filter's capacitors preset to a lock point. ``search``: the filter
       at 0.35 V, ``hold`` and ``pfd_hold`` high for 0.3 us (the logic's search lasts about 22 us, and
       the drivers settle the filter in about 15 ns), ``hold`` released, the PFDs 1 ns later, and ten reference cycles
       with the feedback edges at the reference edges' time at the sources. The feedback stays low
       during the search. ``low`` and ``high``: the filter at 0.35 V or ``vdd`` - 0.35 V, three
       such cycles, the 20 ns retarget hold with ``pfd_hold`` high alongside, and then four cycles
       with the reference 0.5 ns ahead, as after a retarget to a new word. The errors at the end of
       each hold are taken against ``vref_mid`` as it stood before the hold.
   * - ``bench/first_edge.sp`` (``edge``)
     - The filter held at ``vref_mid``, released 3 ns and the PFDs 2 ns before the first reference
       edge, then four cycles with the reference 0.5 ns ahead of the sources of all four feedback
       inputs. ``--seed V`` holds the dummy node at V for the operating point, as a start from a
       state taken before the bias runs would. The step of ``vctrl`` over each reference edge (0.2 ns
       before to 3 ns after) and the gap between the dummy node and ``vctrl`` at the edge.
   * - ``bench/dummy_dc.sp`` (``dummy``)
     - Every element on the dummy node, ``vctrl`` forced by a source from 0.2 V to ``vdd`` - 0.2 V in
       10 mV steps at codes 0, 1 and 3. The worst gap of the dummy node and of ``rep`` from ``vctrl``
       within the window.
   * - ``bench/hold_path_dc.sp`` (``drivers``)
     - Two filters on the real ``vref_mid``. The held one (``hold`` from a tie cell) gives the offsets
       of ``zero`` and ``vctrl`` from ``vref_mid`` and the drivers' supply current. The released one
       has ``zero`` and ``vctrl`` forced together from 0.3 V to ``vdd`` - 0.3 V in 50 mV steps, so R1
       carries nothing and the current in each source is the leakage of the drivers and of the boost
       switch that are off.
   * - ``bench/hold_path_switch.sp`` and ``bench/hold_path_boost.sp`` (``boost``)
     - Two released filters on the real bias with ``vctrl`` and ``zero`` forced together from 0.3 V
       to ``vdd`` - 0.3 V in 25 mV steps and ``r1mid`` 10 mV above them, one with ``boost`` high and
       one with it low. The difference of their currents into ``zero`` gives the switch's
       on-resistance, and the low one gives each half of R1. Then three transient runs with the
       filter preset at 0.35 V, ``vdd``/2 and ``vdd`` - 0.35 V, the pumps on the dummy node
       (``pfd_hold`` high) and ``boost`` through a kit buffer, high from 10 ns to 160 ns and read to
       310 ns. Each gives the settled step of ``vctrl`` at boost on and off, its largest excursion
       and the area of the excursion against the settled value.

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

Hold path
~~~~~~~~~

The 20 ns retarget hold presets C1's node and ``vctrl`` to within 2.8 mV of ``vref_mid`` from both
ends of the window at tt, ss and ff, and ``vref_mid`` ends every hold within 0.5 mV of where it
started. The search hold settles in 10 to 14 ns. The first correction after the retarget has the
right sign in every case. The errors are taken against ``vref_mid`` as it stood before the hold. The
figures are from the filter with R1 in two halves and the boost switch, with ``boost`` low.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure (``python3 -m bench.hold_path --corner CORNER``, schematic)
     - tt
     - ss
     - ff
     - Limit proposed
   * - Search hold: ``vctrl`` / C1's node against ``vref_mid`` at its end (mV)
     - -1.87 / -0.51
     - -0.81 / +0.93
     - -2.98 / -1.70
     - within 5
   * - Search hold: time to stay within 5 mV of ``vref_mid`` from 0.35 V (ns)
     - 11.6
     - 13.7
     - 10.4
     -
   * - Step of ``vctrl`` at the release of the search hold (mV)
     - +3.35
     - +2.62
     - +2.98
     - within 5
   * - Drift of ``vctrl`` a cycle over the ten locked cycles (mV)
     - +0.08
     - -0.04
     - -0.18
     -
   * - Retarget hold from 0.35 V: ``vctrl`` / C1's node against ``vref_mid`` (mV)
     - -2.29 / -0.22
     - -2.34 / +1.15
     - -2.67 / -1.54
     - within 10
   * - Retarget hold from ``vdd`` - 0.35 V: ``vctrl`` / C1's node (mV)
     - -1.03 / -0.32
     - +1.15 / +1.37
     - -2.77 / -1.62
     - within 10
   * - Step of ``vctrl`` at the release of the retarget hold, from 0.35 V / from the top (mV)
     - +2.30 / +4.64
     - +0.12 / +4.92
     - +4.57 / +2.95
     -
   * - Largest excursion of ``vref_mid`` during a hold (mV)
     - 41.7
     - 38.9
     - 46.7
     -
   * - ``vref_mid`` at the end of a hold against its value before (mV, magnitude)
     - 0.28
     - 0.41
     - 0.13
     -
   * - First ``vctrl`` step after the retarget, reference 0.5 ns ahead, from 0.35 V / from the top (mV)
     - +17.8 / +15.1
     - +15.2 / +19.0
     - +24.9 / +14.7
     - above 5
   * - Largest gap of the dummy node from ``vctrl`` at an edge with the PFDs running (mV)
     - 26.9
     - 23.8
     - 32.0
     - within 30
   * - Same, at the end of a hold (mV)
     - 13.4
     - 30.8
     - 1.2
     -
   * - CPU time (s)
     - 105
     - 106
     - 132
     - 300 (budget)

The largest excursion of ``vref_mid`` is the kick of the input gates when the drivers turn on. It
lasts a few nanoseconds, and the drivers are slewing then. The step at the release is the gap
between the two drivers' offsets, which R1 shares out once both are off.

The same bench on the cells without the split R1 and the boost switch (``python3 -m bench.hold_path
--corner CORNER`` in a copy of the project at commit 8252cda) gave the figures below where they
moved by more than 0.3 mV or 0.3 ns. The gate and junction capacitance of the switch and its dummies
loads C1's node and ``r1mid``, which slows the search hold a little and takes part of the first
correction's charge into ``r1mid``. Everything else stayed within 0.3 mV. The dummy-node gap at ff
was already over the proposed 30 mV before the change (32.5 mV), so it is not the switch's doing.
The figures in the earlier version of this table (20.0 mV there, a first step of +12.3 / +10.9 mV at
tt) came from an older state of the pump and were out of date.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure, before / after
     - tt
     - ss
     - ff
   * - Search hold: time to stay within 5 mV (ns)
     - 10.4 / 11.6
     - 12.1 / 13.7
     - 8.9 / 10.4
   * - Retarget hold from 0.35 V / from the top: ``vctrl`` against ``vref_mid`` (mV)
     - -2.13 / -1.16, then -2.29 / -1.03
     - -1.95 / +0.82, then -2.34 / +1.15
     - -2.61 / -2.82, then -2.67 / -2.77
   * - First ``vctrl`` step after the retarget, from 0.35 V / from the top (mV)
     - +18.6 / +15.6, then +17.8 / +15.1
     - +16.2 / +19.6, then +15.2 / +19.0
     - +25.8 / +15.3, then +24.9 / +14.7
   * - Largest dummy-node gap at an edge (mV)
     - 27.3 / 26.9
     - 24.3 / 23.8
     - 32.5 / 32.0

The drivers alone at DC (``python3 -m bench.hold_path drivers --corner CORNER``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Held offset of C1's node / ``vctrl`` from ``vref_mid`` (mV)
     - -0.51 / -1.87
     - +0.93 / -0.82
     - -1.70 / -2.98
   * - Supply current of both drivers while held (mA)
     - 6.04
     - 4.74
     - 7.82
   * - Largest current of the released drivers and the open boost switch into C1's node / ``vctrl``, 0.3 V to ``vdd`` - 0.3 V (nA)
     - +2.2 / +0.8
     - -49 / +2.9
     - -4.3 / -1.3
   * - C1's switch / the ``vctrl`` switch as the model fits them (ohm)
     - 16.2 / 293
     - 24.1 / 429
     - 11.5 / 210
   * - Ron times C1 (ns)
     - 1.5
     - 2.5
     - 1.0
   * - CPU time of the study (s)
     - 5
     - 9
     - 2

Before the boost switch the released filter leaked +1.2 / +0.4 nA at tt, -49 / +2.8 nA at ss and
+0.4 / +0.1 nA at ff. The switch and its dummies add a few nanoamperes, mostly gate tunnelling of the
dummies, which are on while the switch is off. At ff (-40 °C) that is -4.3 nA, some 0.02 mV over a
0.5 us boost.

The switch resistances are the model's own filter fit (``fit_filter`` in ``model/fit.py``, called at
the corner). They are small-signal figures, and a large step is first slewed at up to about 10 mA.
They were fitted before R1 was split and have not been fitted again.

Boost switch
~~~~~~~~~~~~

From ``python3 -m bench.hold_path boost --corner CORNER`` (schematic). The last column is the
crossing that sizes the switch, run with ``--temp -40 --vdd 1.14``. Steps, excursions and areas are
the worst of the three starts (0.35 V, ``vdd``/2 and ``vdd`` - 0.35 V).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 °C, 1.14 V
   * - Switch on-resistance, largest over the window / at ``vdd``/2 (ohm)
     - 22.7 / 18.3
     - 33.1 / 28.0
     - 14.0 / 11.0
     - 79.2 / 77.0
   * - Switch on-resistance, least over the window (ohm)
     - 5.5
     - 8.2
     - 4.1
     - 7.8
   * - Half of R1 next to C1 / next to ``vctrl`` (ohm)
     - 2361 / 2361
     - 2618 / 2643
     - 2111 / 2111
     - 2571 / 2571
   * - Settled step of ``vctrl`` at boost on / off (mV)
     - -0.029 / +0.026
     - +0.044 / +0.105
     - -0.033 / +0.046
     - -0.021 / +0.021
   * - Step of C1's node over the whole run, on to off (mV)
     - -0.008
     - +0.132
     - +0.015
     - -0.001
   * - Largest excursion of ``vctrl`` after boost on / off (mV)
     - +1.15 / -1.43
     - +3.10 / -1.66
     - -4.05 / -2.30
     - -2.04 / -1.68
   * - Largest area of that excursion after boost on / off (mV ns)
     - +9.3 / -18.4
     - +54.0 / -55.3
     - -36.5 / +15.0
     - -26.3 / -12.9
   * - CPU time of the study (s)
     - 68
     - 69
     - 62
     - 75

The half of R1 next to C1 reads 1% low at ss because the released hold drivers' leakage of about
49 nA at 125 °C adds to its 3.8 uA. The on-resistance is the difference of two filters that leak
alike, so it is not affected. The same leakage, about 0.15 mV over the 300 ns run, makes most of the
steps at ss. The model should take the switch as 18, 28 and 11 ohm at tt, ss and ff (the figure at
``vdd``/2, where a boost starts).

Settling with the switch
~~~~~~~~~~~~~~~~~~~~~~~~

The settling bench ties ``boost`` low (transistors with the oscillator and divider behavioural). Its
lock row is at most 1000 ns. The attempts below were made to bring the lock time back to where it
stood before the switch. Attempt 2 was run with ``signoff sim signoff/atrova.toml settling --corner
CORNER`` on a later tree, whose oscillator fit presets ``vtune`` 4.4 mV lower at tt and 3.2 mV lower
at ss than attempt 1's.

.. list-table::
   :header-rows: 1
   :widths: 8 38 18 18 18

   * - Attempt
     - Filter, ``lock_ns`` in ns (final error in ps)
     - tt
     - ss
     - ff
   * -
     - Before the boost switch (CI signoff run of commit e0c7356)
     - 452.5 (3.97)
     - 675.9 (3.85)
     - 604.4 (4.63)
   * - 1
     - R1 in two halves, 200 um switch, 100 um dummies (``make settling CORNER=CORNER``, the cell)
     - 552.9 (-1.41)
     - 777.9 (8.37)
     - 602.8 (3.42)
   * - 2
     - 140 um switch, 70 um dummies
     - 552.1 (8.02)
     - no lock (+17.4)
     - 802.8 (1.23)
   * -
     - CPU time of attempt 2 (s)
     - 735
     - 766
     - 896

At ss attempt 2 did not settle. Its error entered the window near 450 ns but rose to +20 to +27 ps
after 1000 ns, and the bench stopped with "the loop never settles". Its deck, run by hand on the
200 um cell (``ngspice -b settling.sp``, same reference start), locked at 778.3 ns (351 s of CPU).
At ff attempt 2 locked 200 ns later than attempt 1, although its error stays within about 10 ps of
attempt 1's from 250 ns on. The 140 um switch was therefore not kept. At ss both cells end some 10
to 20 ps above zero, near the edge of the window, where the hold drivers' leakage of about 49 nA
out of C1's node at 125 °C has to be balanced by the pumps.

The tt deck of attempt 2, stopped at 600 ns and run by hand with no switch and no dummies in the
filter (140 s of CPU), gave -23.8 ps at 450 ns and -19.6 ps at 500 ns. On the later tree the filter
without the switch has the same slow tail at tt, so there the switch no longer sets the lock time.
The same deck with the 200 um cell and each square of C1 cut to 49.72 um, which takes the switch's
1.05 pF back out of C1 (136 s of CPU), gave -24.1 ps at 450 ns and -21.1 ps at 500 ns, no better.

After the loop's undershoot the time error stays at -25 to -30 ps for some 300 ns, just outside the
20 ps lock window, and it wanders by a few picoseconds with the modulator's pattern. The moment at
which it enters the window for good is therefore sensitive to small changes of the filter, and a
lock time that moves by 100 ns is not by itself a sign of a fault.

The tt deck of attempt 1 (reference start 29.52 ns) was stopped at 600 ns and run by hand on edited
copies of the filter. The time error was read from its edges with the bench's own trace
(``anchored_trace`` in ``bench/loop.py``).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Filter in the tt deck, time error (ps) at
     - 150 ns
     - 250 ns
     - 350 ns
     - 450 ns
     - 550 ns
   * - 200 um switch and all dummies
     - -27.6
     - -28.3
     - -27.7
     - -27.3
     - -16.3
   * - The same without the two dummies on C1's node
     - -27.2
     - -29.3
     - -27.0
     - -26.7
     - -16.5
   * - The nMOS half alone (switch and dummies)
     - -27.2
     - -42.7
     - -24.1
     - -27.1
     - -12.5
   * - No switch and no dummies
     - -21.0
     - -41.8
     - -19.7
     - -9.2
     - -5.2
   * - No switch, 1 pF of ``cap_cpara`` on C1's node
     - -20.5
     - -31.5
     - -26.6
     - -24.9
     - -14.0
   * - 140 um switch and 70 um dummies
     - -28.2
     - -30.5
     - -26.7
     - -19.7
     - -4.6

Each hand run took 123 to 143 s of CPU. A capacitor of 1 pF on C1's node with no switch brings the
slow tail back, so the switch acts through its capacitance and not through leakage, its well tie or
its gates. An AC run of the filter alone (``hold`` and ``boost`` low, a unit AC current into
``vctrl``) agrees. Against the filter with no switch, the 200 um switch lowers the impedance by
1.08% at 10 kHz, which is 1.05 pF more on C1, and adds up to 1.4° of phase lag between 5 and 20 MHz
through its capacitance on ``r1mid``. The 140 um switch gives 0.77% and 1.0°, and the 1 pF capacitor
1.03% and no lag.

The released filter with the switch leaks a few nanoamperes at tt (see the drivers study above),
which the pumps cancel with well under 1 ps of offset. The pMOS well on C1's node also carries a
junction to the substrate in layout, which the schematic's device models do not hold. It will add to
C1's node once the cell is drawn.

The boost study on the 140 um switch (``python3 -m bench.hold_path boost --corner CORNER``,
schematic) met the needs of the model and of the boost at every corner:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure, 140 um switch
     - tt
     - ss
     - ff
     - ss, -40 °C, 1.14 V
   * - Switch on-resistance, largest over the window / at ``vdd``/2 (ohm)
     - 32.5 / 26.1
     - 47.3 / 40.0
     - 20.0 / 15.7
     - 113.1 / 110.0
   * - Settled step of ``vctrl`` at boost on / off (mV)
     - -0.028 / +0.025
     - +0.046 / +0.103
     - -0.032 / +0.039
     - -0.021 / +0.021
   * - Largest excursion of ``vctrl`` after boost on / off (mV)
     - +1.41 / -1.35
     - +2.56 / -1.52
     - -3.35 / -1.95
     - -1.75 / -1.51
   * - Largest area of that excursion after boost on / off (mV ns)
     - +6.2 / -17.1
     - +35.1 / -45.8
     - -24.8 / +9.6
     - -18.3 / -13.0
   * - Leakage of the released filter into C1's node / ``vctrl`` (nA, drivers study)
     - +1.9 / +0.7
     - -49 / +2.9
     - -3.1 / -0.9
     - not run
   * - CPU time of the boost study (s)
     - 76
     - 83
     - 68
     - 85

First correction after a hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transistor loop (see the loop's description) lost about 45 mV of ``vctrl`` at each of its
first reference edges although the reference led. The cause was the dummy node, which nothing drove:
the previous amplifier only trimmed the up current against it, so it recovered at about 7 mV/ns,
and every switch turning towards ``vctrl`` shared its cascode node's charge the wrong way. The loop
run had seeded the dummy node from a state taken before the bias ran. The table compares the
previous amplifier with the present one in ``bench/first_edge.sp`` at tt (schematic). The previous
amplifier's figures come from the same deck with the cells of the first cut and the filter's former
hold switches. The present figures are from the present cells, hold drivers included.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Start of the dummy node, first reference edge
     - previous, step (mV)
     - previous, gap (mV)
     - present, step (mV)
     - present, gap (mV)
   * - operating point, 5 ns
     - +14.1
     - +14.6
     - +13.4
     - -1.6
   * - held at 0.04 V for the operating point, 5 ns
     - -21.7
     - -505
     - -15.0
     - -325
   * - held at 0.04 V for the operating point, 35 ns
     - +8.5
     - -341
     - +29.9
     - +54

The steps of the next three edges with the present amplifier are +12.1, +11.6 and +11.3 mV from the
operating point. From a seeded start the dummy node needs about 2.8 pC, which the buffer's 160 uA at
code 1 supplies in some 18 ns, so with the first edge 5 ns after the start the first step still has the
wrong sign and the next three have the right one (+23, +30, +26 mV). With the loop bench's 35 ns the
first step is right. The seed also winds up the offset null, which then holds the dummy node some
50 mV above ``vctrl`` for a few hundred nanoseconds. The lead at the pins is 608 ps in all three
present runs. Commands: ``python3 -m bench.hold_path edge --corner tt`` with ``--first-edge-ns 5``
and ``--seed 0.04`` as listed (49, 49 and 79 CPU seconds). At ss and ff the first step from the
operating point is +12.0 and +14.8 mV and from the seeded start with the first edge at 35 ns +23.9
and +31.2 mV, with a lead of 643 and 587 ps at the pins (45 to 69 CPU seconds a run).

Power and CPU time
~~~~~~~~~~~~~~~~~~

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
     - 0.201
     - 0.178
     - 0.227
     - 0.4
   * - Pump elements, trim and dummy buffer, code 1, averaging mode in lock (mW) [spur]
     - 0.470
     - 0.413
     - 0.625
     - 0.5
   * - Five pump elements, trim and dummy buffer, code 1, static (mW) [pump]
     - 0.497
     - 0.415
     - 0.601
     - 0.5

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
   * - ``spur`` (s), under ``signoff sim`` (attempts 10 and 11 under CPU time of the spur bench)
     - 244
     - 294
     - 301
     - not run
     - not run

Reference spur and static offset
--------------------------------

The signed-off bench ``pfdcp`` is ``python3 -m bench.pfdcp spur``. It runs the template
``bench/pfdcp_lock.sp``, which holds the vector PFD, the vector pump at code 1, the loop filter, the
PTAT bias (``ptat_bias``, which gives ``ibias_cp`` and ``vref_mid``) and the V-to-I as the filter's
load, all on transistors. The reference and the four feedback edges come from sources as in the
other decks, the feedback through the kit mux. The filter nodes start at the control voltage that
puts the ring on 2.43 GHz, and a 0 V meter between the pump and the filter reads the pump's charge.
The band, that control voltage and the oscillator gain are measured at the same corner in the same
command, on the oscillator bench's table deck (``bench/osc.sp``). The bench makes these runs:

1. The tuning, in three short oscillator runs. The first times the eight band centres at the
   window's centre as the oscillator bench's table does (10 ps steps, 0.4 ns after each band step,
   2.4 periods of a slow guess), started 3 ns before the first band. The band nearest 2.43 GHz is
   used. Its centre and a relative gain of 0.7 per volt place two control voltages 60 mV apart
   around the estimated ``vtune``, and each is a run of its own at 50 steps a ring period, timed
   from 2 to 4 ns after its start. The gain is the slope between the two points and ``vtune`` the
   point on that line at 2.43 GHz. The ring is still warming up then by some 0.02% a nanosecond,
   equally in both runs, so this drops out of the gain and moves ``vtune`` by about 1 mV. The next
   band is tried if ``vtune`` falls outside the window, and an extrapolation beyond twice the
   points' spacing is refused.
2. A sweep of nine cycles with the four feedback edges together. One cycle settles, six put the
   edges 80, 40 and 20 ps either side of a guessed balance, and two put them 1.5 ns late and
   1.5 ns early. The net charge of the six cycles is fitted against the error, which gives a first
   balance and the charge gain. The long cycles give the up and dn currents, from the mean current
   while one side alone is on.
3. The averaging mode's pattern, around the sweep's balance. The feedback edges are placed as the
   logic's modulator and DWA pointer put them in lock at FCW 24.3 (its outputs from the 20th on).
   Each element is lead or one ring period later as the DWA pointer asks, and the mean edge moves
   by quarter periods. The element pattern repeats every 10 cycles, so two cycles settle, 10 are
   measured and one more gives the drift.
4. The fallback mode's pattern, around the averaging mode's balance. All four elements move
   together by whole ring periods, and the pattern repeats every 20 cycles, so two settle, 20 are
   measured and one more follows.

Each pattern run yields its mode's balance: the place of the mean feedback edge (with the
modulator's pattern removed, as the loop's calibration removes it) less the run's mean net charge a
cycle divided by the sweep's gain. The averaging mode's 100 MHz tone moves about 0.2 dB a ps off
balance and the fallback mode's about 0.05 dB, and off balance both read high. A fallback run more
than 10 ps from its balance is therefore repeated there once. An averaging run more than 5 ps from
its balance is repeated there only if one of its spurs reaches the fallback mode's worst, since
otherwise it cannot set ``ref_spur_dbc``. Without the repeat its balance, the static offset, is read
from the first run, as the ripple bench reads it (``static_offset``), and its printed spurs are upper
bounds.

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
move with the corner (139 to 214 ps in the results below), so the calibration needs the measured figure in either
case. ``pfdcp.static_offset(header, netlist, folder, vtune, word, mode)`` runs the sweep and the
mode's pattern at a corner and control voltage and returns the offset in seconds. A loop bench
places its reference that much before the mean feedback edge that its calibration finds, and the
model delays its feedback by the same figure. The ripple bench does this (see the ripple bench's
description). The loop and settling benches take the offset from the model's fit of the PFD, which
drives all four elements with one edge, with a stand-in for the bias and ``vctrl`` at ``vdd``/2.
That figure was not compared with this bench's.

Results
~~~~~~~

Schematic, from ``signoff sim signoff/atrova.toml pfdcp --corner CORNER`` with the present bench
(attempt 10 under CPU time), FCW 24.3, at the pump code of the band (0 at every corner):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Band, ``vtune`` (V), oscillator gain (MHz/V)
     - 4, 0.662, 1869
     - 6, 0.507, 1445
     - 3, 0.594, 2357
   * - ``ref_spur_dbc``, worst of both modes (limit -35 dBc)
     - -61.16
     - -66.37
     - -57.31
   * - Fallback mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc)
     - 93.6, -61.16
     - 66.5, -66.37
     - 115.7, -57.31
   * - Averaging mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc), from one run off its balance
     - 51.3, -66.38
     - 26.3, -74.43
     - 97.9, -58.76
   * - ``static_offset_ps``, averaging mode
     - 147.7
     - 224.8
     - 141.0
   * - Static offset, fallback mode (ps)
     - 149.6
     - 224.2
     - 146.4
   * - Sweep balance, four edges together (ps)
     - 156.9
     - 230.7
     - 157.9
   * - Distance of the fallback / averaging run from its balance (ps)
     - 1.5 / -9.5
     - -0.4 / -5.7
     - 5.6 / -17.3
   * - Charge gain over +-80 ps, four elements (uA)
     - 71.9
     - 69.9
     - 71.4
   * - Up / dn current of one element (uA)
     - 11.66 / 11.74
     - 11.72 / 10.42
     - 12.79 / 12.12
   * - Power of the four PFDs and ``ref_buf`` / of the pump, averaging mode (mW)
     - 0.121 / 0.308
     - 0.108 / 0.246
     - 0.137 / 0.360
   * - CPU time: tuning, sweep, averaging, fallback, whole bench (s)
     - 63, 37, 59, 86, 244
     - 70, 68, 58, 98, 294
     - 96, 40, 60, 105, 301

The ff column is from attempt 9's tuning, with the points timed 3 to 5 ns after their start. The
averaging mode ran once at every corner, so its spur is an upper bound (it reads high off balance),
and it lies 1.5 to 8 dB under the fallback mode's. The spur is within 0.6 dB of the CI signoff run
at code 0 (-60.64, -66.2 and -57.51 dBc) and the static offset within 1 ps (148.3, 225.4 and
141.6 ps).

The earlier figures below are from the same command before the bench had its own tuning, at code 1.
The PFD is the 50-MOS cell, the pump has the dummy-node buffer and the replica trim, the V-to-I
takes the bias's flat reference (``ibias_flat``), and the oscillator bench loads the ring with its
real next stages. The oscillator gain was the slope between the oscillator bench's last two points
in the band, at 2.43 GHz.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Band, ``vtune`` (V), oscillator gain (MHz/V) from the oscillator bench
     - 4, 0.659, 1695
     - 6, 0.511, 1319
     - 3, 0.572, 2103
   * - ``ref_spur_dbc``, worst of both modes (limit -35 dBc)
     - -59.8
     - -65.2
     - -56.0
   * - Fallback mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc)
     - 120.6, -59.8
     - 83.6, -65.2
     - 151.4, -56.0
   * - Averaging mode: tone at 100 MHz on ``vtune`` (uV), spur (dBc)
     - 46.2, -68.1
     - 35.8, -72.5
     - 57.2, -64.4
   * - ``static_offset_ps``, averaging mode
     - 152.0
     - 213.7
     - 139.3
   * - Static offset, fallback mode (ps)
     - 152.5
     - 211.0
     - 141.7
   * - Sweep balance, four edges together (ps)
     - 158.2
     - 226.4
     - 149.0
   * - ``ref`` pin after the source's edge (ps)
     - 50.2
     - 50.2
     - 50.3
   * - Charge gain over +-80 ps, four elements (uA)
     - 140.8
     - 123.0
     - 144.7
   * - Up / dn current of one element (uA)
     - 26.16 / 26.36
     - 25.38 / 23.45
     - 28.93 / 28.04
   * - Distance of the final fallback / averaging run from its balance (ps)
     - -6.0 / -1.1
     - -1.3 / 2.2
     - -7.2 / -2.6
   * - Pattern runs, fallback / averaging
     - 1 / 1
     - 2 / 1
     - 1 / 1
   * - Power of the four PFDs and ``ref_buf`` / of the pump, averaging mode (mW)
     - 0.122 / 0.494
     - 0.109 / 0.394
     - 0.137 / 0.576
   * - CPU time: tuning, sweep, fallback, averaging, whole bench (s)
     - 350, 52, 119, 76, 597
     - 359, 49, 222, 78, 708
     - 444, 47, 113, 72, 676

The largest sideband is always the fallback mode's at 100 MHz. The tones on ``vtune`` fall off about
as 1/k with the harmonic k, so the sidebands fall as 1/k², 12 dB from the first harmonic to the
second and less after that. The pump currents are read in operation with the real bias and so
differ from the pump deck's, whose ``ibias_cp`` is a stand-in.

The charge against the error is not straight near the balance. In a sweep at ff with the first
cut's pump the slope rose from 115 uA 90 ps before the balance to 160 uA 30 ps after it, against
125 uA for the long cycles. The patterns spread the elements' errors over several hundred ps, so
the averaging mode's balance lies 6 to 13 ps before the sweep's, and each mode's own balance is the
figure to use. The model's fit of the PFD (one feedback edge for all four elements, a stand-in for
the bias and ``vctrl`` at ``vdd``/2) corresponds to the sweep's balance, not to a mode's.

With the 78-MOS PFD and the V-to-I before its flat reference the bench gave -66.0, -69.2 and
-61.9 dBc, with oscillator gains of 1066, 903 and 1110 MHz/V and static offsets of 152.2, 165.6 and
118.6 ps at tt, ss and ff. The higher gain of the present V-to-I accounts for 4.0, 3.3 and 5.6 dB of
the rises of 6.2, 4.0 and 5.9 dB at tt, ss and ff, and the larger tone on ``vtune`` for the rest.
The static offset stayed within 0.2 ps at tt but rose by 48 ps at ss and by 21 ps at ff with the
50-MOS PFD. The cause of the ss figure was not looked into. The ripple bench measures the offset
again at its own corner and control voltage, so it follows the change.

With the first cut's pump (no dummy-node buffer) and the oscillator bench's earlier load models the
same bench gave -65.2, -68.9 and -61.3 dBc and static offsets of 122.9, 148.1 and 104.6 ps at tt,
ss and ff. The offset moves with the control voltage as well as with the pump: with the first cut's
pump it was 122.9 ps at 0.588 V and 129.6 ps at 0.517 V (tt, the second from the ripple bench's
call), so a figure holds for its own control voltage only.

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
   * - Once the V-to-I had its flat reference input, the deck's operating point failed at tt
       (``timestep too small``, every bias node not a number).
     - The deck still joined the V-to-I by its earlier pin list, which put the cell's 1.8 V pin on
       the 1.2 V rail and its ``vcas`` output on ``vddh``.
     - The instance takes ``ibias_flat`` from the bias and has no 1.2 V pin.
   * - At pump code 0 the CI signoff run at ss stopped with "the errors do not straddle the balance
       at 248 ps".
     - Half the pump current moves the balance of the sweep by more than its fine span of 160 ps.
     - A balance outside the fine span is swept once more, centred where the first sweep's line puts
       it. ``signoff sim signoff/atrova.toml pfdcp --corner ss`` then gave -66.2 dBc (fallback) and
       -76.9 dBc (``sta``) with a static offset of 225.4 ps.
   * - The deck tied the pump code to 1 after the logic's table moved every band to code 0.
     - The tie cells were written into the deck.
     - The spur bench takes the code of its band from the logic's table and prints it
       (``pump_code``). The CI signoff run gave -60.64, -66.2 and -57.51 dBc at tt, ss (fixed run
       above) and ff at code 0.
   * - The bench's own tuning read the gain 10% low at ss (1301 against 1446 MHz/V), and the spur
       0.9 dB low.
     - The second point was timed 3 ns after a step of ``vtune``, which settles behind the deck's
       5 kohm with a time constant of about 1.5 ns.
     - Each point is a run of its own, and both are timed at the same moment after the start.
   * - At ff both pattern runs were repeated, which cost 137 s.
     - The fallback mode's balance lay 11.1 ps from the sweep's and the averaging mode's 5.5 ps from
       the fallback mode's, each beyond its tolerance.
     - The averaging mode runs first and is repeated only if it could set the spur. The fallback
       mode then starts at the averaging mode's balance.

CPU time of the spur bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is 5 CPU minutes a corner. Attempts 1 to 4 are with the 78-MOS PFD, whose 312 MOS are
some 55% of the deck's devices. The CI signoff run that followed attempt 6, at pump code 0, took
388, 529 and 633 s at tt, ss and ff with -60.64, -66.2 and -57.51 dBc, 4 to 6 minutes of it in the
oscillator bench's tuning.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - No.
     - Attempt
     - Run
     - CPU time (s)
   * - 1
     - Steps of up to 10 ps, as in the older decks: 11 cycles of the sweep alone
     - by hand, tt
     - 224 (about 1,000 for the bench)
   * - 2
     - ``trtol=1`` and 200 ps steps, both modes repeated whenever 2 ps from balance, three settling
       cycles
     - by hand, tt
     - 608
   * - 3
     - The same with two settling cycles and a 5 ps tolerance
     - ``signoff sim``, tt, ss, ff
     - 551, 397, 413
   * - 4
     - The fallback mode first and the averaging mode from its balance, 10 ps tolerance for the
       fallback mode
     - ``signoff sim``, tt, ss, ff
     - 347, 309, 394
   * - 5
     - The same, with the pump's dummy-node buffer and the oscillator bench's real loads, whose
       tuning alone takes 339, 369 and 532 s
     - ``signoff sim``, tt, ss, ff
     - 649, 628, 858
   * - 6
     - The 50-MOS PFD and the V-to-I with its flat reference, whose tuning takes 350, 359 and
       444 s
     - ``signoff sim``, tt, ss, ff
     - 597, 708, 676
   * - 7
     - The bench's own tuning: one table run of the centres and one run of two points in the
       band, the second 3 ns after a step of ``vtune``. The pattern runs start their operating
       point from the sweep's (nodesets). -67.08 dBc, with a gain of 1301 MHz/V against 1446.
     - ``python3 -m bench.pfdcp spur --corner ss``
     - 339 (tuning 108, sweep 84, fallback 90, averaging 57)
   * - 8
     - Each point a run of its own, timed 6 to 8 ns after its start, no nodesets. -66.21 dBc, a
       gain of 1447.9 MHz/V and a static offset of 225.7 ps.
     - ``python3 -m bench.pfdcp spur --corner ss``
     - 295 (tuning 100, sweep 68, fallback 75, averaging 52)
   * - 9
     - The points timed 3 to 5 ns after their start. -57.52 dBc and a static offset of 141.3 ps
       (-57.51 dBc and 141.6 ps in the CI signoff run). Both modes ran twice, because the
       fallback mode's balance lay 11.1 ps from the sweep's and the averaging mode's 5.5 ps from
       the fallback mode's.
     - ``signoff sim``, ff
     - 377 (tuning 69, sweep 33, fallback 170, averaging 106)
   * - 10
     - The averaging mode first, at the sweep's balance, and the fallback mode at the averaging
       mode's balance. The averaging mode is run again only if it could set the spur (see
       Reference spur and static offset). -57.31 dBc, no pattern run repeated.
     - ``signoff sim``, ff
     - 301 (tuning 96, sweep 40, averaging 60, fallback 105)
   * - 11
     - The points timed 2 to 4 ns after their start. -61.16 and -66.37 dBc.
     - ``signoff sim``, tt, ss
     - 244 (tuning 63, sweep 37, averaging 59, fallback 86); 294 (tuning 70, sweep 68, averaging 58, fallback 98)

In attempt 7 the second point was still settling: ``vtune`` sits behind the deck's 5 kohm and
follows a step with a time constant of about 1.5 ns, so the point read low and the gain 10% low,
which put the spur 0.9 dB under the signoff run's. The operating point of the lock deck takes about
6 s (an ``op`` of the sweep deck alone, by hand), so the nodesets saved nothing and were dropped.
Attempt 8 gave the same spur as the CI signoff run at ss (-66.20 dBc) within 0.01 dB and the same
gain as the oscillator bench's tuning (1446.4 MHz/V) within 0.1%. In both points' runs the ring
warms up by about 0.55 MHz a nanosecond from 2 to 8 ns after the start, and their difference stays
within 0.3 MHz of 86.8 MHz over that time, which is why attempt 9 times them earlier. Its tuning
took 69 s at ff against about 400 s for the oscillator bench's, but the two repeated pattern runs
cost 137 s. The same tuning took 96 s in attempt 10, which shows how far the CPU time of one
command moves with the machine's load. ff was not run again after attempt 10.

CPU time varies with the load of the shared machine. The sweep deck of attempt 7 took 84 s in the
bench and 33.5 s when it was run again by hand with the same deck a few minutes later.

The bench now takes 244 and 294 s at tt and ss (attempt 11) and took 301 s at ff (attempt 10), 1 s
over the budget in a run whose tuning alone took 27 s more than the same tuning in attempt 9. The
lock runs take 150 to 205 s of it, the fallback mode's 23 cycles the most. ff was not run with
attempt 11, whose change shortens each tuning point by 1 ns.

Crossings
---------

The pump bench and the hold-path bench with its driver study were run once at each crossing that
the specification's ranges allow: slow and cold (ss, -40 °C, 1.14 V and 1.71 V), fast and hot at
low supply (ff, 125 °C, 1.14 V and 1.71 V), and the passives against the transistors (ss with bcs
rppd, MIM and HBT, ff with wcs), each at the corner's own temperature and supplies. Nothing stopped
working and nothing was mended. The pump's figures at the first two crossings are the last two
columns of the first table under Results, from ``python3 -m bench.pfdcp pump`` with ``--temp`` and
``--vdd``. The other figures are below (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
     - ss, bcs passives
     - ff, wcs passives
   * - Retarget hold: worst ``vctrl`` / C1's node against ``vref_mid`` (mV) [hold]
     - 2.15 / 2.06
     - 4.14 / 1.74
     - 1.11 / 2.24
     - 4.01 / 2.10
   * - Search hold: time to stay within 5 mV (ns) [hold]
     - 11.4
     - 13.9
     - 10.4
     - 14.9
   * - First ``vctrl`` step after the retarget, smaller of the two starts (mV) [hold]
     - +10.3
     - +11.7
     - +14.8
     - +10.0
   * - Largest excursion of ``vref_mid`` during a hold / at its end (mV) [hold]
     - 27.4 / 0.18
     - 47.7 / 0.43
     - 37.7 / 0.26
     - 46.5 / 0.36
   * - Largest dummy-node gap at an edge with the PFDs running (mV) [hold]
     - 12.6
     - 25.1
     - 19.0
     - 16.0
   * - Drivers' supply current while held (mA) [drivers]
     - 3.90
     - 7.17
     - 5.37
     - 6.66
   * - Largest current of the released drivers into C1's node / ``vctrl`` (nA) [drivers]
     - -0.02 / 0.00
     - -336 / +98
     - -49 / +2.8
     - +0.4 / +0.1
   * - Up / dn at ``vdd``/2, code 1 (uA) [pump]
     - see Results
     - see Results
     - 32.56 / 32.54
     - 27.50 / 27.49
   * - Worst up/dn mismatch, 0.3 V to ``vdd`` - 0.3 V (%) [pump]
     - see Results
     - see Results
     - 2.91
     - 0.16
   * - Worst up/dn mismatch, 0.2 V to ``vdd`` - 0.2 V (%) [pump]
     - see Results
     - see Results
     - 18.6
     - 0.88
   * - CPU time of the hold bench (s)
     - 194
     - 170
     - 161
     - 163

Commands: ``python3 -m bench.hold_path [drivers] --corner CORNER`` with ``--temp -40 --vdd 1.14
--vddh 1.71`` (ss), ``--temp 125 --vdd 1.14 --vddh 1.71`` (ff) or ``--passives bcs`` (ss) and
``--passives wcs`` (ff). The pump bench has no option for the passives, so its two passive runs took
a header from ``bench.hold_path.with_passives`` through ``$SIGNOFF_HEADER`` into
``python3 -m bench.pfdcp pump --corner CORNER``.

The boost study (``python3 -m bench.hold_path boost``) was run at ss, -40 °C and 1.14 V only, where the
switch is weakest (see Boost switch under Results). It was not run at the other crossings.

The released drivers draw 336 nA out of C1's node at ff, 125 °C and 1.14 V. The pumps (about 134 uA
at code 1 there) cancel it with some 25 ps of static phase offset. With ss transistors and bcs
passives the pump's mismatch within the window rises to 2.9%, inside the 5% limit. There the bcs
rppd raises ``ibias_cp`` to 10.9 uA on slow transistors, which is the likely cause.

Open items
----------

The ten-cycle transistor loop (see the loop's description) has not been run again since the dummy-node
buffer and the hold drivers went in, so the loop's first correction after a hold is shown only by
the hold-path bench and the first-correction study.

The model's filter takes both drivers as switches of their fitted small-signal resistance to an
ideal ``vref_mid``. The circuit first slews C1 at up to about 10 mA, so after a large retarget the
model's preset runs a few nanoseconds ahead of the circuit's, which still ends within 3 mV of
``vref_mid``. The model was not run with the new fit here.

The drivers' inner nodes carry no wire estimate, because the model's filter fit accepts capacitors
only on C1's node, ``vctrl`` and ``vtune`` and stops on any other. Their own gate capacitance runs
from about 20 fF (the ``vctrl`` driver's mirror nodes) to 0.5 pF. In a trial deck of the filter and
the bias at ss, 10 fF on each of ten inner nodes moved the end-of-hold errors by under 0.1 mV.

The drivers' offsets under mismatch were not run. Their input pairs are 84 um and 16 um wide at
0.2 um, so a few millivolts of random offset are to be expected on top of the figures above.

The drivers draw about 6 mA while ``hold`` is high, through the whole band search of about 22 us.

The model's filter fit (``filter_parts`` in ``model/fit.py``) takes R1 as the one resistor from
``vctrl`` and C1 as the capacitor on its far end. With R1 in two halves it stops with "XC1 sits on
zero, which is no filter node", so the model bench and the model part of the loop bench stop until
the fit follows R1 from ``vctrl`` through ``r1mid`` to C1's node and keeps the half next to C1 for
the boost. ``r1mid`` carries no wire estimate for the same reason, and its own device capacitance
is far larger.

The boost switch was run in the filter with the bias and the held pumps only. No closed-loop run
on transistors has used it, because the settling, loop and ripple decks run the lag-domain logic
alone, do no retarget and tie ``boost`` low.

The switch and its dummies under mismatch were not run. Their charge cancels only as far as the
pairs match.

With the switch in the cell, even with ``boost`` low, the settling bench locks about 100 ns later
at tt and ss than before the switch. On the tree of that run the switch acted through the
capacitance that it and its dummies add to C1 (see Settling with the switch under Results). A
narrower switch (140 um, 113 ohm at ss, -40 °C and 1.14 V) did not restore the lock time at tt, did
not settle at ss and locked 200 ns later at ff, so the 200 um cell stays. On the later tree the
filter without the switch, and the 200 um cell with C1 trimmed, have the same slow tail at tt in
hand runs. At ss the error ends 10 to 20 ps above zero with either cell, close to the window's edge.

Design failures
---------------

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
   * - The PFD of the first cut held 78 MOS, 312 in the four, which kept the loop and ripple decks over their CPU budgets.
     - Two lockout latches, a copy of each input gate and a five-input AOI.
     - The lean PFD sets each NAND latch with an edge pulse, which needs no lockout latch (50 MOS). A design of about 30 MOS would need dynamic nodes. On ``bench/pfd_widths.sp`` at tt the deck's time per step fell from 16.1 to 11.0 ms with the pump unchanged (10,476 steps each, 168 s against 116 s, run one after the other on the shared machine).
   * - The first lean PFD never set its latches.
     - A set pulse of about 50 ps (pulse inverter 0.3/0.5 um) is shorter than the latch's two gate delays.
     - The pulse inverter's nMOS is 0.3/1.4 um, for a pulse of about 100 ps.
   * - With the up outputs through inverters and the dn outputs taken straight from the latch, the balance moved by about 100 ps and the shortest dn pulse was 360 ps.
     - Unequal output paths and a heavily loaded latch on the dn side.
     - Both sides are the same, each with two output inverters.
   * - With ``rstb`` both cutting the set pulses and clearing the latches, the slope of up minus dn within 100 ps of balance was 1.29 at tt, and 1.65 to 1.93 with a faster AOI.
     - The late side's set pulse was still pending when its latch was cleared, so the two sides ended at different times.
     - ``rstd``, two inverters later, clears the latches after ``rstb`` has cut both pulses.
   * - Cutting the set pulses with ``rstd`` instead gave a dead zone at ff (shortest overlap 0 ps).
     - The late side's pulse outlived the reset and set the latch again.
     - The pulses are cut by ``rstb``.
   * - With a strong AOI (1.5 um devices) the slope near balance was 1.23 to 1.38 and the largest departure from the line 22 to 39 ps.
     - The cut reached the late side before its latch had settled.
     - AOI pull-down of 2 um at 0.13 um against latch gates of 1.5 um: 1.11 to 1.16 and 8 to 16 ps at tt, ss and ff. A weaker AOI (1.2 um) gave 1.05 to 1.07 with a reset of 198 to 283 ps.
   * - Latch gates of 1.5 um with a 1.0 um pulse inverter did not set at ff.
     - The pulse was shorter than the heavier latch needed.
     - The 1.4 um pulse inverter.
   * - Outputs through equal inverters from the two latch nodes crossed 40 to 60 ps apart.
     - The latch's second node switches one gate after the first.
     - Strong pMOS and weak nMOS in the output inverters: 2 to 26 ps over the five corners run, the switch that turns on leading.
   * - In the first transistor loop ``vctrl`` fell about 45 mV at each of the first reference edges although the reference led. With the dummy node held at 0.04 V for the operating point and the first edge 5 ns later, ``bench/first_edge.sp`` gave -21.7 mV where a start from the operating point gave +14.1 mV.
     - Nothing drove the dummy node: the amplifier trimmed the up current against it and it recovered at about 7 mV/ns. Each switch turning towards ``vctrl`` shared its cascode node's charge from the dummy node's voltage. The loop run had taken the pump's nets from a state before the bias ran.
     - A class A buffer drives the dummy node to ``vctrl``, the trim works on a fifth, replica element, and every deck starts the pump from its operating point. The loop bench's starting state should take the pump's nets from the operating point as well.
   * - The first buffer stood 30 mV above ``vctrl`` at 0.3 V and 28 mV below at 0.9 V (tt).
     - The output mirrors' drain voltages move across the window while their diodes' do not.
     - A slow offset null injects a trim current into the pull-up diode. The gap is within 10 mV over the window at tt.
   * - With the dummy node held at 0.04 V for the operating point, it rose to 1.06 V after the start and stayed 450 mV above ``vctrl`` for 30 ns.
     - The offset null integrated the held gap to its rail and then pulled the pull-up diode to 0.31 V.
     - The injection runs through a 16 uA sink on ``ng0``. The same start now leaves the dummy node about 55 mV high.
   * - At ss, code 3 and 0.85 V the dummy node stood 26 mV below ``vctrl``.
     - The pull-up mirror ran out of drain room at 0.29 V.
     - The p mirrors of the buffer have 0.35 um channels (10 mV at 0.85 V).
   * - The static power of the pump rose from 0.18 mW to 0.54 mW at tt, code 1.
     - The buffer's class A output and the offset null's standing current.
     - 16 uA a code step in the tail and 6 uA of standing current: 0.497 mW, within the 0.5 mW budget.
   * - The 20 ns retarget hold leaves ``vctrl`` 235, 207 and 261 mV below the window's centre at tt, ss and ff when the filter starts at 0.35 V (first recorded attempt at the proposed 10 mV, with the switches tying both capacitor nodes to ``vref_mid``).
     - ``vref_mid`` sources about 60 uA, and C1 needs about 1.2 mA to move 0.25 V in 20 ns.
     - Two hold drivers in the filter, each a unity-gain OTA enabled by ``hold`` with its output pair on its own node (see Loop filter). The hold now ends within 2.7 mV at tt, ss and ff.
   * - C1's switch, a transmission gate of 40 um nMOS and 80 um pMOS, read 143.8 ohm at ss in the model's fit, so Ron times C1 was 14.9 ns.
     - At ss (125 °C, 1.14 V) the gate drive at mid window is only about 0.57 V on either half.
     - The C1 driver replaces the gate. Its output resistance is 24.1 ohm at ss (2.5 ns with C1).
   * - The first drivers, sized by hand and tried on the filter with the bias alone, left the ``vctrl`` driver 19 mV off at tt.
     - The mirrors of that driver mixed 1 um and 5 um fingers, and the narrow fingers have a higher threshold.
     - Every mirror pair has equal finger widths.
   * - With a 0.5 mA tail and mirrors of 15 the C1 driver was still 4 mV off at the end of the hold at ss from the top of the window.
     - 28 mS of transconductance at ss gives a settling time constant of 3.6 ns on 103 pF.
     - A 0.7 mA tail and an 84 um input pair, 42 mS at ss in the same trial.
   * - C1's node stepped by 6 mV at the release of the hold at tt.
     - The 1 um clamps released the large pMOS output more slowly than the nMOS output, so the pull-up ran alone for a moment.
     - 8 um pMOS clamps against a 2 um nMOS clamp. The step is now under 3 mV.
   * - The stronger clamps kicked ``vref_mid`` by up to 137 mV for a few nanoseconds. A 2 pF MIM on ``vref_mid`` cut the kick to about 10 mV, but the buffer then rang for some 30 ns (6 mV, 9 ns period at ss).
     - The input gates of the drivers couple the tail and load nodes into ``vref_mid``, which has only its own wire capacitance.
     - No capacitor was added. The kick ends before the drivers have slewed, and ``vref_mid`` ends every hold within 0.5 mV.
   * - The released C1 driver drew 2.1 to 3.0 uA out of C1's node at ff, 125 °C and 1.14 V, with outputs of 0.2 um length.
     - The leakage of the output nMOS grows with its gate area, while the pMOS leaks less as it gets longer.
     - Output nMOS of 80 um by 0.13 um, output pMOS of 225 um by 0.2 um. See Crossings for the figure.
   * - Shortening the output nMOS left C1's node 4.4 mV above ``vref_mid`` at tt (30 mV while a slip had the pull-down mirrors at 10 against 15).
     - The short nMOS mirror's output runs at a different drain voltage than its diode.
     - The pull-down mirrors twice, 2 times and then 8 times with 16 fingers against the 15 of the pull-up.
   * - A transmission gate of 40 um nMOS and 40 um pMOS read 857 ohm at ``vdd``/2 at ss, -40 °C and 1.14 V, and one of 200 um each 172 ohm (a trial deck of the two devices alone).
     - At mid window neither half has much gate drive from 1.14 V at -40 °C, and the pMOS's well on ``vdd`` raises its threshold further.
     - 200 um each, with the pMOS well on C1's node: 80 ohm in the same trial, 79 ohm in the cell.
   * - With the switch in the cell and ``boost`` low, the settling run locked 100 ns later at tt and ss (552.9 and 777.9 ns against 452.5 and 675.9).
     - The switch and its dummies add about 1 pF to C1, and 1 pF on C1's node alone gave the same tail in a hand run. The time error sits just outside the lock window for some 300 ns after the undershoot, so a change of 1% in C1 can move its entry into the window.
     - Not fixed. A 140 um switch with 70 um dummies gave 552.1 ns at tt, did not settle at ss and gave 802.8 ns at ff (see Settling with the switch).
   * - Without dummies the switch moved ``vctrl`` by +0.94 mV at boost off from 0.85 V at tt (+0.24 mV from 0.6 V, -0.35 mV from 0.35 V), which is some 600 ppm of the ring's frequency at 0.85 V.
     - The channel charge of the half that conducts most, the pMOS at the top of the window and the nMOS at the bottom, goes into the filter at boost off and comes out of it at boost on.
     - Dummies of the switch's width, on while it is off.
   * - With every dummy on C1's node the net step fell under 0.03 mV, but ``vctrl`` still moved by up to 4.3 mV and 50 mV ns while the gates ramped (tt).
     - The switch gives part of its charge to ``r1mid``, which reaches ``vctrl`` before C1, and the gate ramps differed: the 0.6 um nMOS pull-downs ramped about 1.45 times as fast as the 2 um pMOS pull-ups.
     - 3 um pull-ups, so both gates ramp together, and half the dummies on ``r1mid``.

Attempts at the boost switch's effect on ``vctrl``, all at tt (schematic), with the worst of the
three starts. Attempt 1 was the boost deck run by hand with ``boost`` high from 10 to 110 ns and
read 59 ns after boost off. The others are ``python3 -m bench.hold_path boost --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Switch
     - Net step (mV)
     - Excursion (mV)
     - Area (mV ns)
   * - 1
     - No dummies
     - +0.94
     - +4.65
     - not read
   * - 2
     - Dummies all on C1's node, pull-ups of 2 um
     - 0.024
     - 4.27
     - 50.5
   * - 3
     - Half the dummies on ``r1mid``, pull-ups of 2 um
     - 0.037
     - 6.60
     - 90.5
   * - 4
     - Dummies all on C1's node, pull-ups of 3 um
     - 0.011
     - 2.57
     - 48.8
   * - 5
     - Half the dummies on ``r1mid``, pull-ups of 3 um (the cell)
     - 0.029
     - 1.43
     - 18.4
   * - 6
     - The same at 140 um with 70 um dummies, not kept
     - 0.028
     - 1.41
     - 17.1

Not run
-------

No mismatch samples were run, so the rows of the pump bench under mismatch (``pumps.*``) have no
figures from this block yet, and the hold drivers' offsets under mismatch were not run either.
Noise (.noise) was not run. The spur bench was not run at the crossings, and the PFD bench was not
run with the passives against the transistors. The first-correction study was run at ss and ff for two of its three starts only. The
model and the ten-cycle transistor loop were not run with the hold drivers, nor with R1 in two
halves and the boost switch, and neither were the spur bench and the ripple bench. The
first-correction study and the dummy-node study were not run again after the boost switch went in.
On the later tree of attempt 2 the 200 um cell was not run through the settling bench. Its ss deck
was run by hand on it (778.3 ns), and tt and ff were not. Nothing here is extracted.
