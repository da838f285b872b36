Logic
=====

The logic runs the loop's digital side in two clock domains. The lag domain is clocked by ``lag``,
the one-period delayed copy of the divider output that the phase selector makes once a reference
cycle. It holds the third-order modulator, the DWA pointer, the phase-selection accumulator and the
divider ratio. The ref domain is clocked by ``ref_clk`` at 100 MHz. It holds the register block, the
start-up sequencer, the band search with its table, the retarget and the lock detection. A third
small domain counts ``div16`` edges for the band search. The lock detector also reads the ring's
phase, which a sampler in the analog part takes at each rising edge of ref. In lock the lag edges fall from about -0.3
to +2.4 ring periods around the rising edge of ref, so every crossing between the domains is taken
at the falling edge of ref, half a reference period from any lag edge. The principle of the lag
domain follows the paper "A 2.4-GHz Delta-Sigma Fractional-N Synthesizer with Space-Time Averaging
for Noise Reduction", Sections II and III.

``atrova_digital`` is the synthesisable top. ``atrova_logic`` is a simulation wrapper of the lag
domain alone, with the word and mode as parameters, which the transistor and model decks run under
d_cosim.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Contents
   * - ``atrova_digital``
     - Top: bias_ok synchroniser, ``div16`` Gray counter, the crossings at the falling edge of ref,
       status and read-back.
   * - ``atrova_registers``
     - Register block and the paired check of word and mode.
   * - ``atrova_sequencer``
     - Start-up wait, band search, retarget table, retries, hold and the retarget's hold pulse.
   * - ``atrova_lock``
     - locked and loss_of_lock, from the lag edge count and the sampled ring phase.
   * - ``atrova_lag_control``
     - Lag side of the word handshake, the mode change with its state scaling, and the lag edge
       Gray counter.
   * - ``atrova_lag_domain``
     - Modulator, DWA, divider ratio with saturation and the saturation assertion.
   * - ``atrova_modulator``
     - Error-feedback modulator with noise transfer function (1 - z^-1)^3 and a floor quantizer.
   * - ``atrova_dwa``
     - DWA pointer and the four lag bits (the phase-selection accumulator).
   * - ``atrova_logic``
     - Simulation top for d_cosim. It ties the word and mode from its parameters.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 16 48

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - ``fcw_int``
     - 5
     - 24
     - Integer part of the word. A write applies the pair of this value and the fraction last
       written.
   * - 1
     - ``fcw_frac``
     - 22
     - 1258291 (0.3)
     - Fraction of the word, 2^-22 a step. A write only stores it.
   * - 2
     - ``mode``
     - 1
     - 0
     - 0 averaging, 1 fallback.
   * - 3
     - ``band_override``
     - 1 + 3
     - 0
     - Bit 3 forces the band in bits 2:0.
   * - 4
     - ``status``
     - 9
     - 0
     - Bit 0 locked, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 4 cfg_error, 7:5 band,
       8 table_valid. Writing a 1 to bit 1 or bit 4 clears that bit.

Every write is checked as a pair of word and mode. The averaging mode takes 18.0 to 30.0 and the
fallback mode 19.0 to 27.99, where 27.99 is the code 27 + 4152361 · 2^-22 (the word rounded to
the nearest code, as ``bench/fcw.py`` rounds it). A refused ``fcw_int`` write keeps the old word,
sets the stored fraction back to the applied one, and sets cfg_error. A refused ``mode`` write
keeps the old mode and sets cfg_error. An override of a band that the search marked unusable is
refused the same way, and an override set before the search that names such a band is ignored at
the end of the search and sets cfg_error.

Start-up and band search
------------------------

After reset the sequencer holds the loop (``hold``, ``pfd_hold``), keeps the lag domain stopped
(divide by 16, ``sel`` = 0, modulator state cleared) and selects band 0. It then steps through these
states:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - State
     - Action
   * - ``WAIT_BIAS``
     - Waits for the synchronised ``bias_ok``.
   * - ``WAIT_TIME``
     - Counts ``WAIT_CYCLES`` reference cycles (15000, 150 us) from the moment both supplies are good.
   * - ``WAIT_LAG``
     - Counts lag edges over gates of 256 reference cycles and goes on once a gate holds at least
       128, that is once the ring runs above 800 MHz.
   * - ``SETTLE``
     - 16 reference cycles after each band change.
   * - ``COUNT``
     - Counts ``div16`` edges over 256 reference cycles (16 times the band's centre in units of the
       reference, 0.26% a count at 2.43 GHz). After a count above 480 (3.0 GHz) or after band 7
       the search ends, and the bands above stay unusable.
   * - ``PICK``
     - Chooses the usable band whose count is nearest 16·FCW. If no centre is within 7% of the
       target, the search runs again, up to three times, and then cal_fail is set with the loop on
       the nearest band. The override's band is taken instead if it is set and usable.
   * - ``RELEASE``
     - Sends the run request and the word to the lag side, and lets go of the loop four reference
       cycles after the lag side has acknowledged them.
   * - ``RUN``
     - Normal operation, with lock detection and retargets.

