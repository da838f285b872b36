Multi-modulus divider
=====================

The divider counts 16 + 8·``ratio3`` + 4·``ratio2`` + 2·``ratio1`` + ``ratio0`` periods of the ring
(16 to 31) for every rising edge of ``modp``. It is a chain of four Vaucher 2/3 cells. The first two
are CML on ``vddh`` and see the ring (up to 3.0 GHz) and half the ring. The last two are dynamic
C²MOS on ``vdd`` and see a quarter and an eighth of the ring. Level shifters pass the clock down from
cell 2 to cell 3, pass the modulus signals up from cell 3 to cell 2, and bring ``ratio0`` and
``ratio1`` into the CML cells. The cells are ``div23_cml``, ``div23_cmos``, ``ls_cml2cmos`` and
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

The early copy exists because the logic writes the ratio 1 to 3 ring periods after ``modp`` rises,
and the change must act on the cycle that ends at the next rising edge. A cell samples its ratio bit
close to its own modulus pulse, and the first cell's own modulus output rises less than one ring
period before cell 1 samples ``ratio0``, so a ratio written after it can only act one cycle later.
The early copy starts from cell 4's modulus output, which leads by about ten ring periods. Cell 3
latches it with its master output while its clock is low, and cells 2 and 1 retime it exactly as
they retime the modulus signal (d = xin and fo, open while the cell's clock is low). The copy
reaches ``modp`` 4 ring periods before the first cell's own modulus pulse. In a latch-level model of
the chain with random latch and shifter delays (a design script that is not kept), every ratio bit is then sampled 4.5 ring periods or
more after ``modp`` rises, which leaves 1.5 periods for a change made 3 periods after it. The
transistor sequence run below changes the ratio 3.0 periods after ``modp`` at the slow corner. In
cell 4 the early-copy input is tied low and the latch stays idle.

CML latch
---------

Two ``vbe`` and a tail do not fit in 1.71 V, so every latch has one level of npn13G2 transistors.
The data pair and the cross-coupled hold pair have separate emitter nodes, and a thin-oxide nMOS
switch under each steers the tail current between them. The switches are driven by the cell's
clock shifted down one ``vbe`` by two emitter followers (about 0.7 to 1.0 V), and their common
source sits on an nMOS mirror of ``ibias``. The data stage of a gated latch is an emitter-coupled
NOR: two transistors in parallel on one side against a reference transistor on the other. AND
functions take the complement inputs, which every CML signal carries. The reference ``vref`` is the
common mode of the cell's own ``fo`` pair, taken through two 30 kohm resistors and held by a
150 fF MIM capacitor to ``vddh``, so it sits half a swing below ``vddh`` at every corner and
temperature.

The prescaler latches and the early-copy latch run at 150 uA with 2.4 kohm loads; the end-of-cycle
latches have a full clock period to settle and run at 80 uA with 4.5 kohm loads. The swing is
0.36 V at the typical corner. The tails are mirrors of the 20 uA PTAT ``ibias``, so the swing
follows the PTAT current and the rppd corner (see Results).

The early-copy latch of cell 1 drives ``modp``/``modn`` directly, so ``modp`` high is ``vddh`` and
its low level is one swing below.

Level shifters
--------------

``ls_cmos2cml`` turns a CMOS level into one single-ended CML level for a NOR input. An npn pair has
its bases at the input and at its local complement (0 and ``vdd``), a 40 uA mirror tail, and a
9 kohm load on the side of the true input, so ``outn`` is the complement of the input with the same
swing as the latches. It carries ``ratio0``, ``ratio1``, cell 3's modulus output and cell 3's early
copy.

``ls_cml2cmos`` makes the clock of cell 3 from cell 2's ``fo`` pair. Two emitter followers shift the
pair to about 0.8 V, a thin-oxide nMOS pair with a pMOS mirror on ``vdd`` amplifies it, and two
inverters restore full levels.

The path from cell 2's ``fo`` through ``ls_cml2cmos``, the end-of-cycle latch of cell 3 and
``ls_cmos2cml`` back to cell 2 must settle within one period of cell 2's clock (two ring periods),
because cell 2 masks its modulus input only while its own ``fo`` is low.

Ports
-----

=========== ====== =====================================================================
Port        Dir    Description
=========== ====== =====================================================================
clkp, clkn  in     ring clock, CML (common mode ``vddh`` - 0.1 to ``vddh`` - 0.3 V)
ratio0..3   in     ratio bits, CMOS on ``vdd``; ratio = 16 + 8·ratio3 + 4·ratio2 + 2·ratio1 + ratio0
modp, modn  out    early modulus output, CML on ``vddh``
div16       out    cell 4 output, CMOS on ``vdd``, one period a division cycle
ibias       in     20 uA PTAT sourced into the pin, sunk by two diode-connected nMOS (about 0.46 V)
vddh        supply 1.8 V, CML cells and level shifters
vdd         supply 1.2 V, CMOS cells and level shifters
vss         supply ground
=========== ====== =====================================================================

The subcircuit is ``mmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd vss``.

Timing of modp
--------------

``modp`` - ``modn`` rises, and one ring period later falls, a fixed delay after a falling edge of
``clkp`` - ``clkn``, because the early-copy latch of cell 1 is open while ``clkp`` is low. The delay
and width below are measured from that falling crossing to the zero crossing of ``modp`` - ``modn``.
The first rising edge of ``clkp`` after ``modp`` rises comes half a period after the falling edge
that launched it, so a flop that samples on that edge has half a period less the delay as setup
time (25 ps at ss and 3.0 GHz); the rising edge one period later leaves 1.5 periods less the delay.

Results
-------

All figures are from the schematic with estimated wire loads (``cap_cpara``), run by
``python3 -m bench.mmd`` on ``bench/mmd.sp``. The testbench drives ``clkp``/``clkn`` from an npn13G2 pair
with 440 ohm rppd loads (0.35 V swing, common mode ``vddh`` - 0.18 V) fed by pulse sources through
50 ohm with 30 ps edges, loads ``modp``/``modn`` with an npn13G2 pair (Nx = 1, 0.3 mA tail) and 20 fF
each, loads ``div16`` with a kit inverter and drives the ratio pins through kit inverters. A lead and a
lag flop (XSPICE, bench only) retime ``modp`` on the rising clock edges, and a state machine steps the
ratio on the falling edge of lag, which puts the change 2.3 to 2.4 ring periods after ``modp`` rises
(3.0 periods with the extra delay of the sequence run). ``ibias`` is 17 uA at -40 °C, 20.6 uA at 27 °C
and 26 uA at 125 °C. The supplies ramp from zero in 1 ns and the first two division cycles are not
counted. The ratio runs step through 16 to 31 once, one ratio a cycle.

============================================ ========== ========== ========== =============================
Figure (schematic)                           tt         ss         ff         Run
============================================ ========== ========== ========== =============================
ratio errors, 16 to 31, 1.8 GHz              0 of 17    0 of 17    0 of 17    ``ratios --freq 1.8e9``
ratio errors, 16 to 31, 3.0 GHz              0 of 17    0 of 17    0 of 17    ``ratios --freq 3e9``
div16 period errors, both frequencies        0          0          0          same runs
sequence errors, 3.0 GHz, change at 3.0 T               0 of 26               ``sequence --tchange 250e-12``
highest frequency for ratio 16                          FMAX_SS               ``fmax``
highest frequency, bcs passives                         FMAX_SSBCS            ``fmax --passives bcs``
ratio 16 at 3.4 GHz                                                SPOT_FF34  ``spot --freq 3.4e9``
ratio 16 at 3.7 GHz                          SPOT_TT37                        ``spot --freq 3.7e9``
modp delay after clkp falls, 3.0 GHz (ps)    120        142        103        ``ratios --freq 3e9``
modp delay after clkp falls, 1.8 GHz (ps)    121        142        106        ``ratios --freq 1.8e9``
modp width, 3.0 GHz (ring periods)           0.97       0.95       0.98       ``ratios --freq 3e9``
modp single-ended swing, 1.8 GHz (mV)        347        455        272        ``ratios --freq 1.8e9``
power, 3.0 GHz (mW)                          3.03       3.40       2.79       ``ratios --freq 3e9``
power, 1.8 GHz (mW)                          3.00       3.39       2.75       ``ratios --freq 1.8e9``
highest tail-switch drain (V)                1.19       1.20       1.20       ``ratios --freq 3e9``
tail-switch drain to source, upper bound (V) 0.93       1.04       0.88       ``ratios --freq 3e9``
============================================ ========== ========== ========== =============================

The power is that of both rails of the divider alone (``vddh`` 1.61 mA and ``vdd`` 0.12 mA at tt and
3.0 GHz), against a budget of 4.0 mW at tt. Of the ``vddh`` current, each CML cell takes 0.71 mA and
the four CMOS-to-CML shifters 0.16 mA. The switch figures are taken after the bias has settled; the
drain-to-source bound is the highest drain less the lowest common source of the same latch.

CPU time
--------

One thread, with other simulations running on the same machine:

=============================================== ============ =========
Run                                             Ring periods CPU (s)
=============================================== ============ =========
``ratios``, one frequency, tt / ss / ff at 3 GHz 420         526 / 484 / 513
``ratios``, one frequency, tt / ss / ff at 1.8 GHz 420       487 / 533 / 795
``sequence`` at ss                              700          776
``fmax`` at ss, all steps                       CPU_FMAX     CPU_FMAX_S
``spot`` (ratio 16, seven cycles)               150          CPU_SPOT
=============================================== ============ =========

A run takes about 3.5 Newton iterations a time step and 1.7 to 2 ms of device evaluation an
iteration, so the divider costs roughly 6 to 7 ms a step of the loop run at 50 steps a ring period.
It holds 62 npn13G2, 131 thin-oxide MOS, 28 rppd, 2 MIM capacitors and 43 wire-load capacitors. The
two CMOS cells (72 MOS) and the two CML cells (36 MOS, 52 npn) take most of it.

Failures met
------------

================================================ ==================================================== ==========================================
Failure                                          Cause                                                Fix
================================================ ==================================================== ==========================================
Prescaler of a first CML latch pair divided      ``vref`` from a 9.5 kohm resistor moved by 100 mV    150 fF MIM capacitor on ``vref``, tail
by 3 at 4 GHz (ss)                               with the base charge of the reference transistors,   switches widened from 2 to 3-4 um
                                                 and 2 um switches left the tail node at 0.15 V
Ratio change acted one cycle late                The first cell samples ``ratio0`` within one ring    Early modulus copy from cell 4 through
(latch-level model)                              period after its own modulus output rises            a fifth latch in every cell
Operating point failed (NaN in the HBT           DC solution of the latches with ``ratio0`` = 1       Testbench supplies ramp from zero and the
self-heating) in the testbench                                                                        transient starts with ``uic``
Measures of internal node differences broke      ngspice makes a B source for each ``par()`` measure, ``.meas`` on single nodes and supply
the operating point and later failed             and it is not saved under ``.save``                  currents, arithmetic in ``bench/mmd.py``
Counts of 16, 20, 24 and 28 only (ratio0 and     ``ls_cml2cmos`` had its pair gates crossed, so cell  Gates uncrossed
ratio1 ignored)                                  3 ran on the inverted clock and cell 2 saw its
                                                 modulus input in the wrong phase
``vref`` 65 mV low at tt                         A 10 uA mirror for ``vref`` at 1.5 V drain ran 36%   ``vref`` taken as the common mode of
                                                 high against its diode                               ``fo`` through two 30 kohm resistors
================================================ ==================================================== ==========================================

What was not run
----------------

NOT_RUN
