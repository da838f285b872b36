Phase selector
==============

The phase selector retimes the divider's modulus output on the ring clock and hands each of the
four PFDs either that edge (lead) or the edge one ring period later (lag). Two identical CML
master-slave flops of npn13G2 transistors make lead and lag on the 1.8 V rail, two identical
CML-to-CMOS converters bring them to the 1.2 V rail, and four identical 2:1 muxes give
``fb[i] = sel[i] ? lag : lead``. The quarter step of the averaging loop is the spacing between
lag and lead at the fb outputs, so the lead and lag paths are the same devices with the same loads
from the clock input to every fb pin (the architecture, Blocks, Phase selector). The cell is one
flat schematic, ``xschem/phase_selector.sch``, because it will be drawn as one layout. It holds
26 HBTs, 108 MOS transistors, 23 rppd resistors and 40 estimated wire loads (``cap_cpara``).

Flops
-----

Each latch is an npn13G2 input pair and a cross-coupled hold pair with 3.0 kohm rppd loads and a
100 uA tail (about 300 mV single-ended). Two HBTs stacked over a tail do not fit in 1.71 V, so the
HBTs form one switching level and the tail is steered between the two pairs by two short nMOS
switches. The switch gates are driven by ``ckp`` and ``ckn``, which are ``clkp`` and ``clkn``
shifted down by one emitter follower each (100 uA sinks). Every thin-oxide device then stays
at most 1.19 V from ``vss`` at every corner (``lv_max_v`` below), under the 1.32 V limit.

Both flops capture on the rising edge of ``clkp``: their masters are transparent while ``clkp``
is low and their slaves while it is high. The lead flop therefore takes the modulus on the first
rising edge after it moves, a full period after the edge that launched it, which is the edge with
the most setup margin. Because the modulus moves while the master is opaque, the master opens on
settled data, exactly as the lag master does when it opens on lead. The lag flop samples lead on
the next rising edge, one period later. The lag output drives a dummy master latch, identical to
the lag master and clocked the same way, so that lag sees the load that lead sees.

Converters and muxes
--------------------

Each converter shifts its flop's outputs down by two emitter followers with 30 kohm sinks (about
25 uA), into an nMOS pair with a 60 uA tail whose currents reach a rail-to-rail output through unit
pMOS mirrors and an nMOS mirror. Two inverters follow. Their output (``leadi`` or ``lagi``) feeds
the four muxes and a two-inverter pin buffer for ``lead`` or ``lag``. Lead and lag are one ring
period wide, as the divider's ``modp`` is, and at 3.8 GHz (the top of band 6 at tt) such a pulse
must pass the converter whole.

Each mux starts with a private inverter on ``leadi`` and one on ``lagi``, so the shared nodes see
the same load whatever the selects are. Two transmission gates pass either private output to the
mux node ``w``, and an inverter (1.5/3 um) drives the pin. The select is inverted twice in the mux,
and the gates of each transmission gate take the two inverter outputs, so the lead and the lag path
are switched by gates of the same strength. With lead and lag both low, both private outputs are
high and ``w`` stays high whatever the selects do, so a select that moves in that window cannot
make an edge on fb.

Power and bias
--------------

Every mirrored current is a whole number of 20 uA units (2/0.5 um nMOS) from ``ibias``: 100 uA in
each latch, 80 uA in each clock follower and 60 uA in each converter pair. The 30 kohm follower
sinks and the 20 kohm tail trickles add current that does not follow ``ibias``. At tt the cell
draws 1.93 mW at a 100 MHz reference (``power_mw`` below).

Ports
-----

