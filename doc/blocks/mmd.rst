Multi-modulus divider
=====================

The divider counts 16 + 8·``ratio3`` + 4·``ratio2`` + 2·``ratio1`` + ``ratio0`` ring periods (16 to
31) between rising edges of ``modp``. It is a chain of four Vaucher 2/3 cells. The first two are CML
on ``vddh`` and see the ring (up to 3.0 GHz in use, and up to 4.3 GHz at the top of the highest
usable band) and half the ring. The last two are dynamic C²MOS on ``vdd`` and see a quarter and an
eighth of the ring. Level shifters pass the clock down from cell 2 to cell 3, pass the modulus
signals up from cell 3 to cell 2, and bring ``ratio0`` and ``ratio1`` into the CML cells. The cells
are ``div23_cml``, ``div23_cmos``, ``ls_cml2cmos`` and ``ls_cmos2cml`` (xschem), joined in
``spice/mmd.spice``. The divider holds 66 npn13G2, 131 thin-oxide MOS, 51 rppd, 2 MIM capacitors and
47 wire-load capacitors.

Operation
---------

Each 2/3 cell divides its input clock by two, and once in every division cycle, when its modulus
input is active and its ratio bit is set, it swallows one more input period. The cell passes its
modulus input back to the previous cell retimed to its own input clock, so the swallows of the four
cells add 8, 4, 2 and 1 ring periods to a cycle of 16.

Every cell has five latches: the prescaler master and slave, the two end-of-cycle latches of the
Vaucher cell, and a fifth latch that carries an early copy of the modulus signal. In every cell the
ratio bit gates the swallow at the prescaler master (d = nor(fo, sw and p)), so it is sampled when
the master closes, half an input period after the swallow latch has taken the modulus. In the CMOS
cells the AND is part of the master's own gate. In the CML cells a separate CML gate forms
``sw and p`` and drives the master's data pair (see Ratio gate).

