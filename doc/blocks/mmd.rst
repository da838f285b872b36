Multi-modulus divider
=====================

The divider counts 16 + 8·``ratio3`` + 4·``ratio2`` + 2·``ratio1`` + ``ratio0`` ring periods (16 to
31) between rising edges of ``modp``. It is a chain of four Vaucher 2/3 cells. The first two are CML
on ``vddh`` and see the ring (up to 3.0 GHz) and half the ring. The last two are dynamic C²MOS on
``vdd`` and see a quarter and an eighth of the ring. Level shifters pass the clock down from cell 2
to cell 3, pass the modulus signals up from cell 3 to cell 2, and bring ``ratio0`` and ``ratio1``
into the CML cells. The cells are ``div23_cml``, ``div23_cmos``, ``ls_cml2cmos`` and
``ls_cmos2cml`` (xschem), joined in ``spice/mmd.spice``.

Operation
---------

Each 2/3 cell divides its input clock by two, and once in every division cycle, when its modulus
input is active and its ratio bit is set, it swallows one more input period. The cell passes its
modulus input back to the previous cell retimed to its own input clock, so the swallows of the four
cells add 8, 4, 2 and 1 ring periods to a cycle of 16.

Every cell has five latches: the prescaler master and slave, the two end-of-cycle latches of the
Vaucher cell, and a fifth latch that carries an early copy of the modulus signal. In the CML cells
the ratio bit gates the second end-of-cycle latch (d = modout and p). In the CMOS cells it gates the
swallow at the prescaler master (d = nor(fo, sw and p)), which samples it half a cycle later.