A drop of ``bias_ok`` in any state returns the sequencer to ``WAIT_BIAS`` and clears table_valid,
cal_done and cal_fail, so the next start calibrates again. Because the search always runs before
``RUN``, a retarget never finds table_valid low. A word or override written before the search has
ended is stored and used by the search's own pick, so it never skips the wait.

Note that ``WAIT_CYCLES`` is a parameter of ``atrova_digital``. The logic bench builds the logic with
1000 cycles (10 us) for every case but one, to keep Icarus within the bench's CPU time, and runs the
supply-ramp case with the full 15000.

In the logic bench's ``cold_averaging`` case (the fitted typical bands, FCW 24.3) bias_ok rose at
1.09 us, the search began at 13.67 us after one gate of lag activity, and locked rose at 34.08 us.
The search measured bands 0 to 5 (band 5 is the first centre above 3.0 GHz), six gates of
272 cycles (16.3 us).

Retarget
--------

A write of ``fcw_int`` that is accepted, a change of the override, and the near-top mode change below
start a retarget at the next reference cycle. The band whose count is nearest the new word (or the
override's band) and its cp_code are preset, and ``hold`` and ``pfd_hold`` rise for exactly two
reference cycles (20 ns). locked is cleared. The word reaches the lag side through the handshake,
and the modulator keeps its state.

The table's cp_code column is the parameter ``BAND_CP_CODES`` (two bits a band, band 0 lowest),
which is set from the oscillator's gain per band. Its default gives every band code 0 (15 uA),
because the ring's gain relative to its frequency is about the same in every band, and the loop
gain then depends on that ratio alone. At code 1 the ring's present gain of about 0.64·f per volt
puts band 0's crossover near 5.8 MHz and its phase margin at 47.9° (Behavioural loop model, Loop
gain and phase margin).

Settling boost
~~~~~~~~~~~~~~