The early copy is needed because the logic writes the ratio 1 to 3 ring periods after ``modp``
rises, and the change must act on the cycle that ends at the next rising edge. A cell samples its
ratio bit close to its own modulus pulse. The first cell's own modulus output rises less than one
ring period before cell 1 samples ``ratio0``, so a ratio written after that edge could only act one
cycle later. The early copy starts from cell 4's modulus output, which leads by about ten ring
periods. Cell 3 latches it with its master output while its clock is low, and cells 2 and 1 retime
it exactly as they retime the modulus signal (d = xin and fo, open while the cell's clock is low).
It reaches ``modp`` 4 ring periods before the first cell's own modulus pulse. In cell 4 the
early-copy input is tied low and the latch stays idle.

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

The prescaler latches run at 150 uA with 2.4 kohm loads. The end-of-cycle latches have a full clock
period to settle and run at 80 uA with 4.5 kohm loads. The early-copy latch drives ``modp``/``modn``
and runs at 300 uA with 1.2 kohm loads, so that ``modp`` moves early enough for the selector's flop
and for the ratio that the logic writes back. The swing is 0.36 V at the typical corner. The tails
are mirrors of the 20 uA PTAT ``ibias``, so the swing follows the PTAT current and the rppd corner.
Cell 2 is the same cell as cell 1 and is faster than it needs to be.

``ibias`` is sunk by two diode-connected units in each cell, so a mirror unit (1/0.5 um) carries
5 uA. The tails are therefore twice as wide as the same currents in 10 uA units would need. At ss,
-40 °C and 1.71 V the clock followers put the switch gates at only about 0.75 V, and narrower tails
left saturation there (see Crossings).

Every clock follower has a 30 kohm rppd sink to ``vss`` beside its 25 uA mirror, and every tail
node a 20 kohm rppd to ``vss``. They carry current before the bias starts, so the switch gates and
the emitter nodes above the switches stay under 1.3 V at 1.89 V (see Results, Before the bias
starts). In operation the trickles add 5 to 20 uA to a tail.

Ratio gate
----------

The gate is an emitter-coupled NOR of ``swn`` and ``pn`` against ``vref``, so its output ``ap`` is
``sw and p``. It has no clock switch and runs at 150 uA into 2.4 kohm loads from a mirror of 30
units, with a 20 kohm trickle on its emitter node like the latches. The swallow latch takes the
modulus alone (d = modout), and ``ap`` drives the master's second data transistor. The gate adds
its delay to the path from the swallow latch to the master, which has half an
input period of slack in cell 1. The two gates add about 0.7 mW to the divider at the typical
corner.

Against a swallow latch that takes the ratio bit itself, the bit is sampled half an input period
later: one ring period later for ``ratio1`` in cell 2 and half a ring period for ``ratio0`` in cell
1, less the gate's delay. Without the gate, cell 2 sampled ``ratio1`` first, and a ratio written
4.34 ring periods after ``modp`` missed it at ss (see Design failures).

Level shifters
--------------

``ls_cmos2cml`` turns a CMOS level into one single-ended CML level for a NOR input. An npn pair has
its bases at the input and at its local complement (0 and ``vdd``), an 80 uA mirror tail, and a
4.5 kohm load on the side of the true input. Its output ``outn`` is the complement of the input with
the swing of the latches. Four are used, for ``ratio0``, ``ratio1``, cell 3's modulus output and
cell 3's early copy. Their delay counts against the time the logic has to write the ratio.

``ls_cml2cmos`` makes the clock of cell 3 from cell 2's ``fo`` pair. Two emitter followers with
30 kohm sinks shift the pair to about 0.8 V, a thin-oxide nMOS pair with a 40 uA tail and a pMOS
mirror on ``vdd`` amplifies it, and two inverters restore full levels.

The loop from cell 2's ``fo`` through ``ls_cml2cmos``, the end-of-cycle latch of cell 3 and
``ls_cmos2cml`` back to cell 2 must settle within one period of cell 2's clock (two ring periods),
because cell 2 masks its modulus input only while its own ``fo`` is low.

Timing of modp and of the ratio
-------------------------------

``modp`` - ``modn`` rises, and one ring period later falls, a fixed delay after a falling edge of
``clkp`` - ``clkn``, because the early-copy latch of cell 1 is open while ``clkp`` is low. The
selector's lead flop takes it on the next rising edge of ``clkp``, so ``modp`` must settle before
that edge by the flop's own requirement (29 ps at ss and 3.0 GHz, from the selector's placement
sweep). The divider and selector bench reports the time from the ``modp`` crossing to that edge as
``modulus_setup_ps``.

The logic writes the next ratio from the rising edge of ``lag``, which comes one period after the
lead flop's output. The path is the selector's capture and converter (about 0.7 ns at ss), one ring
period from lead to lag, the logic's output delay and the level shifters. The bench reports the
last ratio pin change after ``modp`` rises, in ring periods, as ``ratio_change_periods``. It is
largest at the top of the highest usable band, because the path is a fixed time. At ss and the top
of band 7 (3.24 GHz) a change 4.79 periods after ``modp`` still acts on its own cycle and one 5.27
periods after it does not, so the logic's ratio outputs must not be more than 150 ps slower than
the 200 ps of the logic boundary that the bench uses.

Ports
-----

The subcircuit is ``mmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd vss``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - ``clkp``, ``clkn``
     - in
     - Ring clock, CML (common mode ``vddh`` - 0.1 to ``vddh`` - 0.3 V).
   * - ``ratio0`` to ``ratio3``
     - in
     - Ratio bits, CMOS on ``vdd``.
   * - ``modp``, ``modn``
     - out
     - Modulus output (the early copy), CML on ``vddh``.
   * - ``div16``
     - out
     - Output of cell 4, CMOS on ``vdd``, one period a division cycle.
   * - ``ibias``
     - in
     - 20 uA PTAT sourced into the pin, sunk by four diode-connected units (about 0.42 V).
   * - ``vddh``
     - supply
     - 1.8 V, CML cells and level shifters.
   * - ``vdd``
     - supply
     - 1.2 V, CMOS cells and level shifters.
   * - ``vss``
     - supply
     - Ground.