The early copy is needed because the logic writes the ratio 1 to 3 ring periods after ``modp``
rises, and the change must act on the cycle that ends at the next rising edge. A cell samples its
ratio bit close to its own modulus pulse. The first cell's own modulus output rises less than one
ring period before cell 1 samples ``ratio0``, so a ratio written after that edge could only act one
cycle later. The early copy starts from cell 4's modulus output, which leads by about ten ring
periods. Cell 3 latches it with its master output while its clock is low, and cells 2 and 1 retime
it exactly as they retime the modulus signal (d = xin and fo, open while the cell's clock is low).
It reaches ``modp`` 4 ring periods before the first cell's own modulus pulse. In a latch-level model
of the chain with random latch and shifter delays (a design script that is not kept), every ratio
bit is then sampled 4.5 ring periods or more after ``modp`` rises, which leaves 1.5 periods for a
change made 3 periods after it. In cell 4 the early-copy input is tied low and the latch stays idle.

CML latch
---------

Two ``vbe`` and a tail do not fit in 1.71 V, so every latch has one level of npn13G2 transistors.
The data pair and the cross-coupled hold pair have separate emitter nodes, and a thin-oxide nMOS
switch under each steers the tail current between them. Two emitter followers shift the cell's
clock down one ``vbe`` to drive the switches (about 0.7 to 1.0 V), and the common source of the
switches sits on an nMOS mirror of ``ibias``. The data stage of a gated latch is an emitter-coupled
NOR, with two transistors in parallel on one side and a reference transistor on the other. AND
functions use the complement inputs, which every CML signal carries. The reference ``vref`` is the
common mode of the cell's own ``fo`` pair, taken through two 30 kohm resistors and held by a 150 fF
MIM capacitor to ``vddh``, so it sits half a swing below ``vddh`` at every corner.

The prescaler latches and the early-copy latch run at 150 uA with 2.4 kohm loads. The end-of-cycle
latches have a full clock period to settle and run at 80 uA with 4.5 kohm loads. The swing is 0.36 V
at the typical corner. The tails are mirrors of the 20 uA PTAT ``ibias``, so the swing follows the
PTAT current and the rppd corner. Cell 2 is the same cell as cell 1 and is faster than it needs to
be. The early-copy latch of cell 1 drives ``modp``/``modn`` directly.

Level shifters
--------------

``ls_cmos2cml`` turns a CMOS level into one single-ended CML level for a NOR input. An npn pair has
its bases at the input and at its local complement (0 and ``vdd``), a 40 uA mirror tail, and a
9 kohm load on the side of the true input. Its output ``outn`` is the complement of the input with
the swing of the latches. Four are used, for ``ratio0``, ``ratio1``, cell 3's modulus output and
cell 3's early copy.

``ls_cml2cmos`` makes the clock of cell 3 from cell 2's ``fo`` pair. Two emitter followers shift the
pair to about 0.8 V, a thin-oxide nMOS pair with a pMOS mirror on ``vdd`` amplifies it, and two
inverters restore full levels.

The loop from cell 2's ``fo`` through ``ls_cml2cmos``, the end-of-cycle latch of cell 3 and
``ls_cmos2cml`` back to cell 2 must settle within one period of cell 2's clock (two ring periods),
because cell 2 masks its modulus input only while its own ``fo`` is low.

Ports
-----

The subcircuit is ``mmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd vss``.

=========== ====== ==============================================================================
Port        Dir    Description
=========== ====== ==============================================================================
clkp, clkn  in     ring clock, CML (common mode ``vddh`` - 0.1 to ``vddh`` - 0.3 V)
ratio0..3   in     ratio bits, CMOS on ``vdd``
modp, modn  out    modulus output (the early copy), CML on ``vddh``
div16       out    output of cell 4, CMOS on ``vdd``, one period a division cycle
ibias       in     20 uA PTAT sourced into the pin, sunk by two diode-connected nMOS (about 0.46 V)
vddh        supply 1.8 V, CML cells and level shifters
vdd         supply 1.2 V, CMOS cells and level shifters
vss         supply ground
=========== ====== ==============================================================================

The decks reach the rppd bodies through ``sub!``, which xschem leaves local to each subcircuit, so a
deck must declare ``.global sub!`` and tie it to ground.

Timing of modp
--------------

``modp`` - ``modn`` rises, and one ring period later falls, a fixed delay after a falling edge of
``clkp`` - ``clkn``, because the early-copy latch of cell 1 is open while ``clkp`` is low. The delay
is measured from that falling crossing to the zero crossing of ``modp`` - ``modn``: 120 ps at tt,
142 ps at ss and 103 ps at ff, at 1.8 and 3.0 GHz alike. The width is 0.95 to 0.98 ring periods at
the zero crossing. The next rising edge of ``clkp`` comes half a period after the launching edge, so
a flop that samples ``modp`` on that edge has half a period less the delay as setup time (25 ps at ss
and 3.0 GHz). The rising edge one period later leaves 1.5 periods less the delay.

Results
-------

All figures come from the schematic with estimated wire loads (``cap_cpara``), run by
``python3 -m bench.mmd CHECK --corner C`` on ``bench/mmd.sp``. The testbench drives ``clkp``/``clkn``
from an npn13G2 pair with 440 ohm rppd loads (0.35 V swing, common mode ``vddh`` - 0.18 V), fed by
pulse sources through 50 ohm with 30 ps edges. It loads ``modp``/``modn`` with an npn13G2 pair (Nx =
1, 0.3 mA tail) and 20 fF each, loads ``div16`` with a kit inverter, and drives the ratio pins
through kit inverters. A lead and a lag flop (XSPICE, testbench only) retime ``modp`` on rising clock
edges, and a state machine steps the ratio on the falling edge of lag. The ratio then changes 2.3 to
2.4 ring periods after ``modp`` rises, or 3.0 periods with the extra delay of the sequence run.
``ibias`` is 17 uA at -40 °C, 20.6 uA at 27 °C and 26 uA at 125 °C. The supplies ramp from zero in
1 ns. The first two division cycles are not counted, and the last ``fmax`` runs also leave out the
first 20 ns, while the bias settles. A ``ratios`` run steps through 16 to 31 once,
one ratio a cycle, and compares every count of ``clkp`` periods between ``modp`` rising edges, and the
periods of ``div16``, with the ratio on the pins.

============================================== ======== ======== ======== ==============================
Figure (schematic)                             tt       ss       ff       Run
============================================== ======== ======== ======== ==============================
ratio errors, 16 to 31, 1.8 GHz                0 of 17  0 of 17  0 of 17  ``ratios --freq 1.8e9``
ratio errors, 16 to 31, 3.0 GHz                0 of 17  0 of 17  0 of 17  ``ratios --freq 3e9``
div16 period errors, 1.8 and 3.0 GHz           0        0        0        same runs
sequence errors, 3.0 GHz, change at 3.0 T               0 of 26           ``sequence --tchange 250e-12``
highest frequency for ratio 16 (GHz)                    4.34              ``fmax``
same with bcs passives (GHz)                            at least 4.19     ``fmax --passives bcs``
ratio 16 at 3.4 GHz                                              divides  ``spot --freq 3.4e9``
ratio 16 at 3.7 GHz                            divides                    ``spot --freq 3.7e9``
modp delay after clkp falls, 3.0 GHz (ps)      120      142      103      ``ratios --freq 3e9``
modp width, 3.0 GHz (ring periods)             0.97     0.95     0.98     ``ratios --freq 3e9``
modp single-ended swing, 1.8 GHz (mV)          347      455      272      ``ratios --freq 1.8e9``
power, 3.0 GHz (mW)                            3.03     3.40     2.79     ``ratios --freq 3e9``
power, 1.8 GHz (mW)                            3.00     3.39     2.75     ``ratios --freq 1.8e9``
highest tail-switch drain (V)                  1.19     1.20     1.20     ``ratios --freq 3e9``
tail-switch drain to source, upper bound (V)   0.93     1.04     0.88     ``ratios --freq 3e9``
============================================== ======== ======== ======== ==============================

The sequence is 16, 31, 16, 17, 30, 18, 29, 19, 28, 20, 27, 21, 26, 22, 25, 23, 24, 31, 31, 16, 16,
24, 17, 23, repeated. The ``fmax`` search steps up by 1 GHz from its start and then halves the bracket
to 100 MHz. Only a miscount makes a frequency fail: a count other than the ratio asked, a ``div16``
error or too few modulus edges. A run that stops or can't be read ends the search with an error.
The searches below were made when a run that did not finish still counted as a failure. At ss it
started from 3.9 GHz and failed at 4.4 GHz (one modulus edge in the run). A first search from 3.0 GHz stopped at 3.94 GHz
because start-up cycles were counted at 4.0 GHz. With bcs passives the runs at 4.25 and 5 GHz
stopped in the testbench's clock driver during the supply ramp and the search was not repeated, so
4.19 GHz is a lower bound. The driver tail now ramps with the supplies.

The power is that of both rails of the divider alone (``vddh`` 1.61 mA and ``vdd`` 0.12 mA at tt and
3.0 GHz), against a budget of 4.0 mW at tt. By design each CML cell takes 0.71 mA and the four
CMOS-to-CML shifters 0.16 mA of ``vddh``. The tail-switch figures are taken after the bias has
settled. The drain-to-source bound is the highest drain less the lowest common source of the same
latch.

CPU time
--------

One thread, with other simulations running on the same machine:

============================================ ============ ==================
Run                                          Ring periods CPU (s)
============================================ ============ ==================
``ratios`` at 3.0 GHz, tt / ss / ff          420          526 / 484 / 513
``ratios`` at 1.8 GHz, tt / ss / ff          420          487 / 533 / 795
``sequence`` at ss                           700          776
``fmax`` at ss from 3.9 GHz, six runs        150 each     1462
``fmax`` at ss with bcs passives, six runs   150 each     715
``spot`` (ratio 16, seven cycles)            150          130 to 230
============================================ ============ ==================

A run takes about 3.5 Newton iterations a time step and 1.7 to 2 ms of device evaluation an
iteration, so the divider adds roughly 6 to 7 ms to a step of the loop run. It holds 62 npn13G2,
131 thin-oxide MOS, 28 rppd, 2 MIM capacitors and 43 wire-load capacitors. The two CMOS cells
(72 MOS) and the two CML cells (36 MOS, 52 npn) take most of it.

Crossings
---------

The crossings were run once by hand with the ``spot`` run (ratio 16, seven cycles):

===================================================== ========= ==========================================
Crossing                                              Clock     Result (schematic)
===================================================== ========= ==========================================
fast and hot at low supply (ff, 125 °C, 1.14/1.71 V)  3.0 GHz   divides by 16, modp delay 106 ps, 3.77 mW
slow and cold (ss, -40 °C, 1.14/1.71 V)               3.0 GHz   fails, 2 of 9 counted cycles wrong
slow and cold (ss, -40 °C, 1.14/1.71 V)               1.8 GHz   fails, 1 of 8 counted cycles wrong
===================================================== ========= ==========================================

The slow and cold crossing fails because the tails run out of headroom. With ``vbe`` near 0.95 V the
clock followers put the switch gates at about 0.75 V, and the switches need most of that as
``vgs``. The common source of every latch sits at 0.09 to 0.13 V, the tail mirrors leave
saturation, and the ``vddh`` current falls to 1.12 mA. A trial with twice the switch width and
mirrors of 0.3 um length (not adopted) divides right there at 3.0 GHz, but its ``modp`` swing is only
230 mV. The fix planned is to bias the switch gates from a replica of switch and tail instead of one
``vbe`` below the clock. The case stays listed until it is mended.

Open items
----------

The single-ended swing of ``modp`` follows the PTAT tail current and the rppd corner. It is 272 mV
at ff and 455 mV at ss, against 300 to 450 mV for a CML driver. Any nominal swing spans 1.67 to 1
between those corners, more than the 1.5 to 1 of that window, as long as the tails are mirrors of
the PTAT ``ibias``. Only the nominal swing of 0.36 V was run. Receivers get at least 250 mV at ff up
to 3.0 GHz. At 3.4 GHz at ff the swing is 248 mV, because the edges no longer settle.

With ``ibias`` at zero, before the bias block starts, the tails carry no current. In that operating
point (``bench/mmd_unbiased.sp``, every switch of both CML cells) the emitter nodes on the thin-oxide
switches float to 1.27 to 1.76 V and the switch gates to 1.30 V at tt, 1.32 V at ss and 1.43 V at ff
and 125 °C, all against the bulk at ``vss``. The 1.32 V limit is therefore exceeded until the bias starts, although gate to drain and gate
to source stay below 0.7 V. A trickle path on every emitter node, or thick-oxide switches, would
mend it. This is open.

Not run: mismatch, the sequence at tt and ff, the sequence with the change 1 ring period after
``modp``, supply ripple, and a layout or extraction.

Failures met
------------

================================================ ==================================================== ==========================================
Failure                                          Cause                                                Fix
================================================ ==================================================== ==========================================
First CML toggle pair divided by 3 at 4 GHz      ``vref`` from a 9.5 kohm resistor moved by 100 mV    150 fF MIM capacitor on ``vref``, switches
(ss)                                             with the base charge of the reference transistors,   widened from 2 to 3 um
                                                 and the switches left the tail node at 0.15 V
Ratio change acted one cycle late                Cell 1 samples ``ratio0`` within one ring period     Early modulus copy from cell 4 through a
(latch-level model)                              after its own modulus output rises                   fifth latch in every cell
Operating point failed (NaN in the HBT           DC solution of the latches with ``ratio0`` = 1       Testbench supplies ramp from zero and the
self-heating)                                                                                         transient starts with ``uic``
Measures of node differences broke the           ngspice makes a B source for each ``par()`` measure, Measures on single nodes and supply
operating point, then failed under ``.save``     and it is not saved under ``.save``                  currents, arithmetic in ``bench/mmd.py``
Counts of 16, 20, 24 and 28 only                 ``ls_cml2cmos`` had its pair gates crossed, so cell  Gates uncrossed
                                                 3 ran on the inverted clock and cell 2 saw its
                                                 modulus input in the wrong phase
``vref`` 65 mV low at tt                         A 10 uA mirror for ``vref`` at 1.5 V drain ran 36%   ``vref`` taken as the common mode of
                                                 high against its diode                               ``fo`` through two 30 kohm resistors
Runs at 4.25 and 5 GHz stopped (timestep too     Ideal tail current forced into the clock driver      Driver and load tails ramp with the
small in the testbench driver)                   while its supply was still ramping                   supplies
``fmax`` run at 4.0 GHz (ss, bcs passives) with   Three start-up cycles while the bias settled after    Modulus edges in the first 20 ns are not
the ramped driver tail counted one error         the ramped driver tail, two were skipped             counted
Slow and cold crossing divides wrongly           Tail headroom, see Crossings                         open
Thin-oxide switches above 1.32 V to bulk         Emitter nodes float with no tail current             open
without ``ibias``
================================================ ==================================================== ==========================================
