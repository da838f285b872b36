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

Each stage has a main pair, driven by the previous stage, and a latch pair, driven by the stage's
own outputs. Both share two 680 ohm rppd loads. The total tail current is about 0.6 mA at the
typical corner and does not move with ``vtune``. A larger latch share holds the outputs in their
old state for longer and slows the stage. Both tails are cascoded nMOS mirrors referenced to
``vss``, which keeps most of the ripple on ``vddh`` off the tail currents. The HBTs are single-emitter
devices (Nx = 1), near their peak transit frequency at this current.

The ring is closed with one inversion. ``outp``/``outn`` come from stage 4 and ``outq``/``outqb``
from stage 2, so Q leads I by a quarter period. The divider and the phase selector load I, and the
output buffer loads Q. Every output carries a 15 fF wire estimate (``cap_cpara``) and a fixed
10 fF MIM capacitor to ``vss``.

Bands
-----

The bands are set by seven units that a thermometer code switches on in turn: band 7 has none and
band 0 has all seven. Every stage holds four slots, each a MIM capacitor from each output to an
nMOS switch to ``vss`` (25, 27, 32 and 40 fF, switch width 0.1 um per fF). The odd units use
the slots of stages 2 and 4 and the even units those of stages 1 and 3. Unit 1 and unit 2 both
use slot 1, unit 3 and unit 4 slot 2, and so on, and the spare slot 4 of stages 1 and 3 stays off.
This takes 32 switches where one unit on every output would take 56, which matters for the CPU
time of the transistor loop run. The slot sizes were solved from the measured band steps, which
alternate because stages 2 and 4 carry the I and Q loads.

The switches are thin-oxide nMOS driven from ``vdd``. An off switch leaves the bottom plate
floating near ``vss``, where it swings by about 0.2 V with the output.

Band decoder
------------

Unit *i* (1 to 7) is on when the band is at most 7 - *i*. The decoder is static CMOS on ``vdd``
with 34 transistors.

V-to-I converter
----------------

The converter takes its reference from two bias lines. The flat rail ``ibias_flat`` (1.25 uA, a
flat voltage across rppd in the bias block) is mirrored seven times, and the PTAT line
``ibias_ring`` (20 uA) is mirrored at 0.575, so the reference is 8.75 uA flat and 11.5 uA PTAT at
27 C (57% PTAT). The PTAT share raises the ring current with temperature, which offsets most of the ring's
slowing when hot. Both shares follow 1/R of rppd, as do the loads, so the swing does not move
with the resistor corner.

A pMOS mirror on ``vddh`` (L = 2 um, gate held to ``vddh`` by 8.1 pF) copies the reference into
the steering pair and into ``vmid``. ``vmid`` is the copy less a matched PTAT sink, so the flat
share alone flows in a 64 kohm rppd resistor and ``vmid`` is about 0.6 V at every corner and
supply. It is filtered by 8.1 pF. Side A of the steering pair (gate ``vmid``, 8 units) carries the
main share and side B (gate ``vtune``, 2 units) the latch share, and an 18 kohm rppd between the
two sources sets the gain. The main share enters the pair rather than a mirror of its own,
because a pMOS from ``vddh`` into the 0.45 V reference node would see 1.44 V at 1.89 V.
Diode-connected nMOS references at 1/6 of a stage tail set ``vmain`` and ``vlatch``. The cascode
gate ``vcas`` is a diode at the tail's current density plus a copy of the reference across
45.5 um of rppd.

No amplifier sets ``vmid``, and nothing in the converter is referred to ``vdd``. Every thin-oxide
device stays within 1.32 V between its terminals at 1.89 V. The steering pair has its bulks tied
to its own sources for that reason.