The decks reach the rppd bodies through ``sub!``, which xschem leaves local to each subcircuit, so a
deck must declare ``.global sub!`` and tie it to ground.

Testbenches
-----------

Divider and selector bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/divider.py`` (``python3 -m bench.divider --corner C``) runs the whole divider and the phase
selector on transistors at 3.0 GHz and at the top of the highest usable band. That band is the first
whose centre is above 3.0 GHz, because the band search stops there, or band 7 if no centre is above
3.0 GHz. The script finds the band and its top (the top of the control window) in the same command,
with two runs of the oscillator bench's table deck (``bench/osc.sp``, through ``bench/osc_points.py``).
The first times the eight band centres at the window's centre with 10 ps steps, as the oscillator
bench's table does, 0.4 ns after each band step and over 2.4 periods of a slow guess. It starts
3 ns before band 0, whose centre lies far below 3.0 GHz at every corner, where the oscillator bench
waits 10 ns. The second runs the chosen band alone at the top of the window, timed 10 ns after its
start at 55 steps a period of the band's centre. ``--freq``
replaces the two frequencies, ``--steps`` sets the time steps a clock period, and ``--temp``,
``--vdd`` and ``--vddh`` set a crossing. The deck ``bench/divider.sp`` contains:

* a ring-like clock: a sine pair through 50 ohm into an npn13G2 pair with the ring's 680 ohm rppd
  loads and 15 fF of wire, which squares it to edges like the ring's;
* the next ring stage's input pair on the same clock, besides the divider's and the selector's
  clock inputs;
* the PFD's own input inverter on every fb pin, with 6 fF for the gates behind it and 20 fF of wire,
  and two kit inverters and 30 fF on each of ``lead`` and ``lag``;
* a sequencer in the logic's place, compiled by Icarus into the logic's own d_cosim boundary
  (``spice/logic.spice``, 200 ps delay, kit buffers on every output). Like the lag domain it takes
  the ratio on the rising edge of ``lag`` and the selects on the falling edge. Its reset is held
  for 5 ns, because the lag converter passes one pulse while the supplies ramp;
* ``ibias`` of the divider and of the selector from current sources that follow the bias block's
  own figures (``bias_dc.sp``: 15.5, 20.0 and 26.4 uA at -40, 27 and 125 °C with tt process, and
  the ss and ff values of the bias description), fitted per process. The bias block itself is not
  in the deck.

The sequence holds two start-up cycles of 16 and then 31, 16, 17, 30, 18, 29, 19, 28, 20, 27, 21,
26, 22, 25, 23 and 24, so every ratio and the jumps 16 to 31 and 31 to 16 occur. The select words
are the DWA pointer's thermometer (0000, 0001, 0011, 0111) and every step of the pointer occurs. A
cycle is counted from one rising edge of ``lead`` to the next and must hold as many rising edges of
``clkp`` as the ratio pins ask half a period before its end. Each fb pin must rise once near every
lead edge, exactly ``sel`` periods after it once the median lead-to-fb delay is taken off, and
nowhere else. A select that moves while ``lead`` or ``lag`` is high is a miscount too. ``miscount``
is the number of such faults at both frequencies, and it must be 0. The run fails if the counted
cycles miss a ratio or one of the two jumps. The run uses trapezoidal integration at 16 steps a ring
period and no step longer than 16.7 ps, so the 3.0 GHz run takes 20 steps a period. The first step
is 1 ps (see CPU time below). ``tests/test_divider.py`` checks the measurement.

Divider alone
~~~~~~~~~~~~~

