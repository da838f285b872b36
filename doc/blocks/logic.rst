Logic: lag domain
=================

The lag domain holds the third-order modulator, the DWA pointer, the phase-selection accumulator
and the divider ratio. Every register but the ratio's is clocked by the falling edge of ``lag``, the one-period
delayed copy of the divider output that the phase selector makes once a reference cycle. Because
``lag`` falls after ``lead`` has fallen, ``sel[3:0]`` changes only while both are low, which is the
window in which the selector's muxes may switch (the architecture, Blocks, Phase selector). The
principle follows the paper "A 2.4-GHz Delta-Sigma Fractional-N Synthesizer with Space-Time
Averaging for Noise Reduction", Sections II and III.

The registers, the sequencer, the band search and the lock detection run on ``ref`` and are not
part of this block yet.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Contents
   * - ``atrova_modulator``
     - Error-feedback modulator with noise transfer function (1 - z^-1)^3 and a floor quantizer.
   * - ``atrova_dwa``
     - DWA pointer and the four lag bits (the phase-selection accumulator).
   * - ``atrova_lag_domain``
     - Modulator, DWA, divider ratio with saturation and the saturation assertion.
   * - ``atrova_logic``
     - Simulation top for d_cosim. It ties the word and mode from its parameters.

Ports of atrova_lag_domain
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 10 10 65

   * - Port
     - Direction
     - Width
     - Function
   * - ``lag``
     - in
     - 1
     - Clock. Registers update on its falling edge.
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low.
   * - ``mode``
     - in
     - 1
     - 0 averaging (step 1/4, four elements), 1 fallback (step 1, M = 1).
   * - ``fcw_int``
     - in
     - 5
     - Integer part of the word, 18 to 30.
   * - ``fcw_frac``
     - in
     - 22
     - Fractional part of the word, 2^-22 a step (23.8 Hz at 100 MHz).
   * - ``ratio``
     - out
     - 4
     - Divide ratio minus 16 for the next divider cycle, saturating at 16 and 31.
   * - ``sel``
     - out
     - 4
     - Lag bit of each element for the next feedback edge. 1 selects ``lag``.