The two 8.1 pF capacitors (75 um by 75 um of MIM each) set most of the oscillator's gain from
``vddh``. At 10 MHz they hold the mirror's source-gate voltage and ``vmid``, so a volt of ripple
moves ``vmain`` and ``vlatch`` by about 8 mV at tt where 0.9 pF let them move by 16 and 23 mV.
They carry no DC current and leave the operating point as it was. At power-up ``vmid`` settles
with 0.5 us (64 kohm and 8.1 pF).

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
     - Control voltage, 0.3 V to ``vdd`` - 0.3 V. Frequency rises with it.
   * - ``band0`` ``band1`` ``band2``
     - in
     - Band, CMOS on ``vdd``. Band 7 is the fastest.
   * - ``ibias_ring``
     - in
     - 20 uA PTAT sourced into the pin, sunk by a diode-connected nMOS.
   * - ``ibias_flat``
     - in
     - The bias block's flat rail ``nf``, a diode-connected ``sg13_hv_nmos`` (1 um by 4 um) at 1.25 uA.
   * - ``outp`` ``outn``
     - out
     - I phase, CML pair from stage 4.
   * - ``outq`` ``outqb``
     - out
     - Q phase, CML pair from stage 2, a quarter period ahead of I.
   * - ``vddh``
     - supply
     - 1.8 V: ring and V-to-I.
   * - ``vdd``
     - supply
     - 1.2 V: band decoder.
   * - ``vss``
     - ground
     -

The subcircuit's port order is ``vtune band0 band1 band2 ibias_ring ibias_flat outp outn outq
outqb vddh vdd vss``. The rppd bodies sit on the global net ``sub!``, which a deck must declare
with ``.global sub!`` and tie to ground.

Testbenches
-----------

``python3 -m bench.osc --corner CORNER`` runs the decks below and prints the figures. The
configuration's ``osc`` bench runs the same command, supply run included. In every deck the ring drives its real
next stages from ``bench/osc_loads.spice``: the divider's two CML cells with their level
shifters (dividing by two), the phase selector on I, and the output buffer with its 100 fF tile
load on Q. The loads have their own supply, so ``power_mw`` is the oscillator's alone. ``vtune``
is driven through 5 kohm, the filter's output resistance, and the band bits through 50 ohm with
100 ps edges. The bias lines come from the bias block (``ptat_bias``), placed as in the analog
top with its own start-up and enabled by a kit tie cell. In the table and schedule decks it has
rails of its own at ``vddh`` and ``vdd``, so ``power_mw`` still counts the oscillator alone. In the
supply deck it sits on the rippled rails, as in the product. The pump's reference line ends in a
diode-connected lv nMOS (0.5 um by 1 um) like the pump's input. Every
deck starts the ring with a 200 uA, 300 ps current pulse into stage 1, because an ``.ic`` on the
ring makes the operating point fail.

A table is three runs of ``bench/osc.sp``, one at each control point (0.3 V, ``vdd``/2 and
``vdd`` - 0.3 V), each with the eight bands stepped in turn. The first band is timed 10 ns after
the start and each later one 0.4 ns after its switch, over about 2.8 periods, from both zero
crossings of ``outp`` - ``outn``. The time step is 10 ps.

Drift room is judged on four more tables, at -40 and 125 C with ``vddh`` and ``vdd`` both low
(1.71 V, 1.14 V) or both high (1.89 V, 1.26 V), at the corner's process. For every pair, the
bands that the search would choose are taken from that pair's centres (the nearest centre, one
count of 6.25 MHz either way, usable bands up to the first centre above 3.0 GHz), and each band
must reach every word it serves from 1.8 to 3.0 GHz inside the control window at each of the
four pairs. ``drift_room_pct`` is the least margin as a share of the word, and the bench names
the band and the pairs.

``bench/osc_supply.sp`` holds the band and control voltage that give 2.43 GHz (FCW 24.3), puts
a 50 mV, 10 MHz sine on ``vddh`` and a 50 mV, 20 MHz sine on ``vdd``, and fits every cycle's
frequency to both sines and a constant. The quiet cycles that fix the constant start at 14 ns,
after the first 10 ns in which the frequency still creeps. ``supply_gain_mhz_v`` is the gain from ``vddh`` at
10 MHz and ``vdd_gain_mhz_v`` the gain from ``vdd`` at 20 MHz.