``bench/mmd.py`` runs ``bench/mmd.sp``, the divider alone with a pulse-driven CML clock, a ratio
sequence from a retimed modulus and its own supply sources, so that it reads the divider's power.
``python3 -m bench.mmd spot --freq 3e9`` runs ratio 16 for seven cycles (about 4 CPU minutes) and
takes ``--temp``, ``--vdd``, ``--vddh`` and ``--passives`` for a crossing. The ``ratios``,
``sequence`` and ``fmax`` checks were last run on the first cut and no longer describe the cell.

Unbiased bench
~~~~~~~~~~~~~~

``python3 -m bench.mmd unbiased --corner C`` runs ``bench/mmd_unbiased.sp``: the divider, the phase
selector and the output buffer with no current on any ``ibias`` line, the ring's loads holding every
clock phase at ``vddh``, the ratio at 16 and every select low, at 1.89 and 1.26 V. The supplies ramp
in 50 ns and the state is read at 200 ns (gear integration), because with the tail trickles no
operating point of the unbiased latches converges. The script flattens the netlist and prints the
largest voltage between any two terminals of every thin-oxide MOS device, against 1.32 V.

Results
-------

All figures are from the schematic with estimated wire loads, without mismatch.

.. list-table:: Divider and selector bench, ``signoff sim signoff/atrova.toml divider --corner C``, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - highest usable band (centre, GHz)
     - 6 (3.189)
     - 7 (2.910)
     - 5 (3.406)
   * - top of that band (GHz)
     - 3.841
     - 3.290
     - 4.335
   * - ``miscount`` at 3.0 GHz / at the top
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``modulus_setup_ps``, 3.0 GHz / top
     - 93 / 59
     - 80 / 66
     - 112 / 58
   * - ``ratio_change_periods``, 3.0 GHz / top
     - 3.68 / 4.29
     - 4.12 / 4.36
     - 3.38 / 4.21
   * - ``select_after_lag_ps``, 3.0 GHz / top
     - 295 / 296
     - 317 / 318
     - 285 / 282
   * - ``lead_to_fb_ps``, lead-selected, 3.0 GHz
     - 56
     - 84
     - 38
   * - CPU time (s): band search, 3.0 GHz run, top run
     - 79, 188, 139
     - 100, 187, 160
     - 92, 230, 220
   * - CPU time of the bench (s)
     - 406
     - 447
     - 542

The ss column is from attempt 10 under CPU time of the bench, whose centres' run still started
10 ns before band 0. The others are from attempt 11. The top at ss, 3.290 GHz, is the frequency
at which the ratio came too late before the ratio gate (see Design failures), and the ratio now
acts 4.36 periods after ``modp`` there without a miscount.

The figures before the changes under CPU time of the bench, at 32 steps a period with the top
timed by ``measure_points``:

.. list-table:: Divider and selector bench at 32 steps a period, ``python3 -m bench.divider --corner C``, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - highest usable band
     - 6
     - 7
     - 5
   * - top of that band (GHz)
     - 3.788
     - 3.240
     - 4.275
   * - ``miscount`` at 3.0 GHz
     - 0
     - 0
     - 0
   * - ``miscount`` at the top of the band
     - 0
     - 0
     - 0
   * - ``modulus_setup_ps``, 3.0 GHz / top
     - 93 / 52
     - 75 / 63
     - 111 / 59
   * - ``ratio_change_periods``, 3.0 GHz / top
     - 3.64 / 4.23
     - 4.09 / 4.30
     - 3.35 / 4.15
   * - ``lead_to_fb_ps``, lead-selected
     - 56
     - 84
     - 39
   * - CPU time (s): band search, 3.0 GHz run, top run
     - 244, 376, 351
     - 210, 362, 366
     - 293, 447, 448
   * - CPU time of the bench (s)
     - 971
     - 938
     - 1187

The same bench under the sign-off command, with a trial ``[[bench]]`` entry in a copy of the
configuration (``signoff sim CONFIG divider --corner tt``), printed the same figures at tt and took
754 CPU seconds.

