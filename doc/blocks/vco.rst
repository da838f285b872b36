Oscillator
==========

The oscillator is a four-stage differential CML ring of npn13G2 transistors on the 1.8 V rail.
It is tuned by the share of each stage's tail current that flows in a cross-coupled latch pair,
and its range is split into eight bands by graded MIM capacitors that are switched at their
ground side. The V-to-I converter turns ``vtune`` into that current split, and a static decoder
turns ``band[2:0]`` into the switch controls. The cells are ``ring_stage``, ``vtoi`` and
``band_decoder`` (xschem), joined in ``spice/vco.spice``.

Ring stage
----------

Each stage has two pairs that share two 680 ohm rppd loads. The main pair is driven by the
previous stage and the latch pair by the stage's own outputs. The total tail current is about
0.75 mA at the typical corner and does not move with ``vtune``, so the single-ended swing stays
between 0.33 and 0.46 V over the bands at tt. A larger latch share holds the outputs in their old state
for longer and slows the stage. As ``vtune`` rises from 0.3 V to 0.9 V the latch share falls from
about 29% to 17% of the tail, and the frequency rises by 31% in band 0 and 20% in band 7 at tt.
Both tails are cascoded nMOS mirrors referenced to ``vss``, which keeps the ripple on ``vddh``
off the tail currents.

The ring is closed with one inversion. ``outp``/``outn`` come from stage 4 and ``outq``/``outqb``
from stage 2, so Q leads I by a quarter period. The divider and the phase selector load I, and the
output buffer loads Q. Every output carries a 15 fF wire estimate (``cap_cpara``) in the cell.

Bands
-----

The bands are set by seven units that a thermometer code switches on in turn: band 7 has none and
band 0 has all seven. Every stage holds four slots, each a MIM capacitor from each output to an
nMOS switch to ``vss`` (17, 23, 32 and 44 fF, switch width 0.1 um per fF). The odd units use
the slots of stages 2 and 4 and the even units those of stages 1 and 3. Unit 1 and unit 2 both
use slot 1, unit 3 and unit 4 slot 2, and so on, and the spare slot 4 of stages 1 and 3 stays off.
This takes 32 switches where one unit on every output would take 56, which matters for the
CPU time of the transistor loop run.

Stages 2 and 4 carry the I and Q loads, and a slot there moves the frequency less than the same
slot on stage 1 or 3. The steps therefore alternate between about 1.12 and 1.18. The slot sizes
were solved from the measured increments of the band table so that the smallest overlap of
adjacent bands stays far above 8% at every corner.

The switches are thin-oxide nMOS driven from ``vdd``. An off switch leaves the bottom plate
floating near ``vss``, where it swings by about 0.2 V with the output. A switch between the two
bottom plates of a stage would need half as many devices, but its plates have no DC path and gate
leakage charges them to about 1.1 V, so the switch never turns on.

Band decoder
------------

Unit *i* (1 to 7) is on when the band is at most 7 - *i*. The decoder is static CMOS on ``vdd``
with 34 transistors: a NAND3, a NAND2, an OAI21, an inverter, an AOI21, a NOR2 and a NOR3.

V-to-I converter
----------------

``vmid`` = ``vdd``/2 is made by two rppd resistors and filtered by 1.9 pF. It is the centre of the
control window (0.3 V to ``vdd`` - 0.3 V) at every supply. An amplifier forces ``vmid`` across a
21.4 kohm rppd resistor, so the reference current is ``vdd``/(2 R). It is flat over temperature
and follows 1/R of rppd, as do the loads, so the swing I R does not move with the resistor corner.
The PTAT ``ibias_ring`` only biases the amplifier. A pMOS mirror on ``vddh`` (L = 2 um, gate held
to ``vddh`` by 1 pF) feeds a steering pair. Side A (gate ``vmid``, 8 units) carries the main share
and side B (gate ``vtune``, 2 units) the latch share, and a 33 kohm rppd between the two sources
sets the gain. The main share enters the pair rather than a mirror of its own, because a pMOS from
``vddh`` into the 0.45 V reference node would see 1.44 V at 1.89 V. Diode-connected nMOS
references at 1/6 of a stage tail set ``vmain`` and ``vlatch``. The cascode gate ``vcas`` is a
diode at the tail's current density plus 0.4 V across 28.5 kohm.