Results
-------

Every figure below is from the schematic (transistors with estimated wire loads) of the whole
oscillator as it is placed in the top: the bias block on the bias lines, the V-to-I with its two
8.1 pF filter capacitors, and the phase sampler with the divider, selector and buffer as loads.
They are from ``signoff sim signoff/atrova.toml osc --corner CORNER``, which runs ``python3 -m
bench.osc`` with the supply run at the band and control voltage that the same table gives for
2.43 GHz. The tt and ff runs shared the machine with two others, so their CPU times are high.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 at 0.3 V (GHz)
     - 1.0137
     - 0.9023
     - 1.1610
     - at most 1.8 (range_low)
   * - Highest frequency, band 7 at ``vdd`` - 0.3 V (GHz)
     - 4.3001
     - 3.2801
     - 5.6829
     - at least 3.0 (range_high)
   * - Smallest overlap of adjacent bands (%)
     - 62.72
     - 50.97
     - 70.59
     - at least 8 (band_overlap)
   * - Centre of band 0 (GHz)
     - 1.3337
     - 1.0903
     - 1.6768
     - at most 1.91 (band0_centre)
   * - Centre of band 7 (GHz)
     - 3.6717
     - 2.8898
     - 4.7044
     - at least 2.81 (band7_centre)
   * - Drift room (%), with its band
     - 1.22 (band 5)
     - 0.94 (band 6)
     - 5.63 (band 3)
     - at least 0 (drift_room)
   * - Smallest half span of a band (%)
     - 17.93
     - 13.35
     - 22.50
     -
   * - Largest step between band centres
     - 1.1906
     - 1.1776
     - 1.1982
     -
   * - Gain per unit of frequency, least and greatest band (1/V)
     - 0.5976, 0.8378
     - 0.4946, 0.6708
     - 0.6818, 0.9842
     - at least 0.26 at ss
   * - Single-ended swing, I and Q, all bands (mV)
     - 255 to 385
     - 311 to 437
     - 216 to 352
     -
   * - Power from ``vddh`` and ``vdd``, worst point of the table (mW)
     - 4.528
     - 4.486
     - 4.780
     - 7.0 at tt
   * - ``vmid`` (V)
     - 0.6274
     - 0.6140
     - 0.6396
     -
   * - Gain from ``vddh`` at 10 MHz, 2.43 GHz (MHz/V)
     - 20.52 (band 4, 0.6641 V)
     - 105.40 (band 6, 0.5109 V)
     - 24.16 (band 3, 0.5916 V)
     - at most 50 (vco_supply_gain)
   * - Gain from ``vdd`` at 20 MHz, 2.43 GHz (MHz/V)
     - 92.18
     - 53.26
     - 9.86
     -
   * - CPU time of the bench (s)
     - 1502
     - 1238
     - 1351
     - 600 in the architecture's table

At every corner the least drift room is in a band chosen at -40 C with both supplies high and run
at 125 C with both low.

The gain from ``vddh`` changed with each step that led to the present oscillator. The table
gives it at tt, ss and ff (MHz/V, schematic, ``signoff sim`` of the osc bench unless noted).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Oscillator
     - tt
     - ss
     - ff
   * - Behavioural bias sources, 0.9 pF V-to-I (CI signoff run)
     - 113.8
     - 99.6
     - 179.9
   * - Behavioural bias sources, 8.1 pF V-to-I
     - 27.94
     - 96.27
     - 46.08
   * - Bias block, 0.9 pF V-to-I
     - 101.72
     - 126.76
     - 158.87
   * - Bias block, 8.1 pF V-to-I, phase sampler on the ring (the table above)
     - 20.52
     - 105.40
     - 24.16