At ss the frequency that failed before the ratio gate, 3.288 GHz, was run as well
(``python3 -m bench.divider --corner ss --freq 3.288``): no miscount, the ratio changed 4.34 ring
periods after ``modp``, ``modulus_setup_ps`` was 61 and the run took 331 CPU seconds.

The margin of the ratio path at the top of band 7 at ss was found by raising the output delay of
the logic boundary in a copy of ``spice/logic.spice`` (not kept), with the same deck and script
otherwise:

.. list-table:: Late ratio at ss and 3.24 GHz, schematic
   :header-rows: 1
   :widths: 30 25 25 20

   * - Logic output delay
     - ``ratio_change_periods``
     - ``miscount``
     - CPU time (s)
   * - 200 ps (the boundary's own)
     - 4.30
     - 0
     - 366
   * - 350 ps
     - 4.79
     - 0
     - 336
   * - 500 ps
     - 5.27
     - 10, in ``ratio0`` and ``ratio1``
     - 329

The ratio may therefore reach the pins at least 150 ps (0.49 ring periods) later than the logic
boundary puts it there, and less than 300 ps later.

Before the bias starts
~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: ``python3 -m bench.mmd unbiased --corner C`` (with ``--temp`` for the last two), schematic, largest thin-oxide voltage (V)
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Block
     - tt
     - ss
     - ff
     - ff, 125 °C
     - ss, -40 °C
   * - divider
     - 1.260
     - 1.278
     - 1.260
     - 1.283
     - 1.260
   * - selector
     - 1.260
     - 1.260
     - 1.260
     - 1.264
     - 1.260
   * - output buffer
     - 1.227
     - 1.222
     - 1.225
     - 1.172
     - 1.251
   * - CPU time (s)
     - 68
     - 60
     - 73
     - 66
     - 56

Every value is under 1.32 V. The value 1.260 is ``vdd`` across the CMOS devices, and the highest in
the divider is the drain of an end-of-cycle switch in cell 2. Nodes with no DC path would not reach
their final value in 200 ns. The 30 kohm follower sinks and the 20 kohm tail trickles give every
node above a thin-oxide switch or mirror such a path, the ratio gate's emitter node included.
Before they were added the switch gates reached 1.43 V and the emitter nodes 1.76 V at ff and
125 °C.

CPU time of the bench
~~~~~~~~~~~~~~~~~~~~~

The budget is 10 CPU minutes a corner. The two divider runs cover some 416 ring periods each (the
sixteen ratios, two start-up cycles and 8 periods of margin) plus 15 ns for the first modulus edge,
so their cost is set by the steps a period. The attempts, each with ``miscount`` at 0:

.. list-table::
   :header-rows: 1
   :widths: 6 50 24 20

   * - No.
     - Attempt
     - Run
     - CPU time (s)
   * - 1
     - 40 steps a period, band search by ``measure_points`` (an earlier cut of the bench)
     - by hand, tt
     - about 720
   * - 2
     - 32 steps a period, band search by ``measure_points``: the eight centres on 6.5 ns segments
       and a 13 ns point at the top
     - by hand, tt, ss, ff; CI signoff run, tt, ss, ff
     - 971, 938, 1187; 735, 733, 945
   * - 3
     - 16 steps a period, first step as long as the others
     - ``--freq 3.0 3.788 --steps 16``, tt
     - stopped on its first step (timestep too small)
   * - 4
     - 16 steps a period with a first step of 1 ps, the 3.0 GHz deck of attempt 3 alone
     - ngspice by hand, tt
     - 185
   * - 5
     - 16 steps a period, band search from two table-deck runs (see Testbenches)
     - ``python3 -m bench.divider --corner tt``
     - 427 (band search 99, 3.0 GHz run 172, top run 157)
   * - 6
     - The same under the sign-off command
     - ``signoff sim``, ff, ss
     - 543 at ff (band search 110, runs 222 and 212); ss stopped in its 3.0 GHz run at 0.85 ns
       (timestep too small in the selector's npn13G2 ``xqkbn``)
   * - 7
     - Steps held to 10 ps up to 2 ns by a pace source whose corners are breakpoints
     - ``signoff sim``, ss
     - stopped at 2.5 ns, as in attempt 6
   * - 8
     - The same up to 6 ns, a 30 ns copy of the ss deck; then ``xtrtol=1`` in place of 7
     - ngspice by hand, ss
     - stopped at 20 ns; stopped at 1.35 ns
   * - 9
     - 20 steps a period (16.7 ps), a 60 ns copy of the ss deck
     - ngspice by hand, ss
     - ran through, 65 s
   * - 10
     - 16 steps a period and no step longer than 16.7 ps, so 20 steps at 3.0 GHz and 16 at the top
       at tt and ff
     - ``signoff sim``, ss, ff
     - 447 at ss (band search 100, runs 187 and 160); 605 at ff (band search 123, runs 248 and
       235)
   * - 11
     - The centres' run started 3 ns before band 0 instead of 10 ns
     - ``signoff sim``, tt, ff
     - 406 at tt (band search 79, runs 188 and 139); 542 at ff (band search 92, runs 230
       and 220)

The step count was judged on the timing figures of the same 3.0 GHz run at 32 and 16 steps a
period (``python3 -m bench.divider --corner tt --freq 3.0 --steps N``, schematic):

.. list-table:: Timing at 32 and 16 steps a period, tt, 3.0 GHz, schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 32 steps
     - 16 steps
   * - ``miscount``
     - 0
     - 0
   * - ``modulus_setup_ps`` / ``modulus_hold_ps``
     - 92.9 / 223.0
     - 94.0 / 221.6
   * - ``ratio_change_periods``
     - 3.644
     - 3.667
   * - ``select_after_lag_ps``
     - 293.8
     - 293.8
   * - ``lead_to_fb_ps``
     - 55.9
     - 55.3
   * - Time points / Newton iterations
     - 14,891 / 60,666
     - 7,522 / 37,442
   * - CPU time (s)
     - 232
     - 172

The divider's own edges move by less than 1.5 ps. The ratio pins move by 7.6 ps (0.023 periods),
which is within the one time step of jitter that the logic's analog-digital bridge adds to the
``lag`` edge (21 ps at 16 steps). The ratio path has at least 150 ps of margin at the top of band 7
at ss (see Results). Halving the steps saved only about a quarter of the run's CPU time, because
Newton needs about five iterations a step at 16 steps against four at 32. The 3.0 GHz run now
takes 20 steps a period (attempt 10), between the two columns.

The table-deck band search times the top 10 ns after the start, as the oscillator bench does,
where ``measure_points`` began at 3 ns while the ring was still warming up. At tt it reads
3.841 GHz against 3.788 GHz before, so the top run now clocks the divider 1.4% faster.

Crossings
---------

The slow and cold crossing was run with the divider and selector bench at 3.0 GHz, every ratio
and both jumps. The first modulus edge comes 27 ns after the supplies ramp there, so the default
15 ns allowance cut the last cycle off and the bench stopped on the missing ratio 24. It was run
again with 30 ns.

.. list-table:: ``python3 -m bench.divider --freq 3.0`` with the crossing's options, schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 °C, 1.14/1.71 V (``--start-ns 30``)
     - ff, 125 °C, 1.14/1.71 V
   * - ``miscount``
     - 0
     - 0
   * - ``modulus_setup_ps``
     - 84
     - 109
   * - ``ratio_change_periods``
     - 4.38
     - 3.42
   * - ``lead_to_fb_ps``
     - 86
     - 50
   * - CPU time (s)
     - 536
     - 312

The crossings with passives were run with the divider alone, before the ratio gate, with the
``spot`` run (``python3 -m bench.mmd spot --freq 3e9`` with the crossing's ``--temp``, ``--vdd``,
``--vddh`` or ``--passives``, ratio 16, seven cycles, about 4 CPU minutes each). Ratio 16 holds
the gate's output low, so the gate does not act in these runs. The delay is taken from the falling
crossing of ``clkp`` - ``clkn``, and the swing and power are those of the spot run's testbench (17
to 26 uA of ``ibias``).

.. list-table:: ``python3 -m bench.mmd spot --freq 3e9``, schematic, before the ratio gate
   :header-rows: 1
   :widths: 40 60

   * - Crossing
     - Result
   * - ss MOS with bcs passives
     - Divides by 16, ``modp`` delay 78 ps, swing 411 mV, 4.64 mW.
   * - ff MOS with wcs passives
     - Divides by 16, ``modp`` delay 81 ps, swing 369 mV, 3.92 mW.

In the first cut the slow and cold crossing failed, 2 of 9 counted cycles wrong. With ``vbe`` near
0.95 V the clock followers put the switch gates at about 0.75 V, the switches needed most of that
as ``vgs``, the common source of every latch sat at 0.09 to 0.13 V and the tail mirrors left
saturation. The tails are now twice as wide for the same current.

Open items
----------

The bench's CPU time is close to its budget of 600 s at ff (see CPU time of the bench), and CPU
time on the shared machine varies by some 10 to 20% from run to run. ss was not run again with the
centres' run started at 3 ns, which changes only the reading of band 0.

The divider draws 5.01 mW at tt and 3.0 GHz (``python3 -m bench.mmd spot --corner tt --freq 3e9``,
schematic, 263 CPU seconds), against its share of 4.0 mW in the plan's power budget. The two ratio
gates take about 0.7 mW of it with their trickles. No attempt to lower it has been made. The
loop's power row has room for it (12.58 mW in a 750 ns loop run against 20 mW).

The single-ended swing of ``modp`` follows the PTAT tail current and the rppd corner, as every CML
swing here does. Only the nominal swing of 0.36 V was run.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Failure
     - Cause
     - Fix
   * - First CML toggle pair divided by 3 at 4 GHz (ss).
     - ``vref`` from a 9.5 kohm resistor moved by 100 mV with the base charge of the reference
       transistors, and the switches left the tail node at 0.15 V.
     - 150 fF MIM capacitor on ``vref``, switches widened from 2 to 3 um.
   * - Ratio change acted one cycle late (latch-level model).
     - Cell 1 samples ``ratio0`` within one ring period after its own modulus output rises.
     - Early modulus copy from cell 4 through a fifth latch in every cell.
   * - Operating point failed (NaN in the HBT self-heating).
     - DC solution of the latches with ``ratio0`` = 1.
     - Testbench supplies ramp from zero and the transient starts with ``uic``.
   * - Measures of node differences broke the operating point, then failed under ``.save``.
     - ngspice makes a B source for each ``par()`` measure, and it is not saved under ``.save``.
     - Measures on single nodes and supply currents, arithmetic in ``bench/mmd.py``.
   * - Counts of 16, 20, 24 and 28 only.
     - ``ls_cml2cmos`` had its pair gates crossed, so cell 3 ran on the inverted clock and cell 2
       saw its modulus input in the wrong phase.
     - Gates uncrossed.
   * - ``vref`` 65 mV low at tt.
     - A 10 uA mirror for ``vref`` at 1.5 V drain ran 36% high against its diode.
     - ``vref`` taken as the common mode of ``fo`` through two 30 kohm resistors.
   * - Runs at 4.25 and 5 GHz stopped (timestep too small in the testbench driver).
     - Ideal tail current forced into the clock driver while its supply was still ramping.
     - Driver and load tails ramp with the supplies.
   * - ``fmax`` run at 4.0 GHz (ss, bcs passives) with the ramped driver tail counted one error.
     - Three start-up cycles while the bias settled after the ramped driver tail, two were skipped.
     - Modulus edges in the first 20 ns are not counted.
   * - Slow and cold crossing divided wrongly (2 of 9 cycles).
     - Tail headroom (see Crossings).
     - Mirror units of 5 uA, tails twice as wide.
   * - Thin-oxide switch gates at 1.43 V and emitter nodes at 1.76 V without ``ibias``.
     - Followers and tails carry no current without ``ibias``.
     - 30 kohm follower sinks and 20 kohm tail trickles to ``vss``.
   * - Selector's flop took ``modp`` 24 ps before its sampling edge at ss and 3.0 GHz (29 ps
       needed).
     - Early-copy latch at 150 uA and 2.4 kohm, 142 ps after clk falls.
     - 300 uA and 1.2 kohm.
   * - Miscounts at the top of band 5 at tt (3.59 GHz).
     - Ratio reached cell 2 after it sampled ``ratio1``. The shifters took about 100 ps.
     - Faster shifters and early-copy latch. The ratio then acted 4.08 periods after ``modp``.
   * - fb dead at 3.59 GHz in the same bench.
     - The selector's converters did not pass a one-period pulse.
     - Converter pair at 60 uA with unit mirrors (phase selector description).
   * - The sequencer skipped one entry at ss.
     - A lag pulse while the supplies ramp.
     - Reset held for 5 ns.
   * - Unbiased bench: no operating point converged.
     - Trickles let the latches conduct with no bias, and Newton failed in the HBT self-heating.
     - Supplies ramp in 50 ns, state read at 200 ns. A 1 ns ramp left dynamic nodes of cells 3 and
       4 at 1.36 V.
   * - 10 of 17 cycles two ring periods off at the top of band 7 at ss (3.29 GHz).
     - The ratio written from ``lag`` reached cell 2 4.34 ring periods after ``modp``, after cell 2
       had sampled ``ratio1`` in its swallow latch.
     - Ratio gate: the ratio bit is taken at the prescaler master, half an input period later.
   * - The divider and selector bench at 16 steps a period stopped at 21 ps (timestep too small in
       the clock driver's npn13G2).
     - The deck set the print step equal to the maximum step, and ngspice sizes its first steps
       from it. A first step that long from the ``uic`` start, with the supplies and tails ramping
       from zero, did not converge.
     - Print step of 1 ps, maximum step unchanged.
   * - With that fixed, the 3.0 GHz run at ss stopped at 0.85 ns (timestep too small in the
       selector's ``xqkbn``), and again at 2.5 and 20 ns with shorter steps at the start only.
     - Steps of 21 ps. The log reports a NaN in the npn13G2's temperature limiting function, and
       the run went through at 16.7 ps.
     - No step longer than 16.7 ps (attempts 6 to 10 under CPU time).

The attempts at the miscounts at the top of band 7, each run at ss with ``python3 -m bench.divider``
or with the converter deck ``bench/sel_tran.sp`` driven by one-period modulus pulses at 3.6 GHz (a
copy that is not kept):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result at ss
   * - Faster shifters (80 uA, 4.5 kohm) and early-copy latch (300 uA, 1.2 kohm).
     - Ratio at 4.33 periods, 9 miscounts at 3.29 GHz.
   * - Selector pins driven from the converter's first inverter.
     - Lag 119 ps sooner in the converter deck, but the lag pin fell before ``lagi``. fb glitched by
       337 mV at tt, so it was reverted.
   * - Converter pair tail of 100 uA instead of 60 uA.
     - Lag 19 ps sooner (converter deck at 3.6 GHz).
   * - Pin buffers twice as wide.
     - Lag 29 ps sooner (converter deck at 3.6 GHz).
   * - Ratio gate at the prescaler master of both CML cells (kept).
     - No miscount at 3.288 GHz with the ratio 4.34 periods after ``modp``, and none at 3.0 and
       3.240 GHz (Results).

Not run
-------

Mismatch, supply ripple, a layout or extraction, and the divider and selector bench with bcs or wcs
passives have not been run. The crossings with passives and the ``fmax`` search come from the
divider alone, and the ``fmax`` search from the first cut.