A retarget from a word write or an override change ends with a settling boost. ``boost`` rises at the
reference edge at which ``hold`` falls and stays high for exactly 50 reference cycles (0.5 us). While
it is high, cp_code is forced to 3 (60 uA an element, about 3.8 times the charge of code 0 in the
model's pump fits), and the
filter's switch shorts the half of R1 next to C1, so the crossover and the zero move up together and
the phase margin holds. At the edge at which ``boost`` falls, cp_code returns to the table's code
for the band in use. Both outputs are registered on the rising edge of ref, so the code and the
switch change at the same edge.

A retarget during a boost ends it at once. ``boost`` falls as ``hold`` rises, cp_code takes the new
band's table code, and a boost of its own follows the new hold. ``boost`` is never asserted at cold
start, at a plain mode change, or at the near-top mode change that goes through a retarget, because
those keep the word. A drop of ``bias_ok`` clears it and sets cp_code to band 0's table code.

Mode change
-----------

A change of mode is sent to the lag side with the word. It takes effect at the first lag update in
which no element lags (``sel`` = 0), so that the lead edge is the mean edge. At that update the
modulator's three residues are scaled with the step: multiplied by four from fallback to averaging,
divided by four (truncated) from averaging to fallback. The residues keep two integer bits for this.
The accumulated error of the modulator, -(r1 - 2 r2 + r3) in steps, then stays the same in ring
periods, so the vector's mean edge does not jump. locked is cleared, and there is no hold pulse.

From fallback to averaging at a word of 27.7 or more, the change is made through a retarget of the
same word with the modulator's residues set to zero, because the scaled state swings the next ratios
by about 3.5 periods. A sweep of the reference sequence in Python (a design script that is not kept)
found no ratio above 31 after a scaled change at any word up to 27.99, so the restart is a margin.
The lag side acknowledges a request only after its mode change, so a second change never meets
residues that are still scaled.

Lock detection
--------------

The lock detector judges the lag edge by the ring's phase at each rising edge of ref. A phase
sampler in the analog part holds four clocked comparators on the outputs of the ring's four stages,
all clocked by the rising edge of ref, and returns ``ring_phase[3:0]``. Bit k is high while the
ring's phase, counted in periods from the rising crossing of I (``outp`` over ``outn``), lies less
than half a period after k/8, so the four bits form a thermometer code of the phase in eighths:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Phase (eighths of a period)
     - ``ring_phase[3:0]``
   * - 0, 1, 2, 3
     - 0001, 0011, 0111, 1111
   * - 4, 5, 6, 7
     - 1110, 1100, 1000, 0000

The code is taken by one flop on the falling edge of ref. Any other code is a bad cycle.

In lock the ring gains the word's fraction on the reference in every cycle. The detector therefore
adds ``fcw_frac`` into a 22-bit accumulator once a cycle and subtracts it from the sampled phase,
which leaves the ring's phase error against an ideal clock at the word, modulo one period. The lag
edge is a ring edge a whole number of periods after that phase, and the whole number is the sum of
the ratios that the modulator asked for, so the lag edge's place against the reference edge moves
exactly as this error does. The change of the error from one cycle to the next, taken within half
a period, is added into a walk that starts at zero where the current count begins. Phases are held
in units of 2^-22 period.

locked is set after 200 consecutive cycles in each of which exactly one lag edge was counted, the
sampled code was valid and the walk stayed within two ring periods, and only if the walk at the
200th cycle reads less than one eighth of a period. A reading lies up to an eighth below the true
phase, so a walk that reads under an eighth is under a quarter period in fact, and a ring that holds
its phase passes whatever its place in the eighth. A bad cycle restarts the count from its own
place, and a count that ends with a larger walk restarts from its last cycle. While locked, every
cycle is checked for the count, the code and the two-period window against the place kept from the
start of the count. A failing cycle clears locked and sets loss_of_lock if the lock is armed.

locked is also cleared by every retarget, mode change and search, and whenever the loop is held.
loss_of_lock is sticky. It is armed only by the first lock after a search, retarget or mode change,
because during the search lag runs at f/16, and it is cleared by writing a 1 to status bit 1.

The cycle-to-cycle step is taken within half a period, which holds while the ring is less than
0.5/FCW off the word (2% at 24.3, 1.7% at 30). At a frequency error above 0.5% the lag edge moves by
more than one reference period in 200 cycles, so it crosses the falling edge of ref and the count
check fails the run. The two checks overlap, and no frequency error can pass as a steady phase.

The ring's phase was chosen as the measure for these reasons:

* The PFDs' up and down pulses carry the phase error, but a quarter-period walk needs a
  time-to-digital converter finer than 80 ps at 3.0 GHz, and a delay-line window would not follow
  the ring period from band to band and corner to corner.
* A ring-clocked counter read at ref and at lag resolves one period, four times coarser than the
  walk rule, and needs a counter at the ring's rate.
* The quadrature outputs alone give quarters, with which a reading under a quarter bounds the walk
  only to half a period. The four stages give eighths in every band without calibration.
* The comparators switch at the reference rate, and the subtraction of the word's phase needs only
  the applied fraction, which the ref domain already holds.

A spacing error between the stages moves the eighths' boundaries. The walk rule compares the same
code with itself over time, so such an error widens the accepted walk by the error at most.

Lag domain
----------

In the averaging mode the step is a quarter period, the modulator's input is four times the
fractional part of the word, and

   Q[k] = 4 fcw_int + fcw_frac[21:20] + y[k],   div[k] = Q[k] / 4,

where y[k] is the modulator output for the fraction ``{fcw_frac[19:0], 2'b00}``. In the fallback
mode the step is one period, the input is ``fcw_frac`` and Q[k] = fcw_int + y[k].

The quantizer input is v[k] = f + 3 r[k-1] - 3 r[k-2] + r[k-3], where f is the input fraction and
r is the stored residue, v minus its floor (minus the quantization error). The output is
y[k] = floor(v[k]). Because every residue lies in [0, 1) in steady operation, y[k] lies in -3 to +4
about the quantized word. The residues are 24-bit registers with 22 fractional bits and v is a
28-bit signed sum.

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

In the averaging mode j = Q[k] mod 4 ones go to the elements ``pointer``, ``pointer + 1``, and so
on modulo 4, and the pointer advances by j. Element 3 is filled last, so the running counts obey
c_0 >= c_1 >= c_2 >= c_3 >= c_0 - 1. The single divider divides by floor(Q[k]/4) + N_3[k], the
integer part plus element 3's bit, and element i's edge is the lead edge delayed by
acc_i = c_i - c_3 ring periods, which is 0 or 1. The accumulator is kept as
``sel[i] <= sel[i] ^ N_i ^ N_3``, which is exact because acc_i never leaves {0, 1}. ``sel[3]`` is
always 0 and ``sel`` is always one of 0000, 0001, 0011 and 0111. In the fallback mode the DWA
receives no ones, so the pointer and ``sel`` hold at 0.

Number the divider cycles so that cycle k ends at lead edge k. The update on the falling edge of
``lag`` after edge k-1 computes Q[k] and the DWA bits N_i[k] once, and ``sel`` takes acc[k], the lag
bits used for edge k. ``ratio`` = floor(Q[k]/4) + N_3[k] - 16 is the length of cycle k. Element i's
cumulative ratio up to edge k is then the lead's cumulative ratio plus acc_i[k], as the space-time
averaging requires (the paper, Section III, equation (6)).

The divider samples its CML cells' bits about 4.5 ring periods after ``modp`` rises (see the
divider's description). A ratio loaded on the falling edge of ``lag`` reached the second cell too
late in the transistor loop (cycles of 21 and 27 where 23 and 25 were asked), so the ratio register
is clocked on the rising edge of ``lag``. Its input is the value that the falling edge would take,
from the modulator and pointer state of the last falling edge, so the outputs are the same, one
``lag`` pulse (about 0.33 ns) sooner. ``sel`` stays on the falling edge, because the selector's muxes
may switch only while lead and lag are both low.

``ratio`` is limited to 0 and 15 (divide ratios 16 and 31). A request outside 16 to 31 is saturated
and, in simulation, ``$error`` reports "divide ratio N saturated to M" at that edge. The assertion
sits inside ```ifndef SYNTHESIS``, which ``read_slang`` defines.

While ``run`` is low the lag domain clears its state and asks for 16. During and after reset
``ratio`` shows the word's integer part (the wrapper) or 0 (the whole logic) until the first rising
edge of ``lag``.

d_cosim boundary
----------------

``spice/logic.spice`` holds the subcircuit that the transistor deck uses::

   .subckt logic lag rst_n ratio0 ratio1 ratio2 ratio3 sel0 sel1 sel2 sel3 vdd vss

``lag`` and ``rst_n`` pass through an ``adc_bridge`` with thresholds at vdd/2 and 10 ps delays.
The bridged ``rst_n`` is forced high for the first 20 ps, because a ``rst_n`` held low from time 0
gives Icarus no falling edge, and the flops would then stay unknown while d_cosim keeps showing
its initial zeros (divide by 16). The d_cosim instance runs ``logic.vvp`` in Icarus with an output
delay of 200 ps. Each output goes through a ``dac_bridge`` (0 to vdd, 50 ps edges) and a kit
``sg13g2_buf_2``. Icarus under d_cosim maps the top module's ports in declaration order, inputs to
the first vector and outputs to the second, each bus most significant bit first:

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

``atrova_logic`` has no ``band``, ``cp_code``, ``hold`` or ``boost``. The settling, loop and ripple
decks tie those from kit tie cells, ``boost`` low, because none of them makes a retarget.

Only one Icarus simulation can run in one ngspice process, because libvvp holds one simulation.
Any other digital model in the same deck must use Verilator.

Ports
-----

Ports of ``atrova_digital``:

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - Reference, 100 MHz.
   * - ``lag``
     - in
     - 1
     - Lag-domain clock from the phase selector.
   * - ``div16``
     - in
     - 1
     - Last divider cell's output, counted by the band search.
   * - ``ring_phase``
     - in
     - 4
     - Ring phase at the last rising edge of ref, from the phase sampler, as the thermometer code
       of Lock detection.
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low.
   * - ``bias_ok``
     - in
     - 1
     - High when both supplies are good and the bias core has settled. Synchronised to ref.
   * - ``cfg_write``, ``cfg_address``, ``cfg_wdata``
     - in
     - 1, 3, 22
     - Register write, taken on the rising edge of ref.
   * - ``cfg_rdata``
     - out
     - 22
     - Register read-back at ``cfg_address``.
   * - ``status``
     - out
     - 9
     - Status register, as read at address 4.
   * - ``ratio``
     - out
     - 4
     - Divide ratio minus 16 for the next divider cycle. 0 (divide by 16) during the search.
   * - ``sel``
     - out
     - 4
     - Lag bit of each element for the next feedback edge. 1 selects ``lag``.
   * - ``band``
     - out
     - 3
     - Oscillator band.
   * - ``cp_code``
     - out
     - 2
     - Pump element current, 15 uA · (1 + code).
   * - ``hold``
     - out
     - 1
     - Ties vctrl and C1 to vref_mid.
   * - ``pfd_hold``
     - out
     - 1
     - Holds the four PFDs in reset, so the pumps steer into the dummy node.
   * - ``boost``
     - out
     - 1
     - Settling boost for 50 reference cycles after a retarget's hold. Closes the filter's switch
       across the half of R1 next to C1, while cp_code reads 3.

``hold`` and ``pfd_hold`` are the same signal. The PFDs are held through the retarget's 20 ns pulse
as well as through the search, so that the pull-in after the pulse starts from cleared PFD states.

Testbenches
-----------

Logic bench
~~~~~~~~~~~

``python3 -m bench.logic`` compiles ``tests/rtl/tb_digital.sv`` with the whole logic twice (with
``WAIT_CYCLES`` at 1000 and at 15000), runs each case in its own ``vvp``, runs the reset test, and
prints ``failures``, ``cases`` and ``reset_unknown``. It works in ``$SIGNOFF_DIR/logic`` or
``build/logic``, which it empties first, and keeps each case's log there. It exits non-zero when a
tool is missing, a compile or a simulation fails, the parameter file is missing or garbled, or any
printed line is not one it knows. A saturation error from the lag domain counts as a failure of its
case.

The testbench closes the loop around a behavioural model. The ring's frequency is the band's centre
plus its gain times (vtune - vref_mid), and its phase is integrated between reference edges. The
divider places lead, lag (one period later, high for two periods), the four feedback edges (lead or
lag as ``sel`` says) and ``div16`` from that phase, and reads ``ratio`` 4.5 periods after lead. Four
tri-state PFDs give the net pump time of each reference cycle, and a type-2 loop with a critically
damped response of time constant ``loop_tau_s`` moves vtune, limited to the control window. ``hold``
puts vtune at vref_mid, and ``pfd_hold`` clears the PFDs. The model takes the logic's outputs at each
rising edge of ref. At the same edge it samples the ring's phase as the phase sampler would and
drives ``ring_phase`` 0.15 ns later, the assumed delay of a comparator and its level shifter. The
sampled phase is noiseless except in ``jitter_fallback``.

The model's parameters are read from a text file, ``tests/cases/logic_parameters_tt.txt`` by
default. It holds one ``name value`` pair a line in SI units, and lines starting with ``#`` are
comments. Every name below must appear once, and any other name is an error:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Name
     - Value
   * - ``reference_hz``
     - Reference frequency (Hz).
   * - ``vref_mid_v``
     - Hold voltage and centre of the control window (V).
   * - ``window_low_v``, ``window_high_v``
     - Control window (V).
   * - ``loop_tau_s``
     - The loop's settling time constant (s), 1/ωn of a critically damped type-2 response.
   * - ``band0_centre_hz`` to ``band7_centre_hz``
     - Each band's frequency at vref_mid (Hz).
   * - ``band0_gain_hz_per_v`` to ``band7_gain_hz_per_v``
     - Each band's oscillator gain (Hz/V).
   * - ``band0_count_256`` to ``band7_count_256``
     - Each band's div16 count over 256 reference cycles at its centre; the bench checks it against
       the centre.

The files ``tests/cases/logic_parameters_tt.txt`` (and ``_ss``, ``_ff``) are generated by
``model/logic_parameters.py`` from the model bench's fits at each corner, and the bench reads the
typical one.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - What it checks
   * - ``cold_averaging``, ``cold_fallback``
     - FCW 24.3. The search starts after the wait, holds the loop at 16, measures every band up to
       the first above 3.0 GHz within one count of 16 · centre / 100 MHz and picks the nearest. No
       loss_of_lock from the search, then lock and 2000 cycles with locked held.
   * - ``offset_averaging_*``, ``offset_fallback_*``
     - FCW 24.3, 24.3001, 27.7 and 29.9 (averaging) and 24.3, 24.3001 and 27.7 (fallback, where 29.9
       is not a legal word). After lock, lag is moved by -0.5, -0.25, 0, 0.25 and 0.5 ring period,
       2000 cycles each. locked stays high and loss_of_lock clear.
   * - ``refused_words``
     - 30.7, 31.0 and 17.75 in averaging, and 29.3 in fallback at 24.3. cfg_error is set, the old
       word and mode read back, band and lock are unchanged, and a write clears cfg_error.
   * - ``override_at_reset``
     - Band 3 forced before the search. The search still runs and the loop takes band 3, a retarget
       to 28.3 keeps band 3, and clearing the override takes the table's band for 28.3 and locks.
   * - ``silent_ring``
     - No lag edges for 100 us after the wait. No search and no cal_fail, then the search runs and
       the loop locks.
   * - ``band_edges``
     - FCW 24.3 lies 0.5% above the top of the highest band centred below it and 1.5% above the
       bottom of the next band, at four phases of the ring against the count gate. The upper band
       is chosen, and the loop locks with vtune inside the window.
   * - ``supply_ramp``
     - The full 150 us wait. vddh first, vdd over 1 ms, reset released at 0.8 V and bias_ok at
       1.1 V. The search starts 150 us or more after both supplies are good, then the loop locks.
   * - ``short_band``
     - The band nearest FCW 24.3 tops out 200 ppm short of it. The band is chosen without cal_fail,
       locked never rises in 120 us, and loss_of_lock stays clear.
   * - ``jitter_fallback``
     - FCW 24.3 in fallback with 16 ps rms of seeded white jitter on the sampled phase (the
       architecture's estimate of the fallback mode's integrated jitter). Lock, then 10,000 cycles
       with locked held and loss_of_lock clear.
   * - ``retarget``
     - 24.3 to 26.7 in lock. locked is cleared, the table's band and its cp_code are preset, one
       hold pulse of 20 ns, one boost of 50 reference cycles with the table's code after it, then
       lock again with loss_of_lock clear.
   * - ``boost``
     - No boost and the table's cp_code through cold start and lock at 24.3. A retarget to 26.7
       gives one boost that rises at the edge where hold falls, lasts 50 reference cycles with
       cp_code 3 in every one, and leaves the table's code for the new band. A retarget to 24.3 and,
       20 cycles into its boost, one back to 26.7 ends that boost as hold rises and gives a third
       boost of 50 cycles. The loop locks after each.
   * - ``mode_change``
     - Averaging to fallback and back at 24.3. locked is cleared each time, the state is divided
       and multiplied by four once each, no hold pulse and no boost, then lock again.
   * - ``top_change``
     - Fallback to averaging at 27.9. One retarget with the modulator restarted, no saturation,
       no boost, then lock again.
   * - ``failing_calibration``
     - Every band scaled so that band 0 stays 5% above FCW 24.3 at the low end of the window. Four
       searches, cal_fail, and the loop released on the nearest band without lock.

Every case also fails on an output that the model reads as unknown, on any search cycle without
``hold``, ``pfd_hold``, ratio 16 and ``sel`` = 0, on a cycle with ``boost`` high and cp_code other
than 3 or ``hold`` high, and on a saturation error. The cold cases also fail on any boost. The
model's loop gain does not follow cp_code, so the boost changes no lock time in this bench.

Lock detector bench
~~~~~~~~~~~~~~~~~~~

``tests/rtl/tb_lock.sv`` drives ``atrova_lock`` alone with a ring phase that it builds from a word
fraction, an offset, a steady drift and a ramp that starts after lock, sampled into the code of Lock
detection. It can also plant one double lag count, one broken code, one restart and one write that
clears loss_of_lock, and prints each change of locked and loss_of_lock with its cycle. The pytest
cases below read it.

Reset test
~~~~~~~~~~

``tests/rtl/tb_reset.sv`` drives every input of ``atrova_digital`` and of ``atrova_logic``, with
``ref_clk``, ``lag``, ``div16`` and ``ring_phase`` running at unrelated rates and ``bias_ok`` high.
It samples every output bit and ``cfg_rdata`` at all eight addresses in reset and 20 reference
cycles after it, and prints each bit that is x or z at either sample and their number as
``reset_unknown``.

Unit tests
~~~~~~~~~~

``python3 -m pytest -q tests/test_logic.py`` holds these cases on the logic:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Checks
   * - averaging 24.3, 24.3001, 18.0, 29.9, 30.0; fallback 19.3, 24.3, 27.7; 20,000 cycles each
       of ``atrova_logic``
     - bit-exact against ``model/lag_domain.py``; mean four-element ratio within 1e-4 of the word;
       divide ratio 17 to 31 (averaging) or 16 to 31 (fallback); each element's cumulative count
       equal to the lead's cumulative ratio plus acc_i; outputs after reset
   * - averaging 30.7 and fallback 16.5 through the lag domain's ports
     - the assertion fires exactly in the cycles that ask for 32 or 15, with the ratio saturated
   * - mode changes every 97 updates at 24.3, 27.9 and 19.1, and at 27.9 with the restart, through
       ``atrova_lag_control`` and ``atrova_lag_domain``
     - bit-exact against a reference of the scaled state; every change at an update with no
       lagging element; accumulated error of the mean edge under 2.5 periods; the same reference
       without the scaling does not match
   * - the logic bench's reader, the reset test's reader
     - known lines read; a missing end, a wrong count, a foreign case, an unknown line and an
       empty output raise an error; a saturation error counts as a failure
   * - the reset test on a copy of the logic with cp_code's reset removed
     - 0 unknown outputs on the logic, exactly cp_code's two bits on the copy
   * - the logic bench's ``boost`` case on copies with a boost of 49 and of 51 cycles and with
       cp_code left at 3, ``cold_averaging`` on a copy that boosts at the release, ``top_change``
       on a copy that boosts at every retarget
     - each copy fails its case with the matching message
   * - ``bench.logic`` on the case ``retarget``; with a missing, a garbled and a short parameter
       file, and with no tools on the path
     - prints failures = 0, cases = 1 and reset_unknown = 0; exits non-zero in each of the others
   * - ``atrova_lock`` in ``tb_lock.sv``: a steady phase at fractions 0.3, 0, 0.77 and 0.3001
     - locked rises exactly 200 cycles after enable, and nothing else changes in 1000 cycles
   * - walks of 0.3 and 1 period in 200 cycles, both signs
     - no lock in 2000 cycles
   * - a walk of 0.04 period in 200 cycles
     - one lock and nothing else
   * - a ramp of ±0.01 period a cycle from cycle 300, after lock
     - locked falls and loss_of_lock rises together between cycles 487 and 513 (a walk of 1.87 to
       2.13 periods)
   * - a double lag count or a broken code at cycle 400, a clearing write at 700
     - locked falls and loss_of_lock rises at 400, locked again at 600, loss_of_lock clear at 700
   * - a restart at 250 and a double count at 300
     - locked falls at 250, relocks at 500, loss_of_lock never set
   * - the lock bench's reader
     - a missing end, a short run and an unknown line raise an error
   * - ``read_slang rtl/*.sv --top T; synth -top T`` for ``atrova_digital`` and
       ``atrova_lag_domain``
     - synthesises without error

Results
-------

Every figure below comes from the RTL in Icarus, closed around the behavioural loop model with the
fitted parameter file named in the run. CPU times are user time for the whole command.

.. list-table::
   :header-rows: 1
   :widths: 46 38 16

   * - Run
     - Figures
     - Source
   * - ``python3 -m bench.logic``
     - failures = 0, cases = 21, reset_unknown = 0, in 51.4 s of CPU time
     - model, tt fits
   * - ``python3 -m bench.logic --parameters tests/cases/logic_parameters_ss.txt``
     - failures = 0, cases = 21, reset_unknown = 0, in 42.4 s
     - model, ss fits
   * - ``python3 -m bench.logic --parameters tests/cases/logic_parameters_ff.txt``
     - failures = 0, cases = 21, reset_unknown = 0, in 48.2 s
     - model, ff fits
   * - ``python3 -m pytest -q tests/test_logic.py``
     - 65 passed, 64.6 s of CPU time
     - RTL and model
   * - ``yosys -p "read_slang rtl/*.sv --top atrova_digital; synth -top atrova_digital; stat"``
     - 4770 generic cells, 484 of them flip-flops
     - RTL

The notes that ``python3 -m bench.logic`` printed at the typical fits:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Note
   * - ``cold_averaging``
     - bias_ok at 1.09 us, search from 13.67 us, locked at 34.08 us
   * - ``cold_fallback``
     - bias_ok at 1.11 us, search from 13.69 us, locked at 34.29 us
   * - ``supply_ramp``
     - vdd good at 926.7 us, search at 1084.3 us
   * - ``short_band``
     - locked never set, vtune at 0.900 V (the top of the window) and the ring at 2.429514 GHz
       after 120 us
   * - ``jitter_fallback``
     - locked at 34.29 us, as without jitter
   * - ``retarget``
     - locked again at 38.73 us
   * - ``boost``
     - locked again at 40.70 us after a boost of 50 cycles

With ``tests/faults/logic_word_check.patch`` applied to a copy of the project, ``python3 -m
bench.logic`` failed ``refused_words`` alone (30.7 accepted and read back, and saturation errors
at the cycles that asked for 32), and every other case passed. The same check was run again with
the ``boost`` case in the bench (21 cases), with the same result.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Signal
     - From, to
     - How
   * - lag edge count
     - lag, ref
     - 4-bit Gray counter on the rising edge of lag, two flops on the falling edge of ref.
   * - ``div16`` edge count
     - div16, ref
     - 4-bit Gray counter, two flops on the falling edge of ref.
   * - word, mode, run, restart
     - ref, lag
     - A bundle held in registers on the falling edge of ref with a request toggle, two flops on the
       falling edge of lag, and an acknowledge toggle back through two flops on the falling edge of
       ref.
   * - ``ring_phase``
     - analog, ref
     - Launched by the sampler on the rising edge of ref and taken by one flop on the falling edge,
       so it needs no synchroniser. The sampler's own comparators resolve for half a reference
       period.
   * - ``bias_ok``
     - analog, ref
     - Two flops on the rising edge of ref.

Open items
----------

* The phase sampler is not designed. The logic bench drives ``ring_phase`` from its model, and no
  deck connects it yet. The cell needs four comparators clocked by the rising edge of ref on the
  ring's four stage outputs, which are ``outp`` and the outputs one, two and three stage delays
  after it (``a1`` and ``a3`` in the polarity that follows ``outp``, and ``outqb``), with level
  shifters to vdd. ``a1`` and ``a3`` are not ports of the oscillator yet, and the
  comparators' inputs must join the loads of the oscillator bench, equal on all four stages.
* The OpenROAD flow script is not built. ``ring_phase`` is a path from the sampler's rising edge
  of ref to the logic's falling edge, and needs an input delay there.

Design failures
---------------

* ``read_slang`` flattened the hierarchy into the top that it chose, so ``synth -top`` of another
  module found no module. The synthesis test names the top with ``--top``, and ``atrova_logic`` is
  left out of synthesis.
* Icarus 13 does not support ``inside``, warns about constant selects in ``always_comb``, and
  returned 1 from ``$isunknown`` on known values. The RTL uses continuous assignments and the
  testbenches test ``^value === 1'bx``.
* In Icarus 13, a ``case`` on a ``string``, ``$sscanf`` into a ``string`` and string-indexed
  arrays failed at run time ("%cmp/u operand width mismatch"), and ``%d_`` in ``$sscanf`` took the
  underscore as part of the number. The testbench reads each name into a 256-bit vector and
  compares whole names, and the reset test uses fixed arrays.
* A reset input initialised low at time 0 gave no falling edge, so the flops stayed unknown. The
  testbenches and the model's reset source start high and then fall.
* The first testbench chose its next event by scanning eleven event times at every step and cost
  100 ms of CPU time for each microsecond simulated. The ring's edges are now scheduled as delayed
  assignments from each lead edge, and the loop waits only on the next reference edge or the next
  lead edge (18 ms a microsecond).
* With the lag edge counter on the falling edge of ``lag``, a copy of the logic that read it on the
  rising edge of ref still passed the offset cases, because ``lag`` falls two ring periods after it
  rises and the count window missed it. The counter now counts rising edges, and the same copy
  fails.
* The ``mode_change`` case first waited for lock straight after the second write and took the lock
  from before the change for a new one. It now checks that locked has fallen first.
* With the parameter file fitted from the model bench, ``band_edges``, ``short_band`` and
  ``failing_calibration`` failed (8 failures in all), because they set bands 4 and 5 by number and
  the fitted band 3 sits on 24.3. The cases now take the bands either side of the word, or the
  nearest band, from the file.
* ``failing_calibration`` first scaled every centre to 60%, which left band 7 within 7% of the word
  at the typical fits. At 55% it passed there, but with the ff fits band 7 tunes 10% above its
  centre and locked at 111 us, which is right for a band that reaches the word. A slower ring puts
  band 0 under the search's 800 MHz activity check at ff, so the case now makes the ring too fast.
* A broken sampler code first became the reference of the next cycle's step, so the count after
  it ended with a false walk and the lock bench relocked one count late. The step after a broken
  code is now taken from the last valid reading.

Attempts at ``short_band`` (the architecture's Lock section, design review R14):

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Detector
     - Result of ``python3 -m bench.logic``
   * - 1
     - One lag edge between falling edges of ref for 200 cycles. The inputs ``ref_clk``, ``lag``
       and ``div16`` give no distance of the lag edge in ring periods, so the window was half a
       reference period each way and the walk was not measured.
     - fail, locked set four times and loss_of_lock set in 120 us (the nominal band table)
   * - 2
     - The sampled ring phase of Lock detection, with the two-period window and the walk under a
       quarter period.
     - pass, locked never set in 120 us, the ring 200 ppm short at the top of the window

Not run
-------

* The phase sampler on transistors, which is not designed. The lock detector has met jitter only
  as the white, seeded 16 ps rms of ``jitter_fallback``, not with the ring's own noise spectrum.
* The settling bench. It runs ``atrova_logic``, the lag domain alone, whose ports and behaviour did
  not change.
* A Verilator build of ``atrova_digital`` and the OpenROAD flow.