The drift room most likely grows with the bias block because its flat rail follows 1/R of rppd
over temperature (2.67% from -40 to 125 C at tt in the bias description, Results), where the
behavioural source was constant. This was not split further by a run.

The band table at tt (GHz, at 0.3 V, 0.6 V and 0.9 V), from the run with the bias block and the
0.9 pF V-to-I. The run with 8.1 pF reads every point that its log kept within 0.3 MHz of it, and
the phase sampler on the ring lowers band 0 by 0.4% and band 7 by 0.8% (Phase sampler, Results).

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Band
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - 0
     - 1.0172
     - 1.3384
     - 1.6902
   * - 1
     - 1.1685
     - 1.5272
     - 1.9189
   * - 2
     - 1.3365
     - 1.7513
     - 2.1998
   * - 3
     - 1.5424
     - 2.0026
     - 2.4927
   * - 4
     - 1.7891
     - 2.3268
     - 2.8802
   * - 5
     - 2.0910
     - 2.6777
     - 3.2599
   * - 6
     - 2.5077
     - 3.1912
     - 3.8370
   * - 7
     - 3.0094
     - 3.7018
     - 4.3327

The V-to-I has no amplifier, so the 32 mV by which the earlier amplifier missed ``vmid`` (design
review D6) has no counterpart. ``vmid`` is the gate of side A itself, and the table runs above print
it at every corner. It follows the flat rail, so at ss the window's centre (0.57 V) lies below it
and at ff (0.63 V) it lies at it. The frequency at the centre of the window is therefore lower at
ss than a ``vdd``/2 reference would give, and the ss figures above include this.

Open items
----------

The bench takes 1366 s at tt, 986 s at ss and 1170 s at ff with the bias block and Sparse 1.3,
supply run included, against the 10 minutes of the architecture's table (the configuration allows
40). A step costs 20 to 32 ms with the real loads and the bias block, against 4.7 ms for the ring
alone. Each table needs three runs that settle for 10 ns, tt has five tables where ss and ff have
four, and the supply run is 78 ns at 12 ps. The attempts below were made to bring the bench under
600 s without changing what it measures. A row counts as unchanged when it stays within the
spread that the full run itself leaves: 0.1% for a frequency, 0.1 point for the drift room and
the overlap, and 2% for a supply gain.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Attempt
     - Result
     - Run (schematic)
   * - 1
     - One run a table, with 3 ns of settling after each step of ``vtune`` in place of three
       runs that settle for 10 ns each
     - Not taken. Band 7 at 0.6 V read 3.6441 GHz 3 ns after a step from 0.3 V, 3.6891 GHz after
       6 ns and 3.6954 GHz after 13 ns, against 3.7018 GHz from the bench's own run at 0.6 V. One
       run would need 10 ns or more after each step, which is what separate runs cost.
     - the table deck at tt by hand, band 7 for 12 ns at 0.3 V and 15 ns at 0.6 V
   * - 2
     - A shorter start, with an ``.ic`` on the 111 HBT thermal nodes set to their values at the
       end of a 12 ns run
     - Not taken. Band 7 at 0.3 V still rose from 2.9892 to 3.0066 GHz between 0.5 and 11.5 ns,
       against 2.9888 to 3.0063 GHz without the ``.ic``, so the start transient is not
       self-heating and the 10 ns cannot be cut this way.
     - the table deck at tt by hand, band 7 at 0.3 V for 12 ns, twice
   * - 3
     - KLU in place of Sparse 1.3 in the table and supply decks
     - Taken. 1170 s at tt, 882 s at ss and 979 s at ff (1366, 986 and 1170 s before). Every
       printed figure is equal to the last digit, except the gain of band 7 at ff (3215.5 against
       3215.4 MHz/V). 600 steps of the table deck took 17.6 to 22.3 s against 23.0 to 23.8 s, with
       the same frequency to seven digits.
     - ``signoff sim signoff/atrova.toml osc --corner CORNER`` with the bias cells added, at tt,
       ss and ff
   * - 4
     - The loop deck's Newton tolerances (abstol 1e-11, vntol 1e-5) with KLU
     - Not taken. 600 steps took 16.6 s against 17.8 s with KLU alone (3.93 against 3.98
       iterations a step), too little to bring the bench near 600 s.
     - the table deck at tt by hand, band 3 at 0.6 V for 6 ns
   * - 5
     - A supply run of 68.5 ns in place of 78 ns, the ripple fit over 0.455 of the 10 MHz period
     - Not taken. The transient took 131 s (5730 steps) against 142 s (6521 steps) with KLU,
       but the gain from ``vddh`` read 94.81 against 101.72 MHz/V (6.8% low) and the gain from
       ``vdd`` 107.82 against 115.95 MHz/V.
     - ``python3 -m bench.osc --corner tt --supply-band 4 --supply-vtune 0.6559`` with the
       shorter stop and KLU