Every thin-oxide device stays within 1.32 V between its terminals at 1.89 V. The steering pair
and the amplifier pair have their bulks tied to their own sources for that reason. At the ff
operating point, with ``vtune`` at either end of the window, the largest such voltage is 1.26 V
(a switch gate at ``vdd``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - ``vtune``
     - in
     - Control voltage, 0.3 V to ``vdd`` - 0.3 V. Frequency rises with it. About 0.1 pF of gate load.
   * - ``band0`` ``band1`` ``band2``
     - in
     - Band, CMOS on ``vdd``. Band 7 is the fastest.
   * - ``ibias_ring``
     - in
     - 20 uA PTAT sourced into the pin, sunk by a diode-connected nMOS.
   * - ``outp`` ``outn``
     - out
     - I phase, CML pair from stage 4.
   * - ``outq`` ``outqb``
     - out
     - Q phase, CML pair from stage 2, a quarter period ahead of I.
   * - ``vddh``
     - supply
     - 1.8 V: ring, V-to-I.
   * - ``vdd``
     - supply
     - 1.2 V: decoder and the ``vmid`` divider.
   * - ``vss``
     - ground
     -

The subcircuit's port order is ``vtune band0 band1 band2 ibias_ring outp outn outq outqb vddh vdd vss``.
The rppd bodies sit on the global net ``sub!``, which a deck must declare with ``.global sub!`` and
tie to ground.

Testbench
---------

``python3 -m bench.osc --corner CORNER`` runs two decks and prints the figures. ``bench/osc.sp``
steps through the eight bands at 0.3 V, ``vdd``/2 and ``vdd`` - 0.3 V, 6.5 ns a point with the first
2.5 ns left for settling, and the script takes the frequency from the rising zero crossings of
``outp`` - ``outn``. ``vtune`` is driven through 5 kohm and the band bits through 50 ohm with 100 ps
edges. The ring drives its real next stages from ``bench/osc_loads.spice``, which every oscillator
deck and the loop's ring-alone deck include: the divider's two CML cells with their level shifters
(dividing by two), the phase selector on I, and the output buffer with its 100 fF tile load on Q.
Each takes a 20 uA PTAT line as in the top. The divider's CMOS cells are left out, because their
latches under a static clock give the operating point no unique solution, and the ring sees them
only through the clock level shifter. The loads have their own supply, so ``power_mw`` is the
oscillator's alone. ``bench/osc_supply.sp`` puts a 20 mV, 10 MHz sine on
``vddh`` at the band and control voltage that give 2.43 GHz (FCW 24.3) and fits the frequency of
every cycle to a sine and a drift. ``bench.osc.tune`` and ``bench.osc.kick_ic`` serve the loop
bench. A ring started with an ``.ic`` on a stage makes the operating point fail, so every deck
starts the ring with a 200 uA, 300 ps current pulse into stage 1.

Results
-------

Every figure below is from the schematic (transistors with estimated wire loads), from
``python3 -m bench.osc`` at the named corner. The frequencies are from ``bench/osc.sp`` and the
supply gain from ``bench/osc_supply.sp``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 at 0.3 V (GHz)
     - 1.330
     - 1.086
     - 1.653
     - at most 1.8 (range_low)
   * - Highest frequency, band 7 at ``vdd`` - 0.3 V (GHz)
     - 4.404
     - 3.268
     - 5.834
     - at least 3.0 (range_high)
   * - Smallest overlap of adjacent bands (%)
     - 38.1
     - 24.4
     - 43.9
     - at least 8 (band_overlap)
   * - Largest step between band centres
     - 1.183
     - 1.169
     - 1.194
     -
   * - Gain per unit of frequency, lowest and highest band (1/V)
     - 0.307, 0.456
     - 0.285, 0.416
     - 0.310, 0.477
     - at least 0.26 at ss
   * - Single-ended swing, I and Q, all bands (mV)
     - 329 to 460
     - 314 to 425
     - 342 to 494
     - 300 to 450
   * - Power from ``vddh`` and ``vdd``, worst point of the table (mW)
     - 6.05
     - 4.88
     - 7.49
     - 7.0 at tt
   * - Supply gain at 2.43 GHz, 10 MHz on ``vddh`` (MHz/V)
     - 30.3 (band 3)
     - 101.8 (band 5)
     - 105.9 (band 1)
     - under 50

The band table at tt (GHz, at 0.3 V, ``vdd``/2 and ``vdd`` - 0.3 V):

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Band
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - 0
     - 1.330
     - 1.528
     - 1.749
   * - 1
     - 1.569
     - 1.781
     - 2.028
   * - 2
     - 1.853
     - 2.107
     - 2.401
   * - 3
     - 2.157
     - 2.431
     - 2.747
   * - 4
     - 2.518
     - 2.844
     - 3.207
   * - 5
     - 2.873
     - 3.210
     - 3.574
   * - 6
     - 3.302
     - 3.677
     - 4.081
   * - 7
     - 3.663
     - 4.024
     - 4.404

The crossings were run once by hand with ``--no-supply`` (``bench/osc.sp`` only, schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C, 1.14 V and 1.71 V
     - ff, 125 C, 1.14 V and 1.71 V
   * - Lowest and highest frequency (GHz)
     - 1.053, 3.733
     - 1.700, 4.900
   * - Smallest overlap (%)
     - 43.9
     - 19.2
   * - Gain per unit of frequency, lowest and highest band (1/V)
     - 0.385, 0.563
     - 0.257, 0.398
   * - Single-ended swing (mV)
     - 294 to 424
     - 327 to 444
   * - Power (mW)
     - 4.81
     - 6.05

Both crossings cover 1.8 to 3.0 GHz with overlapping bands. The gain of band 7 falls just below
0.26 per volt at ff, 125 C and low supply, and the swing just below 300 mV at ss and -40 C.

The swing is above 450 mV on Q (stage 2, the lighter load) in the lower bands at tt and ff, and
I stays within 328 to 461 mV. The supply gain meets its target at tt only (see the open items).
One step of the oscillator alone costs about 4.7 ms of CPU time at a 4 ps step (39,000 steps in
185 s at tt), with about 3.6 Newton iterations a step.

Design notes
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first ring deck stopped on a singular matrix.
     - The rppd body net ``sub!`` is local to each subcircuit unless it is declared global.
     - Every deck declares ``.global sub!`` and ties it to ground.
   * - With the PTAT bias as the tail, the swing ran from 0.30 V at ff to 0.56 V at ss.
     - PTAT current times an rppd load follows both temperature and the resistor corner.
     - The V-to-I makes its reference from ``vdd``/2 across an rppd resistor.
   * - Switches between the two bottom plates of a stage never turned on.
     - The plates have no DC path, and gate leakage charged them to 1.1 V.
     - Ground-side switches, with units shared by pairs of stages to keep the count at 32.
   * - 56 switches and 34 decoder devices made the ring cost about 6 ms a time step.
     - The PSP switch devices dominate the evaluation time.
     - Units on two stages each, 32 switches.
   * - The main tail carried 16% less than its mirror ratio.
     - The tail's drain sat 0.3 V above ground.
     - The cascode gate was raised by 0.1 V.
   * - The swing was 0.21 to 0.28 V.
     - 0.59 mA into 560 ohm, with incomplete settling at the top bands.
     - 0.75 mA into 680 ohm.
   * - The first band table had alternating steps up to 1.18 and did not reach 3.0 GHz at ss.
     - A slot on the loaded stages 2 and 4 moves the frequency less.
     - Slot sizes solved from the measured increments, odd units on the loaded stages.
   * - A pMOS mirror output would see 1.44 V at ``vddh`` = 1.89 V.
     - Its drain was the 0.45 V main reference node.
     - The main share flows through side A of the steering pair.
   * - Frequency settled over about 5 ns after a ``vtune`` step, spoiling the table.
     - The reference diodes drove the gates of four tails at 1/10 of their current.
     - References at 1/6 of a tail, and 2.5 ns of settling in each step.
   * - The operating point failed with an ``.ic`` on stage 1.
     - The latch pairs make the forced point hard to reach.
     - A current pulse starts the ring instead.
   * - The bench read band 3 at 0.59 V as 2.43 GHz, and the loop ran the ring at 3.00 GHz there.
     - The bench's load models (an HBT pair of 400 uA, two 200 uA followers and 40 fF on I) were
       heavier than the divider, selector and buffer.
     - The decks load the ring with the blocks themselves (``bench/osc_loads.spice``). With them the
       bench reads 3.0045 GHz and the whole deck in place 3.0009 GHz at tt (see Results).

What was not run
----------------

The ring has not been drawn, so every figure is from the schematic, and an extracted ring can
run well below these frequencies. No mismatch run, no .noise run and no phase-noise estimate was
made for the oscillator, and its gain from ``vdd`` was not measured. Start-up was checked only
with the kick pulse of the benches, not with supply ramps. The settling of the frequency after a
``vtune`` step (a few ns, set by the reference lines) was seen in the stepped sweep but is not
reported as a figure. The crossing of passives against transistors (one process corner with the
other's resistor and capacitor corners) was not run, because the runner takes whole corners.

Open items
----------

The supply gain at 2.43 GHz is 101.8 MHz/V at ss and 105.9 MHz/V at ff against the architecture's
50 MHz/V, which the ripple row depends on. One design has been tried (cascoded tails referenced to
``vss`` and the mirror gate held to ``vddh``). The V-to-I is not the cause: with the V-to-I on a
clean supply, the ring alone moves by the same amount in a static test (-178 MHz/V at ff in band 1
without loads, +300 MHz/V at tt in band 7). Moving the HBT substrate terminals with the supply
changes that by less than 10%. The sign differs between band 1 and band 7, so the cause is in the
ring core and depends on the band load. It has not been found yet.

The Q swing is above the 450 mV of the CML interface in the lower bands at tt and ff.