``atrova_logic`` has the ports ``lag``, ``rst_n``, ``ratio[3:0]`` and ``sel[3:0]`` and the
parameters ``FCW_INT`` (default 24), ``FCW_FRAC`` (default 1258291, that is 0.3) and ``MODE``
(default 0). It is placed inside ```ifndef SYNTHESIS`` because ``read_slang`` otherwise takes it
as the top and flattens ``atrova_lag_domain`` into it, after which ``synth -top
atrova_lag_domain`` finds no such module.

Modulator
---------

Each cycle asks for a total of Q[k] steps. In the averaging mode the step is a quarter period,
the modulator's input is four times the fractional part of the word, and

   Q[k] = 4 fcw_int + fcw_frac[21:20] + y[k],   div[k] = Q[k] / 4,

where y[k] is the modulator output for the fraction ``{fcw_frac[19:0], 2'b00}``. In the fallback
mode the step is one period, the input is ``fcw_frac`` and Q[k] = fcw_int + y[k].

The quantizer input is v[k] = f + 3 r[k-1] - 3 r[k-2] + r[k-3], where f is the input fraction and
r is the stored residue, v minus its floor (minus the quantization error). The output is
y[k] = floor(v[k]). Because every residue lies in [0, 1), y[k] lies in -3 to +4 about the
quantized word. The residues are 22-bit registers and v is a 26-bit signed sum.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mode
     - Word
     - Q[k] / step
     - Divider ratio
   * - averaging
     - 18.0 to 30.0
     - 17.25 to 31
     - 17 to 31
   * - fallback
     - 24.3
     - 21 to 28
     - 21 to 28
   * - fallback
     - 19.0 to 27.99
     - 16 to 31
     - 16 to 31

DWA and phase selection
-----------------------

In the averaging mode j = Q[k] mod 4 ones go to the elements ``pointer``, ``pointer + 1``, and so
on modulo 4, and the pointer advances by j. Element 3 is filled last, so the running counts obey
c_0 >= c_1 >= c_2 >= c_3 >= c_0 - 1. The single divider divides by floor(Q[k]/4) + N_3[k], the
integer part plus element 3's bit, and element i's edge is the lead edge delayed by
acc_i = c_i - c_3 ring periods, which is 0 or 1. The accumulator is kept as
``sel[i] <= sel[i] ^ N_i ^ N_3``, which is exact because acc_i never leaves {0, 1}. ``sel[3]`` is
always 0 and ``sel`` is always one of 0000, 0001, 0011 and 0111.

In the fallback mode the DWA receives no ones, so the pointer and ``sel`` hold. They are 0 from
reset, and every element takes ``lead``. A mode change must therefore be applied only in a cycle
with ``sel`` = 0, which is the job of the crossing logic on ``ref``.

Cycle alignment
---------------

Number the divider cycles so that cycle k ends at lead edge k. The update on the falling edge of
``lag`` after edge k-1 computes Q[k] and the DWA bits N_i[k] once and loads both outputs from them:

* ``ratio`` = floor(Q[k]/4) + N_3[k] - 16, the length of cycle k, which ends at edge k;
* ``sel`` = acc[k], the lag bits after cycle k's bits are added, used for edge k.

Element i's cumulative ratio up to edge k is then the lead's cumulative ratio plus acc_i[k], as
the space-time averaging requires (the paper, Section III, equation (6)). Taking ``sel`` one
update earlier or later than ``ratio`` would give each element the wrong extra period in every
cycle that moves the pointer, which turns the averaging into noise.

The divider must read ``ratio`` after the update and before it samples each bit in cycle k. The
divider built here samples its CML cells' bits early, about 4.5 ring periods after ``modp`` rises
(its early modulus copy, see the divider's description). On the falling edge of ``lag`` the
update came 0.85 ns after lead edge k-1 in the transistor loop, and the ratio reached the
divider's second cell after that cell had sampled ratio1: the cycles came as 21 and 27 where 23
and 25 were asked. The ratio register is therefore clocked on the rising edge of ``lag``. Its
input is then already the value that the falling edge would take (the modulator and pointer state
of the last falling edge), so the outputs are the same, one ``lag`` pulse (about 0.33 ns) sooner.
``sel`` stays on the falling edge.

Ratio and saturation
--------------------

``ratio`` is the divide ratio minus 16, limited to 0 and 15 (divide ratios 16 and 31). A request
outside 16 to 31 is saturated and, in simulation, ``$error`` reports "divide ratio N saturated to
M" at that edge. The assertion sits inside ```ifndef SYNTHESIS``, which ``read_slang`` defines.
Averaging at 30.7 asks for 32 in about 2.5% of cycles and fallback below 19.0 asks for less than
16. Either breaks the averaging or the word's mean, and the register block must refuse such
words.

Reset
-----

``rst_n`` is asynchronous and active low. During and after reset the residues, the pointer and
``sel`` are 0, and ``ratio`` shows the word's integer part, saturated, until the first ``lag``
rising edge. The word's value is taken through a mux behind a ``running`` flop, because the reset
values of the registers are constants.

d_cosim boundary
----------------

``spice/logic.spice`` holds the subcircuit that the transistor deck uses::

   .subckt logic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vdd vss

``lag`` and ``rst_n`` pass through an ``adc_bridge`` with thresholds at vdd/2 and 10 ps delays.
The bridged ``rst_n`` is forced high for the first 20 ps, because a ``rst_n`` held low from time 0
gives Icarus no falling edge, and the flops would then stay unknown while d_cosim keeps showing
its initial zeros (divide by 16). A deck may therefore start ``rst_n`` low or high. The d_cosim
instance runs ``logic.vvp`` in Icarus with an output delay of 200 ps. Each output goes
through a ``dac_bridge`` (0 to vdd, 50 ps edges) and a kit ``sg13g2_buf_2``, so the analog blocks
see a real driver. The subcircuit includes ``sg13g2_stdcell.spice`` from the kit's sourcepath
itself, so a deck that includes it too gets redefinition warnings and nothing else.