Attempt 5 also shows that the supply gains depend on the fit window by several percent, most
likely because the frequency still creeps during the run. The creep of attempts 1 and 2 comes from some node with
a time constant of several nanoseconds that was not found. With KLU the bench is still 1.5 to
2 times the architecture's budget. What is left is the number of simulated nanoseconds, which
the settling and the measured periods fix.

The gain per unit of frequency is 0.60 to 0.84 per volt at tt and up to 0.98 at ff, well above the
0.26 that the architecture plans for. The model's phase margin row depends on it.

The gain from ``vddh`` at 2.43 GHz is 27.9 MHz/V at tt, 96.3 MHz/V at ss and 46.1 MHz/V at ff
against the specification's 50 MHz/V (design review R4), so the row is missed at ss. The gain from
``vdd`` reaches the ring through the band switches' gates and the next stages' CMOS rail.

Hand runs on copies of the supply deck place the gain. Each copy changes one thing in the
oscillator or its loads, and each is run through ``bench.osc.measure_supply`` at the point of the
corner's table (tt band 4 at 0.6571 V, ss band 6 at 0.5028 V). They were made with the 0.9 pF
converter unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Deck
     - tt (MHz/V)
     - ss (MHz/V)
   * - As built, 0.9 pF
     - 113.73
     - 99.49
   * - Band switches' sources and bulks moved with ``vddh``
     - 99.96
     -
   * - HBT substrate pins moved with ``vddh``
     - 117.55
     -
   * - Next stages' ground and both rails moved with ``vddh``
     - 104.17
     -
   * - Converter on its own quiet rail
     - 27.63
     - 37.15
   * - Ring tails replaced by their DC currents, converter unused
     - 40.24
     - 14.75
   * - As built, 8.1 pF
     - 27.79
     - 96.32
   * - 8.1 pF, band switches' sources and bulks moved with ``vddh``
     -
     - 105.21

With 0.9 pF about 86 MHz/V of the 114 MHz/V at tt came through the converter, and no junction
capacitance of the core or of the loads carries much of it. An earlier hand run that put the
converter on a quiet rail read 263 MHz/V. That figure was not reproduced with the present
converter. An AC run at the ring's balanced operating point (10 MHz, 1 V on ``vddh``, tt) shows
the path. The mirror gate followed ``vddh`` at 0.98, which left 20 mV/V on the source-gate
voltage, and ``vmid`` moved by 30 mV/V. ``vmain`` and ``vlatch`` moved by 16 and 23 mV/V, so both
tails rose and the split moved toward the latch. The PTAT sink's output conductance (1.8 uS at
12.6 uA, with the mirror gate at 1.16 V) adds about 9% of the reference per volt. A 2 um PTAT sink
lowered that conductance by only 5% in the same AC run and was not taken further.