The subcircuit's ports are, in order:
``clkp clkn modp modn sel0 sel1 sel2 sel3 fb0 fb1 fb2 fb3 lead lag ibias vddh vdd vss``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Direction
     - Domain
     - Function
   * - ``clkp``, ``clkn``
     - in
     - CML, vddh
     - Ring clock (the I phase). The cell loads each with one HBT base.
   * - ``modp``, ``modn``
     - in
     - CML, vddh
     - Modulus output of the divider. It moves shortly after a rising edge of ``clkp`` and stays
       high for 1 to 3 ring periods.
   * - ``sel0`` to ``sel3``
     - in
     - CMOS, vdd
     - ``sel[i]`` high gives fb[i] the lag edge. It may move only while lead and lag are both
       low. Each is one 0.5 um inverter.
   * - ``fb0`` to ``fb3``
     - out
     - CMOS, vdd
     - Feedback edges to the four PFDs. Each drives one PFD input and 20 fF of wire.
   * - ``lead``, ``lag``
     - out
     - CMOS, vdd
     - Retimed modulus and its copy one period later. ``lag`` clocks the logic (10 fF of gates
       and 30 fF of wire). ``lead`` has the same driver. Left open, it moves the spacing
       error by 0.05 ps at tt.
   * - ``ibias``
     - in
     - current
     - 20 uA PTAT sourced into the pin, sunk by a diode-connected nMOS (0.41 to 0.52 V at the pin).
   * - ``vddh``
     - supply
     - 1.8 V
     - Flops and level shifters.
   * - ``vdd``
     - supply
     - 1.2 V
     - Converter amplifiers, buffers and muxes.
   * - ``vss``
     - supply
     - 0 V
     - Ground.

Testbenches
-----------