Icarus under d_cosim maps the top module's ports in declaration order, inputs to the first vector
and outputs to the second, and each bus most significant bit first:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Digital nodes, in order
   * - inputs
     - ``lag`` ``rst_n``
   * - outputs
     - ``ratio3`` ``ratio2`` ``ratio1`` ``ratio0`` ``sel3`` ``sel2`` ``sel1`` ``sel0``

The word and mode are compiled into ``logic.vvp`` as parameters of ``atrova_logic``::

   iverilog -g2012 -o logic.vvp -s atrova_logic -Patrova_logic.FCW_INT=24 \
       -Patrova_logic.FCW_FRAC=1258291 -Patrova_logic.MODE=0 rtl/*.sv

``make rtl`` builds the same file with the default parameters into ``build/rtl/logic.vvp``.

Only one Icarus simulation can run in one ngspice process, because libvvp holds one simulation.
A second ivlng instance fails with "This VVP simulation has already run and can not be reused".
Any other digital model in the same deck must use Verilator, with its own ``irreversible`` value.

Verification
------------

``tests/test_logic.py`` compiles the testbenches in ``tests/rtl/`` with Icarus into
``build/rtl-tests/``, runs them and compares every cycle, bit for bit, with the Python reference
in ``model/lag_domain.py``. The reference counts each element's ones directly and takes
acc_i = c_i - c_3, so it does not share the XOR form of the RTL. The testbench monitor
(``tests/rtl/lag_monitor.sv``) checks on its own that no output is unknown after reset, that
``sel`` is a thermometer below element 3, that the ratio stays in range and that the four
elements' mean ratio equals the word. The reader of its output rejects any line it does not
know.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Checks
   * - averaging 24.3, 24.3001, 18.0, 29.9, 30.0; fallback 19.3, 24.3, 27.7; 20,000 cycles each
     - bit-exact against the reference; mean four-element ratio within 1e-4 of the word;
       divide ratio 17 to 31 (averaging) or 16 to 31 (fallback); every acc_i in {0, 1}; each
       element's cumulative count equal to the lead's cumulative ratio plus acc_i; outputs after
       reset
   * - averaging 30.7 through the module ports, with a second reset after 37 cycles
     - the assertion fires exactly in the cycles that ask for 32, ``ratio`` is 15 there, the
       monitor reports the mean off the word, both resets give 14 and 0000
   * - fallback 16.5 through the module ports
     - the assertion fires exactly in the cycles that ask for 15, ``ratio`` is 0 there
   * - garbled testbench output, missing failure count, missing vvp or source
     - the reader or runner raises an error
   * - reference known answers (24.25 averaging, half a step from zero state)
     - exact sequences
   * - ``read_slang rtl/*.sv; synth -top atrova_lag_domain``
     - synthesises without error
   * - ``bench/model_logic.sp`` through ``model/logic_boundary.py``, with ``rst_n`` starting
       high and starting low
     - the subcircuit's buffered outputs, decoded at every ``lag`` edge, match the reference, and
       the word's integer part is held during reset

All 29 cases of ``python3 -m pytest -q tests/test_logic.py`` pass in about 35 s, with the loop
model run and the model's measurement cases that the file also holds (see the model document).
The first run adds about 20 s for the Verilator build of the model's divider.

Yosys maps ``atrova_lag_domain`` to 808 generic cells, 77 of them flip-flops (66 residue bits,
2 pointer bits, 4 lag bits, 4 ratio bits and ``running``).

Problems met
------------

* ``read_slang`` flattened the hierarchy into ``atrova_logic``, so ``synth -top
  atrova_lag_domain`` found no module. ``atrova_logic`` is now left out of synthesis.
* Icarus 13 does not support ``inside`` and warns about constant selects in ``always_comb``. The
  monitor compares explicitly, and the RTL uses continuous assignments.
* Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known values. The monitor tests
  ``^{ratio, sel} === 1'bx`` instead.
* A reset input initialised low at time 0 gave no falling edge, so the flops stayed unknown. The
  testbenches and the model's reset source start high and then fall, and the boundary subcircuit
  makes the edge itself. Under d_cosim the unknown outputs were not even reported, because Icarus
  raises no value change for the initial X, so the divider saw ratio 0.