At ss the larger capacitors leave the gain near 96 MHz/V. There the ring on ideal tails reads
14.8 MHz/V and on a quiet converter 37.2 MHz/V, so about 59 MHz/V still comes through the
converter and about 22 MHz/V from the ring's own tails. ``vmain`` moves by 12.0 mV/V and
``vlatch`` by 9.5 mV/V. The unit currents rise with ``vddh`` (the main copy's output conductance
is 5.6 uS at 88.6 uA, with 0.49 V across it at 1.71 V), while the current in the 18 kohm resistor
is set by ``vmid`` - ``vtune`` (0.12 V at this point) and does not scale with them. The split
therefore moves toward the main share and the ring runs faster. At tt ``vtune`` sits 28 mV above
``vmid`` and the effect is small. The ring's own tails respond because the tail mirror has only
80 mV above its saturation voltage and ``vcas`` follows the tail nodes at 0.09 V/V through the
cascodes' gate-drain capacitance.

``vmid`` carries about 9% of the PTAT share, because the PTAT sink's drain sits at 0.6 V and its
reference's at 1.16 V. This was found from the two resistor values tried. In the hand runs at tt,
``vmid`` read 0.635 V at -40 C and 0.627 V at 125 C.

The swing falls to 216 mV at ff, below the 300 mV of the CML interface.