``bench/sel_tran.sp`` drives ``clkp``/``clkn`` and ``modp``/``modn`` from two CML drivers of kit
devices (an npn13G2 pair with rppd loads and a 0.7 mA tail, fed by pulse sources through 50 ohm
with 30 ps edges). Their outputs have a common mode of about ``vddh`` - 0.2 V and about 350 mV of
single-ended swing. The modulus pulse is two periods wide, starts 15 ps after a clock edge at the
drivers' inputs, and repeats every eight periods. The divider's own ``modp`` is one period wide;
the divider and selector bench (the divider's description) runs the selector on it. The select
pattern comes from pulse sources
through kit inverters into four kit flip-flops (``sg13g2_dfrbp_1``) clocked by the falling edge of
``lag``, so the selects move right after lag falls, as they do in the logic. Each fb drives an
``sg13g2_nand2_2`` input and 20 fF of ``cap_cpara``, and ``lag`` and ``lead`` each drive two
``sg13g2_inv_2`` inputs and 30 fF. The bias is a current source of 17, 20 and 26 uA at -40, 27
and 125 C. The deck runs at 3.0 GHz and then at 1.8 GHz with trapezoidal integration and a 4 ps
step limit. The first of six events warms the cell up and is left out.

``bench/sel_sweep.sp`` runs at 3.0 GHz with the modulus pulse repeating every four periods plus
8 ps, so its placement walks over the whole period in 44 pulses, and then again in 2 ps steps
across the ``clkp`` rising edge.

``bench/sel_measure.py`` runs either deck and prints the figures
(``python3 -m bench.sel_measure selector --corner ss`` or ``... sweep --corner ss``, with
``--temp``, ``--vdd``, ``--vddh`` and ``--passives`` for a crossing). Its tests are in
``tests/test_selector.py``.

.. list-table:: Figures of the selector benches
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``spacing_err_ps``
     - Clock-to-fb delay of every lag-selected fb edge less that of every lead-selected fb edge,
       over the four fb outputs and all events, the value of largest magnitude. The delay is taken
       from the ``clkp`` rising edge that captured the edge (lag's is one period after lead's),
       so this is the error of the lag-to-lead spacing against one clock period.
   * - ``clk_to_fb_ps``
     - Largest delay from the capturing ``clkp`` rising edge (differential zero crossing) to fb
       at ``vdd``/2.
   * - ``fb_rise_ps``, ``fb_fall_ps``
     - Largest 20 to 80% transition time at the fb pins.
   * - ``fb_glitch_mv``
     - Largest excursion of an fb pin from 50 ps before to 300 ps after a select crossing. The
       script fails if a select moves while lead or lag is high.
   * - ``power_mw``
     - Power from ``vddh`` and ``vdd`` at a 100 MHz reference: the quiet power plus the energy of
       one event once a reference cycle.
   * - ``lv_max_v``
     - Highest voltage on any ``vddh``-side net that touches a thin-oxide device.
   * - ``setup_margin_ps``
     - How long after the ``clkp`` rising edge the modulus may move before a capture is pushed
       out by more than 10 ps or its width is off by more than 10 ps.
   * - ``hold_margin_ps``
     - How long before the ``clkp`` rising edge the modulus may move and still be taken cleanly
       on the next edge.
   * - ``drift_ps``
     - Spread of the capture delay over modulus placements in the first half period after the
       ``clkp`` rising edge, where the divider's output falls.

Results
-------

All figures are from the schematic with estimated wire loads, without mismatch.

.. list-table:: ``python3 -m bench.sel_measure selector --corner C``, schematic, worst of 1.8 and 3.0 GHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``spacing_err_ps``
     - 0.43
     - 0.61
     - 0.35
   * - ``clk_to_fb_ps``
     - 523
     - 680
     - 419
   * - ``fb_rise_ps``
     - 69
     - 101
     - 48
   * - ``fb_fall_ps``
     - 69
     - 103
     - 49
   * - ``fb_glitch_mv``
     - 7.7
     - 6.5
     - 9.6
   * - ``power_mw``
     - 1.93
     - 1.98
     - 2.02
   * - ``lv_max_v``
     - 1.16
     - 1.17
     - 1.17
   * - CPU of the run (s)
     - 182
     - 180
     - 200

Against the first cut (144 MOS, NOR muxes, a 20 uA converter pair with a mirror gain of 3) the
clock-to-fb delay fell from 687 to 523 ps at tt and the spacing error from 0.73 to 0.43 ps, while
the fb edges slowed from 55 to 69 ps at tt and from 81 to 101 ps at ss, because the fb driver's
input now comes through a transmission gate.

.. list-table:: ``python3 -m bench.sel_measure sweep --corner C``, schematic, 3.0 GHz
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt
     - ss
   * - ``setup_margin_ps``
     - 288
     - 272
   * - ``hold_margin_ps``
     - 21
     - 29
   * - ``drift_ps``
     - 0.47
     - 1.29
   * - CPU of the run (s)
     - 179
     - 198

At 3.0 GHz and ss, sampling fails only for a modulus that moves between 272 and 304 ps after a
``clkp`` rising edge, that is 61 to 29 ps ahead of the next one. In the divider and selector
bench the divider's ``modp`` settles 75 ps ahead of that edge at ss and 3.0 GHz and 63 ps ahead at
the top of band 7 (3.24 GHz), against the 29 ps that the flop needs (``modulus_setup_ps``,
multi-modulus divider description, Results). The least at tt, ss and ff at either frequency is
52 ps, at tt and 3.79 GHz (``python3 -m bench.divider --corner tt``).

Crossings
---------

The spacing error stays below 1.4 ps at every crossing run.

.. list-table:: ``python3 -m bench.sel_measure selector`` with the crossing's options, schematic, worst of 1.8 and 3.0 GHz
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss, -40 C, low supply
     - ff, 125 C, low supply
     - ss, bcs passives
     - ff, wcs passives
   * - ``spacing_err_ps``
     - 1.32
     - 0.13
     - 0.41
     - 0.36
   * - ``clk_to_fb_ps``
     - 750
     - 449
     - 642
     - 444
   * - ``fb_rise_ps``
     - 86
     - 66
     - 91
     - 53
   * - ``fb_fall_ps``
     - 89
     - 68
     - 94
     - 54
   * - ``fb_glitch_mv``
     - 6.2
     - 8.7
     - 7.1
     - 10.4
   * - ``power_mw``
     - 1.25
     - 2.35
     - 2.08
     - 1.90
   * - ``lv_max_v``
     - 1.08
     - 1.13
     - 1.13
     - 1.23
   * - CPU of the run (s)
     - 204
     - 198
     - 202
     - 226

Open items
----------

The cell draws 1.93 mW at tt against its budget of 1.8 mW. The converters' faster pairs and the
trickles added about 0.28 mW to the first cut's 1.65 mW, and no attempt to cut it back has been
made. The loop's power row has room for it (12.58 mW in a 750 ns loop run against 20 mW).

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The converter output took 250 ps to cross mid-supply and fb took another 175 ps.
     - The converter's mirrors had a gain of 1 at 20 uA, and the inverters after it were
       overloaded.
     - Mirror gain of 3 and tapered inverters.
   * - With NAND-NAND muxes the spacing error reached 5 ps and moved with the select pattern.
     - An enabled NAND input has more Miller capacitance than a disabled one, so the load on the
       shared lead node changed with the number of muxes that chose lead.
     - A private inverter per mux on each of lead and lag.
   * - The first event after a long quiet time was 2.9 ps slower in one mux path.
     - The stack node between the data pMOS at ``vdd`` and the enable pMOS was left at about one
       threshold and decayed between events.
     - The enable pMOS is placed next to ``vdd``, so an enabled gate's stack node is held at
       ``vdd``.
   * - Lag led lead by 18.8 ps at ss and 3.0 GHz.
     - Lead drives the lag master's input pair and lag drove nothing alike.
     - A dummy master latch on lag.
   * - With the flops capturing on the falling edge of ``clkp``, lead's delay grew by 10 ps as
       the modulus moved from 0 to 100 ps after the rising edge (ss, 3.0 GHz), and the
       spacing error followed the divider's delay.
     - The lead master was transparent when the modulus arrived, while the lag master always
       opened on settled data.
     - Both flops capture on the rising edge, so both masters open on settled data. The
       capture delay now moves by at most 1.9 ps over the first half period.
   * - The bench moved the selects before lag fell at 3.0 GHz, and fb0 showed extra edges.
     - The select sources had a fixed delay shorter than the clock-to-lag delay.
     - The selects come from kit flops clocked by the falling edge of lag, and the script
       fails if a select moves while lead or lag is high.
   * - With 20 uA converter pairs and a mirror gain of 3, the one-period lead pulse of the divider
       did not reach fb at 3.59 GHz (tt): the mirror output rose 180 ps after the flop and its
       pulse died in the inverters.
     - The gain-3 mirrors ran at 10 uA a side, so their gates slewed slowly.
     - 60 uA pair with unit mirrors: lead 495 ps after the capture edge at 3.6 GHz, against 641 ps
       for a pulse that did not pass.
   * - With transmission-gate muxes, lead-selected edges came 2 ps later than lag-selected ones.
     - The lead gate's nMOS hung on the weak select inverter and the lag gate's on the strong
       external select driver, and the passing edge coupled into the weak gate.
     - A second select inverter, so both gates of each transmission gate come from inverters.
   * - With the lead and lag pins driven from the converter's first inverter, fb glitched by 337 mV
       at tt and 475 mV at ff.
     - The lag pin fell before ``lagi``, so selects taken from the pin's falling edge reached the
       muxes while ``lagi`` was still high.
     - Reverted: the pins follow ``leadi`` and ``lagi`` through two inverters.
   * - The first bench stopped with a singular matrix.
     - The rppd body terminal is on ``sub!``, which floated.
     - The decks declare ``.global sub!`` and tie it to ground.

Not run
-------

The quadrature spacing error under mismatch (30 samples, the specification's reported row) has
not been run, and the cell is not drawn, so no figure here comes from an extracted layout.