``bench.osc.tune``, which places the loop bench's ring within 0.01% of the word, times its
points from 3 ns to 13 ns after the start. The self-heating has not settled then, so the residual
that it reports is not the steady state. It was left as it is because the loop run starts from
its own operating point and goes through the same transient.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - With the bias block, the 8.1 pF V-to-I and the phase sampler together, the osc bench at ss
       stopped in its drift run at -40 C, 1.89 V and 1.26 V ("Transient op failed, timestep too
       small" in a ring stage's HBT).
     - Each drift pair's operating point starts from node voltages of the corner's own operating
       point at 1.71 V and 1.14 V, and with KLU those led the first Newton steps astray. The same
       deck solved without the seed, and without KLU.
     - A pair whose seeded run fails is run again from no seed in a folder of its own, and a
       failure of that run stops the bench. The ss bench then passed with the pair run unseeded
       (``signoff sim signoff/atrova.toml osc --corner ss``).
   * - After the merge of the flat reference, the report printed figures from a table holding a
       NaN, printed its band lines before it failed on a table of the wrong shape, and read 133%
       for a band inside its neighbour's span.
     - The merge dropped the report's checks.
     - The checks are back, and the overlap is the shared part of the two spans.
   * - The table read band 7 at the window's centre as 3.52 GHz at tt, where the ring held there
       for 15 ns runs at 3.71 GHz. The drift room of -0.58% at tt came from such a table.
     - The points just after each step of ``vtune`` were timed before the V-to-I and the HBTs'
       self-heating (about 5 ns) had settled.
     - One run for each control point, the first band timed 10 ns after the start.
   * - A drift run at ss stopped with four crossings in a window.
     - The window was timed from 0.8 of the corner's table, and at -40 C the low end of the ss
       bands runs at 0.8 of the 125 C table.
     - Windows timed from 0.65 of the corner's table.
   * - ``vmid`` came out at 0.674 V instead of 0.6 V in the first attempt below.
     - The PTAT sink leaks about 9% of its current, which the resistor did not allow for.
     - The resistor is sized from the measured leak (64 kohm with 8.75 uA).
   * - The drift room was below zero at tt.
     - Band 5, chosen at -40 C with both supplies high, cannot reach the top of its words at
       125 C with both low. The step from band 5 to band 6 is the largest (1.20 at -40 C), and
       the hot span above the centre is only 14%.
     - A larger PTAT share and more steering gain, in the attempts below.
   * - The gain from ``vddh`` was 111 to 175 MHz/V.
     - The converter's mirror gate and ``vmid`` followed ``vddh`` at 10 MHz through 0.9 pF, so
       both tails and the split moved with the supply.
     - 8.1 pF on both (attempt 2 below). The gain is still over the limit at ss.

The attempts on the drift room, each with its figure:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - V-to-I
     - Drift room
     - Run
   * - 45% PTAT share, 21 kohm (as merged)
     - -0.58% at tt (band 5) from unsettled tables, -1.07% at tt (band 5) from settled tables of
       the two limiting pairs
     - the configured bench before the table fix, then ``bench.osc.measure_table`` by hand at
       -40 C with high supplies and 125 C with low supplies
   * - 63% PTAT share, 18 kohm, ``vmid`` 0.674 V
     - no figure: the drift run at -40 C stopped (four crossings)
     - the configured bench at tt
   * - 57% PTAT share, 21 kohm
     - -0.30% at tt (band 5)
     - ``bench.osc.measure_table`` by hand at the same two pairs
   * - 57% PTAT share, 18 kohm (the design above)
     - +0.68% at tt, +0.41% at ss, +5.07% at ff
     - the configured bench

The attempts on the gain from ``vddh``, each with its figure. The hand runs use a copy of the
supply deck with the changed converter in place of the cell, at the points named above (ff band 3
at 0.5859 V).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Change
     - Gain from ``vddh`` (MHz/V)
     - Run
   * - 1
     - ``vcas`` filter from 0.9 pF to 3.6 pF (50 um by 50 um)
     - 98.26 at tt
     - hand run at tt
   * - 2
     - Mirror-gate and ``vmid`` capacitors from 0.9 pF to 8.1 pF (the design above)
     - 27.79 at tt, 96.32 at ss, 47.54 at ff by hand; 27.94 at tt, 96.27 at ss, 46.08 at ff in
       the configured bench
     - hand runs, then ``signoff sim signoff/atrova.toml osc --corner CORNER``
   * - 3
     - Attempt 2 with the steering pair doubled (side A eight 10 um devices, side B two), which lowers
       ``srca`` by 87 mV and gives the main copy that much more room
     - 27.97 at tt, 82.80 at ss
     - hand runs at tt and ss
   * - 4
     - Attempt 3 with ``vcas`` raised by a 60 um rppd in place of 45.5 um (about 80 mV more across
       the ring's tail mirror) and its filter at 3.6 pF
     - 8.25 at tt, 68.40 at ss, 45.60 at ff
     - hand runs at tt, ss and ff
   * - 5
     - Attempt 4 with every pMOS of the mirror at W = 12 um, L = 4 um
     - 63.06 at ss
     - hand run at ss

Only attempt 2 leaves the operating point as it was, so it is the one in the design. Attempts 3 to
5 move it. Attempt 3 raises ``vlatch`` by 2.3 mV at ss, and attempt 4 raises the ring's main and
latch tails by 4.1% and 3.6% at tt. They would need the tail mirrors trimmed back and the table and
drift runs at every corner before the band table could stand, and none of them reaches 50 MHz/V
at ss.

Not run
-------

The ring has not been drawn, so every figure is from the schematic. The crossings (slow and cold,
fast and hot at low supply, passives against transistors) were not run on this V-to-I, and the
crossings recorded for the earlier V-to-I no longer apply. The check that every thin-oxide device
stays within 1.32 V at 1.89 V was not repeated after the V-to-I changed. No mismatch run, no .noise
run and no phase-noise estimate was made for the oscillator. Start-up was checked only with the
kick pulse of the benches. The loop, model and ripple benches were not run again with this V-to-I.
The 8.1 pF capacitors were not tried in the loop, settling, ripple or spur benches, and the
slower settling of ``vmid`` at power-up was not run. Attempts 3 to 5 were run only at the corners
in their table, each at the point of the 0.9 pF table, and the AC runs of the converter were made
on copies of the cells at the ring's balanced operating point.

Attempts 1, 2, 4 and 5 were run at tt only. The schedule deck (``bench/osc_steps.sp``), which
the loop, divider, spur and model benches use to place the ring, now carries the bias block too,
but none of those benches was run again with it, and that deck keeps Sparse 1.3. The node that
carries the start transient was not looked for.
