Behavioural loop model
======================

The model closes the loop in ngspice around the product's own lag-domain logic. The ring is a
Verilog-A module compiled by OpenVAF, the divider and lead/lag selection are Verilog built by
Verilator, the logic runs in Icarus under d_cosim, the PFDs are XSPICE flip-flops and the pumps a
B source. The filter is R and C with the two hold switches. Every parameter comes from short block
runs at the corner, made in the same command (``model/fit.py``). Random jitter is an estimate from
``.noise`` at bias points and the ring's impulse sensitivity, through the linearised loop.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 26 58

   * - Block
     - Source
     - Model
   * - Ring
     - ``model/ring.va``
     - Phase in cycles integrated with ``idt`` on the ``cycles`` port. The frequency follows one of
       two band curves, each quadratic through the band's frequencies at the window's ends and
       centre and straight on at the end slopes outside the window. ``select`` moves from the
       first to the second at a word step. A static gain from ``vddh`` is added. The I and Q
       outputs are tanh(2.5 sin) and tanh(-2.5 cos) of the phase, 350 mV below ``vddh``. With
       ``ratio_a`` and ``ratio_b`` set, ``divided`` is the sine of the phase over an exact,
       unquantised divider ratio, which moves with ``select``. It is held at -1 V otherwise.
   * - Divider, lead/lag
     - ``model/mmd_selector.v``
     - Counter on the ring's rising edges that reads ``ratio`` on the last count of each cycle.
       ``lag`` is ``lead`` one period later, and ``fb[i]`` is ``lag`` when ``sel[i]`` is set. All
       outputs come the fitted selector delay after the ring edge.
   * - Logic
     - ``model/model_logic.sv``
     - Two ``atrova_logic`` instances, at the word before and after a step. The second leaves
       reset at the first falling edge of ``lag`` after the step, so its modulator starts afresh
       as after a retarget. Output delay 200 ps.
   * - PFDs
     - XSPICE
     - Four tri-state PFDs of ``d_dff`` flops reset through a ``d_and``. The gate's delay makes
       the UP and DN overlap equal to the fitted reset overlap. The reference reaches them
       through a ``d_buffer`` of the static offset. They are held in reset until the reference
       starts and through a retarget's 20 ns hold, as the logic's ``pfd_hold`` follows ``hold``.
   * - Pumps
     - ``dac_bridge`` and a B source
     - Each element's own UP and DN current at the pump code of the band in use, switched with 20 ps
       edges. The settling boost scales the sum to the code 3 charge gain while ``boost`` is high.
   * - Filter
     - R, C and ``sw``
     - C2 on ``vctrl``, R1 (in two halves) and C1, R3 and C3 to ``vtune``. The hold switches tie C1's
       node and ``vctrl`` to ``vref_mid`` through their fitted on-resistance for 20 ns after a word
       step. The boost's switch (``ron_boost_ohm``) shorts the half of R1 next to C1.

Only one Icarus simulation can run in one ngspice process, so the divider and selector are
Verilator, and the word step is made inside one Icarus top. Verilator reorders separate ports,
so the selector has one input vector ``{clk, ratio[3:0], sel[3:0]}`` and one output vector
``{lead, lag, fb[3:0]}``.

Parameters
----------

Every run takes one dictionary of parameters. ``model.fit.parameters()`` builds it from the fits'
results for one band and preset control voltage.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Key
     - Meaning
     - Fit
   * - ``ring_hz``
     - Ring frequency at the preset control voltage (Hz)
     - ``fit_oscillator``
   * - ``kvco_hz_per_v``
     - Ring gain at the preset, band in use (Hz/V)
     - ``fit_oscillator``
   * - ``vtune_preset_v``
     - Preset control voltage of ``vctrl``, C1's node and ``vtune`` (V)
     - caller
   * - ``icp_up_a``, ``icp_dn_a``
     - UP and DN current of each of the four elements (A)
     - ``fit_pump``, ``fit_pfd``
   * - ``pfd_reset_s``
     - Overlap of UP and DN at balance (s)
     - ``fit_pfd``
   * - ``static_offset_s``
     - Reference pulse start to feedback edge at zero net charge (s)
     - ``fit_pfd``
   * - ``r1_ohm``, ``c1_f``, ``c2_f``, ``r3_ohm``, ``c3_f``
     - Filter parts, wire loads included (ohm, F)
     - ``fit_filter``
   * - ``ron_vctrl_ohm``, ``ron_c1_ohm``
     - Hold switches' on-resistance (ohm)
     - ``fit_filter``
   * - ``selector_delay_s``
     - Ring edge to feedback edge through the selector (s)
     - ``fit_selector``
   * - ``divider_delay_s``
     - Ring edge to modulus edge of the first divider cell (s), optional
     - ``fit_divider``
   * - ``kvddh_hz_per_v``, ``kvdd_hz_per_v``
     - Static supply gains of the ring (Hz/V), optional
     - ``fit_supply``
   * - ``window_v``
     - Control window (V), optional, 0.3 V to vdd - 0.3 V when absent
     - ``fit_oscillator``
   * - ``boost_s``, ``boost_gain``
     - Boost length after the hold (s) and pump current ratio of code 3 to the band's code
     - ``boost.boosted``
   * - ``ron_boost_ohm``
     - Boost switch on-resistance at vdd/2 (ohm)
     - ``fit_filter``
   * - ``r1_c1_ohm``
     - The piece of R1 next to C1, in the cell with boost low (ohm)
     - ``fit_filter``

The element currents are the DC sweep's at the preset, scaled together so that their sum equals
the charge gain of the PFD run (``pump_gain_a``), because the switching adds charge to short
pulses: 128.7 uA against 119.7 uA from the DC sweep at tt. ``divider_delay_s`` only places the
modulus inside the selector's sampling window, which the behavioural counter meets by
construction, so the model does not use it, and the model bench does not run its fit.

Fits
----

Each fit takes the corner header, the cell netlist and a run folder, and deletes its own outputs
before it runs. The loop bench can call them in its own command.

.. list-table::
   :header-rows: 1
   :widths: 18 26 42 14

   * - Function
     - Deck
     - Result
     - CPU at tt (s)
   * - ``fit_oscillator``
     - the oscillator bench's table run (``osc.measure_table``), 10 ps steps
     - Eight bands at the window's low end, centre and high end
     - 110
   * - ``fit_supply``
     - the same, one point, with ``vddh`` raised 50 mV and ``vdd`` 30 mV
     - Static gains from both supplies
     - 21
   * - ``fit_pump``
     - ``bench/cp_dc.sp``, read by ``pfdcp.pump_currents``
     - UP and DN of each element against ``vctrl``, code 1
     - 19
   * - ``fit_pfd``
     - ``model/pfd_fit.sp``: vector PFD and pump, five feedback errors
     - Static offset, charge gain, reset overlap
     - 104
   * - ``fit_selector``
     - ``bench/sel_tran.sp`` at 2.43 GHz with four modulus events
     - ``clk_to_fb`` of ``sel_measure.selector_figures``
     - 94
   * - ``fit_filter``
     - each part alone, the cell with hold asserted, and two cells with boost high and low
     - R from a DC current, C from an AC current at 1 MHz, hold switches from the 2 x 2 impedance,
       boost switch from a DC current
     - 1
   * - ``fit_divider``
     - ``bench/mmd.sp`` at ratio 16
     - ``modout_delay_ps`` of ``mmd.analyse``
     - 127

The CPU column is from the cells before the ring decks carried the real next stages. With them
the fits took 741 CPU s together at tt and the noise decks 349 s.

The pfd and pump benches (``bench/pfd_widths.sp``, ``bench/pfdcp_gain.sp``) cost 147 and 188 CPU
seconds at tt, a third of the model's budget together, so ``fit_pfd`` takes the same blocks in one
70 ns run. Its feedback edge comes through the selector's kit mux, and its error is counted from
the reference pulse's start, so the static offset holds the reference ramp's midpoint and the
reference buffer's delay (design review D3). The filter's parts are simulated one by one with the
kit's models at the corner, which holds the rppd's head and temperature terms. Against the
drawn sizes at the nominal sheet values (260 ohm/sq, 1.5 fF/um2) they read R1 3912 ohm for 3900
and C1 93.95 pF for 93.75 pF at tt.

R1 is taken from the netlist as the chain of rppd resistors from ``vctrl`` through nodes that carry
no capacitor up to the first node that carries one, which is C1's node. Its pieces are summed
into ``r1_ohm``, and the last piece is the one that the boost switch shorts. A capacitor on the
middle of R1 therefore stops the fit, because C1 would then sit on no filter node.

The boost switch is fitted in the cell itself, with its own gate drive. Two copies of the cell
run with hold low, one with ``boost`` high and one with it low. In both, ``vctrl`` and C1's node
are held at vdd/2 - ΔV/2 and R1's middle node at vdd/2 + ΔV/2, with ΔV = 10 mV. The piece next to
C1 and the off switch carry the same current in both copies, so

.. math::

   R_{on} = \frac{\Delta V}{I_{C1,on} - I_{C1,off}}, \qquad R_{1c} = \frac{\Delta V}{I_{C1,off}}

where I_C1 is the current into C1's node. The bench stops if R_1c is more than 2% away from half
of R1, because the model's boost shorts exactly that half. At vdd/2 the fit reads 17.91 ohm at
tt, 26.88 ohm at ss and 10.99 ohm at ff, against 18.3, 28.0 and 11.0 ohm from a hand study of the
switch's transistors, and R_1c reads 2361, 2618 and 2111 ohm for a half of R1 of 2361, 2643 and
2111 ohm (``signoff sim signoff/atrova.toml model --corner X`` at tt, ss and ff, schematic cells,
and the same figures from ``fit.fit_filter`` called alone).

Linearised loop
---------------

The filter's transimpedance from pump current to ``vtune`` is

.. math::

   Z(s) = \frac{1}{\left(sC_2 + \frac{1}{R_1 + 1/sC_1} + \frac{1}{R_3 + 1/sC_3}\right)(1 + sR_3C_3)}

and the open loop, with the PFD's half-period sampling delay and the selector's delay, is

.. math::

   L(s) = \frac{I_{cp}\, Z(s)\, K_v}{N s}\, e^{-s(T_{ref}/2 + \tau_{sel})},
   \qquad I_{cp} = \tfrac{1}{2}\sum_i (I_{up,i} + I_{dn,i})

with K_v in Hz/V and N the output over the reference frequency. The phase margin is 180° plus
the angle of L at the frequency where L has unit magnitude. It is taken for each band at its
centre with the band's own gain (the slope over the window), and ``pm_min_deg`` is the least.

The output phase answers each source through

.. math::

   \phi_{out} = N H \phi_{ref} + 2\pi f_{out} H e_{pfd} + \frac{\phi_{ring}}{1 + L}
   + \frac{2\pi K_v}{s(1 + L)}\left(Z i_{n} + v_{n}\right),
   \qquad H = \frac{L}{1 + L}

where e_pfd is a time error at the PFD, i_n a current into ``vctrl`` and v_n the filter's own
noise voltage on ``vtune`` with the pump open. The rms jitter is

.. math::

   \sigma_t = \frac{1}{2\pi f_{out}}\sqrt{\int_{10\,kHz}^{50\,MHz} S_{\phi,out}(f)\, df}

with S one-sided in rad²/Hz (L(f) = S/2).

The sampled form of the same loop (``linear.sampled_step``) integrates the filter and the ring's
phase exactly between switching instants, with each cycle's UP or DN width equal to the time
error less the static offset, plus the reset overlap. It is the known answer for the tests of the
ten-cycle run.

Pump codes
~~~~~~~~~~

The retarget presets ``cp_code`` with the band, from the logic's ``BAND_CP_CODES`` (two bits a
band, band 0 lowest), which the bench reads from ``rtl/atrova_digital.sv``. The fits give the
charge gain at code 1, and each other code takes it in the ratio of the DC sweeps' summed element
currents at the preset (``fit.code_gains``). Every band's margin, every word's jitter and spur, and
the word step use the code of their own band. The step runs at the code of the band after it,
because the loop is in lock before the step and the code only sets how fast it leaves it, and at
code 3 while the boost is on.

Settling boost
~~~~~~~~~~~~~~

The retarget's hold ties C1's node and ``vctrl`` to ``vref_mid`` for two reference cycles (20 ns).
When the hold ends, the logic raises ``boost`` for 50 reference cycles (0.5 us). While it is high
the pumps run at code 3 and a switch shorts the half of R1 next to C1, so the loop runs with

.. math::

   I_{cp}' = \frac{G_3}{G_c} I_{cp}, \qquad
   R_1' = \frac{R_1}{2} + \frac{(R_1/2)\, R_{on}}{R_1/2 + R_{on}}

where G_c is the charge gain at the band's own code and R_on the switch's on-resistance. The
crossover and the filter's zero both rise about twofold, but the ripple pole stays where it is,
so the boost state has less margin than the plain loop. The model bench prints that margin as a
note (``boost.boost_margin``, the linearised loop above with I' and R1') and never takes it into
``pm_min_deg``, which is computed from the plain parameters only. The model bench takes R_on
from the filter fit (``ron_boost_ohm``), and a fit without it stops the bench. ``boost.boosted``
called without an on-resistance takes 5% of the half of R1, and so does ``python3 -m model.boost``
without ``--ron``, even on a record that holds the fitted figure.

In the deck, ``vboost`` rises at the end of the hold and falls 50 reference periods later. It
scales the pump's B source by G_3/G_c and closes the switch ``sboost`` across ``r1b``.

Jitter estimate
---------------

The estimate is made at the band and control voltage that the table gives for FCW 24.3, and is
scaled to the other words as the square of the output frequency for the ring.

Ring. One transient of the oscillator bench's deck at 200 steps a cycle holds 20 charge kicks of
1 fC into the first stage's positive output, three periods apart and a twentieth of a period
later each time. One least-squares fit of all the ring's edge times, with a cubic drift of the
period and a step after each kick, gives each kick's phase shift. Edges within 1.5 periods of a
kick are left out. The sensitivity is

.. math::

   g(x) = \frac{\Delta\theta}{\Delta q} = \frac{\Gamma(x)}{q_{max}}

in rad/C at the kick's phase x, 0 at the rising zero crossing of ``outp - outn``. Every ring
output j takes g delayed by its own waveform's delay, so the stages are taken as alike. At 16
phases of one cycle the eight outputs are held at their voltages by sources, and ``.noise`` gives
the PSD of the sum of the held currents weighted by g_j(x), which is the ring's phase rate. Each
point's PSD is fitted as A/f + B, and the free ring's phase noise is

.. math::

   S_\theta(f) = \frac{\langle B \rangle + \langle\sqrt{A}\rangle^2 / f}{(2\pi f)^2}

White noise averages in power over the cycle. Flicker is slow, so only its mean over the cycle
moves the phase, and the amplitude average takes every point's share with one sign, an upper
bound. The oscillator deck's ideal PTAT current carries no noise.

Pumps. ``.noise`` with every element's UP and DN on gives the current into a held ``vctrl`` as
A/f + B. In lock each element is on for the reset overlap plus its own error, so the loop sees
d B + d² A/f with d the mean on-time over the reference period, taken from the modulator's own
sequence.

Reference. The source's floor is -150 dBc/Hz. The buffer's input-referred noise at its switching
point, integrated up to 0.35 over its output rise time and divided by the input's slew, gives its
rms jitter per edge, which is white up to half the reference rate.

Filter. ``.noise`` of the filter cell with hold low gives its open-loop noise on ``vtune``, the
rppd's own noise model included.

Quantization. The mean feedback edge moves by T_vco times the running sum of the requested
ratio less the word (quarter steps in the sta mode). Its PSD over 65,536 cycles of
``lag_domain.sequence``, by Welch with Hann windows of 16,384, is a time error at the PFD.

KLU breaks ``.noise``, so every noise deck uses the default solver.

Runs
----

``settle_us``. The word steps from 24.3 to 26.7 in the sta mode. The band before the step is the
table's choice for 24.3, scaled so that 2.43 GHz falls at one end of the control window, and the
loop starts in lock there. At the step the band moves to the table's choice for 26.7 (band 5 at
tt), the hold switches tie C1's node and ``vctrl`` to ``vref_mid`` for 20 ns, the boost follows
for 50 reference cycles, and the logic's second instance takes over at the next falling edge of
``lag``. A third run starts in lock at 26.7 on the same band, and its logic restarts the
modulator at the same point, with no band change, hold or boost. The output frequency is the
ring's cycle count over the last 16 reference cycles, on a 1 ns grid. The step run's error is
taken against the locked run's at the same divider cycle, matched on the last ten ``lag`` edges
after the step. The settling time runs from the step to the first point after which that error
stays within 100 ppm until the run ends, 3.2 us after the step. The worse of the two ends is
printed, and ``settled`` is 0 if either run ends outside. ``settle_word_us`` is the same reading
against the word alone, and a note gives the largest stray of the locked run's own average from
the word from 1 us after the restart.

The locked run is there because the modulator's pattern moves the 16-cycle average in lock by
more than the tolerance at ff (see Problems met). Both runs carry the same pattern, so their
difference holds the loop's answer to the step. The locked run also carries the restart's own
short transient (the pattern's phase jumps when the modulator starts afresh), so the difference
leaves that out too. It decays within 0.5 us at ff, well before any settling time read here.
``tests/test_model_settle.py`` holds the reading to the known answer of a decaying error under a
pattern, with the pattern's sign swapped, with the locked run offset by three reference cycles
either way, and with a locked run too short, which must fail.

``pm_min_deg``. The linearised loop above, with each band's gain.

``jitter_sta_ps`` and ``jitter_fallback_ps``. The worst of FCW 18.3, 24.3 and 29.9, and of 19.3,
24.3 and 27.7, each with its own band and gain.

``frac_spur_dbc``. The loop starts in lock at FCW 24.3 and at 24.01 in the sta mode and runs
0.6 us, then 2 us more. The ring's phase, less its mean and drift, is taken every 0.5 ns over the
2 us, Hann-windowed, and a tone of peak phase A stands at 20 log10(A/2) dBc. The largest from
0.75 MHz to 50 MHz is printed.

Ten cycles for the loop bench
-----------------------------

``model.behaviour.ten_cycles(folder, header, parameters, fcw, mode, early_s, residual, cycles=10)``
returns the reference edge times and the output's time error at each of them. A run with the
pumps held places the first reference edge ``early_s`` ahead of the mean feedback edge, with the
ring on the word. The run then starts with the filter at ``vtune_preset_v`` and the ring at
FCW x 100 MHz x (1 + ``residual``) there (``residual=None`` takes ``ring_hz``). The time error is
read from the ring's cycle count at each reference edge against an ideal clock at exactly the word,
anchored to +``early_s`` at the first edge, and is positive when the output is late. It settles
on the static offset, because the PFD balances there. ``mode`` is ``sta`` or ``fallback``.
``tests/test_model_behaviour.py`` holds the run within 20 ps of the sampled linear loop in the sta
mode at 24.3 and in the fallback mode at 24.0 (whose quantization pattern would otherwise move
the edges by whole periods), a dead pump within 0.2 ps of the residual's drift, and swapped pumps
to a growing error. One call takes about 5 CPU seconds, and about 19 with the selector's Verilator
build, which is made once a folder.

With the tt fits of the model bench (band 3 at 0.597 V, 976 MHz/V), FCW 24.3 in the sta mode, 0.5
ns early and a residual of +8e-5, the time error at the eleven reference edges reads 500.0, 480.5,
436.3, 379.6, 321.8, 263.8, 221.4, 187.4, 156.7, 132.1 and 109.3 ps, against 113.9 ps at the last
edge from the sampled linear loop (a session script calling ``ten_cycles`` and
``linear.sampled_step``, model).

Logic bench parameters
----------------------

``python3 -m model.logic_parameters --corner tt --record build/run/model-tt/model.json`` writes
``tests/cases/logic_parameters_tt.txt`` from a model bench record, and without ``--record`` it
runs the oscillator, PFD and filter fits itself. The file's first line says that it is generated.
Every other line is a comment starting with ``#`` or one ``name value`` pair in SI units:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Name
     - Value
   * - ``reference_hz``
     - Reference frequency
   * - ``vref_mid_v``, ``window_low_v``, ``window_high_v``
     - Hold voltage and control window
   * - ``loop_tau_s``
     - 1/ω_n of the loop as type 2 at FCW 24.3's band, ω_n² = I_cp K_v / (N (C1 + C2))
   * - ``bandN_centre_hz``
     - Band N's frequency at ``vref_mid``, N from 0 to 7
   * - ``bandN_gain_hz_per_v``
     - Band N's gain over the window
   * - ``bandN_count_256``
     - ``div16`` edges over 256 reference cycles with band N at ``vref_mid``

Running
-------

``python3 -m model.bench --corner tt`` works in ``build/run/model-tt`` (under signoff in its own
folder) and prints the figures, notes on each band, word and run, and ``cpu_s``. It writes
``fits.json`` and ``model.json``, which the plot and the logic parameters read:
``python3 -m model.plot_phase_noise build/run/model-tt/model.json doc/plots/phase_noise_tt.png
--case "sta 24.3" --label "tt, python3 -m model.bench --corner tt"`` draws
``doc/plots/phase_noise_tt.png``. ``python3 -m model.run_model`` runs a 150-cycle phase step
with nominal or recorded parameters and prints its lock time.

``python3 -m model.levers RECORD [--codes 00000000] [--filter c2_f=0.8 r1_ohm=1.2]`` takes a
record (``model.json``, or the ``fits.json`` that a run writes before its settling step) and its
``pump`` folder, and prints the phase margin of every band and the sta jitter of every word with
the band codes (the logic's table when absent) and the filter's parts scaled by the given factors.
It runs no simulation, so it is how the attempts below were compared before a full run.

``python3 -m model.boost RECORD --corner CORNER [--variants plain boost ideal ideal_boost] [--ron
OHM] [--traces]`` runs the word step from a record (``model.json`` or ``fits.json``) in
``boost/VARIANT`` beside it, and prints each variant's settling time against the locked run and
against the word. ``plain`` leaves the boost out, ``boost`` runs it as the bench does, and the
``ideal`` variants feed the PFDs from the ring's unquantised divider in place of the selector, so
that no modulator pattern reaches the loop. ``--traces`` writes each run's 16-cycle frequency
error against time (``error_low.txt``, ``error_high.txt``), and ``python3 -m model.plot_settle
FOLDER OUTPUT --label RUN`` draws them.

``python3 -m model.ring_flicker --corner tt --record RECORD`` takes the V-to-I's noise through the
bias lines that it shares with every ring stage (``vmain``, ``vlatch``, ``vcas``). One transient
moves each line in turn by a small step and reads the ring's static gain from it, ``.noise`` at the
operating point gives the frequency noise of the lines' sum weighted by those gains, and the held
points are taken again with the lines held, so that the V-to-I is counted once and with the
correlation between the lines that its devices give. It prints the sta jitter both ways.

Results
-------

Runs ``signoff sim signoff/atrova.toml model --corner tt`` (and ``ss``, ``ff``), model, on the
cells with R1 in two halves and the boost switch, whose on-resistance the filter fit takes from
the cell at the corner. The three corners ran at once, one ngspice process each. The jitter
figures are estimates. The word, band or offset of each worst case is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 34 15 15 15 21

   * - Figure
     - tt
     - ss
     - ff
     - Specification
   * - ``settle_us``, worse end, with the boost
     - 0.663 (high end)
     - 1.725 (high end)
     - 0.979 (high end)
     - at most 2
   * - same, the other end
     - 0.644
     - 1.710
     - 0.895
     -
   * - ``settle_word_us``, against the word alone
     - 1.046
     - 1.850
     - 3.174
     -
   * - Locked run's stray from the word (ppm)
     - 92.2
     - 66.4
     - 129.6
     -
   * - Band before and after the step
     - 4 to 5
     - 6 to 6
     - 3 to 3
     -
   * - ``ron_boost_ohm``, fitted at vdd/2
     - 17.91
     - 26.88
     - 10.99
     -
   * - Boost state's margin (degrees) at its crossover (MHz), not a row
     - 47.9 at 7.09
     - 51.1 at 5.55
     - 46.6 at 8.32
     -
   * - ``pm_min_deg``
     - 56.28 (band 0)
     - 56.68 (band 0)
     - 56.46 (band 0)
     - at least 55
   * - Crossover of that band (MHz)
     - 4.21
     - 3.58
     - 4.80
     -
   * - ``jitter_sta_ps``, estimate
     - 10.68 (18.3)
     - 11.07 (29.9)
     - 10.29 (18.3)
     - at most 10
   * - same, the ring's flicker left out
     - 8.16
     - 7.21
     - 8.53
     -
   * - ``jitter_fallback_ps``, estimate
     - 22.69 (19.3)
     - 16.87 (19.3)
     - 28.95 (19.3)
     - at most 30
   * - same, the ring's flicker left out
     - 21.64
     - 15.24
     - 28.33
     -
   * - ``frac_spur_dbc``
     - -30.21 (24.3, 20 MHz)
     - -33.10 (24.3, 20 MHz)
     - -26.77 (24.3, 20 MHz)
     - at most -45 (stretch)
   * - Static offset (ps)
     - 165.3
     - 213.7
     - 139.9
     -
   * - Charge gain of the four pumps at code 0 and 1 (uA)
     - 71.5, 140.7
     - 68.3, 133.8
     - 77.0, 151.9
     -
   * - Reset overlap (ps)
     - 172.8
     - 247.6
     - 122.6
     -
   * - Selector delay (ps)
     - 522.3
     - 678.1
     - 418.1
     -
   * - Ring gain at FCW 24.3 (MHz/V)
     - 1829 (band 4, 0.658 V)
     - 1423 (band 6, 0.503 V)
     - 2314 (band 3, 0.587 V)
     -
   * - R1 (ohm), C1 (pF), C2 (pF)
     - 4722, 93.95, 1.306
     - 5286, 103.36, 1.437
     - 4221, 84.56, 1.176
     -
   * - R1's piece next to C1 in the cell (ohm)
     - 2361.2
     - 2617.7
     - 2110.7
     -
   * - C1's hold switch (ohm)
     - 16.1
     - 24.2
     - 11.5
     -
   * - Static ring gain from vddh, vdd (MHz/V)
     - -262, -86
     - -193, -67
     - -314, -41
     -
   * - ``fit_cpu_s``, ``noise_cpu_s``
     - 364, 290
     - 383, 304
     - 430, 282
     -
   * - ``cpu_s``
     - 826
     - 867
     - 889
     - 900 (15 minutes)

At tt and FCW 24.3 in the sta mode the estimate splits into the ring 9.44 ps, quantization 3.75
ps, filter 1.08 ps, pump 0.87 ps and reference 0.21 ps. In the fallback mode quantization is 15.09
ps at 24.3 and 20.74 ps at 19.3. ``doc/plots/phase_noise_tt.png`` shows the sources at tt and 24.3
from an earlier run on the single R1 (``python3 -m model.plot_phase_noise`` from that run's
record), and was not drawn again.

Against the previous runs on the single R1 with the switch at 5% of the half of R1, the split
R1 reads 0.6% to 0.9% higher, probably from the second pair of rppd heads. The band 0 margin
fell by about 0.2° and the sta estimate by 0.26 to 0.39 ps. The step with the fitted switch
(0.76% to 1.02% of the half) settles 5 ns faster at tt, 51 ns at ss and 56 ns at ff.

On the cells before the present ring, a tt run whose tuning table ran fixed 6.5 ns segments at 8
ps steps (see the problems below) read 1.696 us, 59.2°, 9.58 ps (sta) and 18.29 ps (fallback) in
1229 CPU s. Its table put FCW 24.3 at 0.679 V with 1562 MHz/V, against 0.664 V and 1655 MHz/V from
the bench's table run on the same cells, and its ring estimate at 24.3 read 8.63 ps against 11.05
ps. The estimate
therefore moves by about a quarter with the bias point of the kicked run.

The cells are those of this branch: every band at pump code 0 (15 uA an element), R1 of two
halves of 2 um by 18 um (4.7 kohm together) and C2 of 29 um by 29 um (1.26 pF).

Loop gain and phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the V-to-I on its flat reference the ring's gain at tt runs from 877 MHz/V in band 0 to
1988 MHz/V in band 6, about 0.68·f per volt at FCW 24.3 (1655 MHz/V in band 4), where the
previous oscillator had 977 MHz/V in band 3. At code 1 the crossover of band 0 moved to 5.8 MHz.
The margin is set by the crossover against the filter's zero and its ripple pole, so the pump
current was halved and R1 raised to bring the crossover back between them, and C2 lowered to move
the ripple pole up.

Each attempt below was compared with ``python3 -m model.levers build/run/model-tt/fits.json``
and the options given, on the fits of a tt model bench run on the present oscillator with C2 at
1.5 pF and R1 at 3.9 kohm (model, jitter estimates). That run stopped in its settling step, so
only its fits exist. The chosen values were then run in the full bench.

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 12 12

   * - Attempt
     - Options
     - ``pm_min_deg``
     - ``jitter_sta_ps``
     - Outcome
   * - C2 halved to 1.5 pF, code 1 in every band
     - ``--codes 11111111``
     - 47.9 (band 0, 5.77 MHz)
     - 10.50
     - both rows missed
   * - the same at code 0 in every band
     - ``--codes 00000000``
     - 61.3
     - 10.24
     - jitter missed
   * - code 0 and C2 back at 3.1 pF
     - ``--codes 00000000 --filter c2_f=2``
     - 55.8
     - 10.67
     - jitter missed
   * - code 1 and R1 at 0.6 times
     - ``--codes 11111111 --filter r1_ohm=0.6``
     - 58.9
     - 9.84
     - both met, 0.16 ps of jitter margin
   * - code 0 and R1 at 0.8 times
     - ``--codes 00000000 --filter r1_ohm=0.8``
     - 62.3
     - 11.35
     - jitter missed
   * - code 0 and R1 at 1.1 times
     - ``--codes 00000000 --filter r1_ohm=1.1``
     - 59.7
     - 9.84
     - both met
   * - code 0 and R1 at 1.3 times
     - ``--codes 00000000 --filter r1_ohm=1.3``
     - 55.6
     - 9.40
     - margin within 0.6°
   * - code 0, R1 at 1.2 times and C2 at 0.8 times
     - ``--codes 00000000 --filter r1_ohm=1.2 c2_f=0.8``
     - 59.4
     - 9.58
     - chosen, 59.2° and 9.58 ps in the full bench with that table, 59.1° and 11.84 ps with the
       bench's table run

A narrower loop lets more of the ring's noise through, and a wider one more of the quantization
(4.40 ps at 18.3 in the chosen loop), so the sta jitter has its least near the chosen crossover.
Code 0 leaves room for the settling boost's fourfold current at code 3.

Word step
~~~~~~~~~

With the boost and its fitted switch the word step settles in 0.663 us at tt, 1.725 us at ss and
0.979 us at ff, so the row is met at every corner, 14% inside the limit at ss. Without the boost
the records of the single R1 read 0.786 us at tt, 2.208 us at ss and 1.446 us at ff (``python3
-m model.boost build/run/model-X/model.json --corner X --variants plain`` on each corner's record,
model), and the ss step misses the limit on the loop's own settling. The plain step was not run
again on the split R1. Both figures are read against the locked
run. At tt from the window's high end the boost lengthened the step from 0.476 to 0.668 us on the
single R1 with the switch at 5% of the half, because
the return to code 0 and the whole of R1 at the boost's end moves the frequency by a few hundred
ppm while the loop is still settling (the dip after 0.5 us in the ff plot). Against the word alone, which the earlier runs used, the ff step reads 3.174 us
with the boost because of the modulator's pattern (see Problems met). ``doc/plots/settle_ff.png``
shows the error against time at ff.

The cells carry the boost: the logic's ``boost`` output, and the switch across the half of R1
next to C1 on the ``boost`` port of ``loop_filter``. The two halves must go in together, because
the top code with the whole of R1 would raise the crossover about 3.8 times, well past the ripple
pole. The boost state's own margin is 46.6° at ff with the fitted switch (11 ohm), against 55° for
the rows. It lasts 0.5 us and is not a row. A larger switch resistance lowers it. With the switch
at 525 ohm (20% of the half of R1) the ss step on the single R1 read 1.888 us, still inside the
limit, and the boost state's margin 46.8° (``python3 -m model.boost build/run/model-ss/model.json
--corner ss --variants boost --ron 525``, model, 115 CPU s).

Rows not met
~~~~~~~~~~~~

The sta jitter estimate is over 10 ps at tt (10.68 ps at 18.3, ring 9.14 ps), ss (11.07 ps at
29.9, ring 10.85 ps) and ff (10.29 ps at 18.3, ring 6.67 ps and quantization 7.69 ps). Moving the
loop did not bring it under 10 ps while the margin held, as these runs of ``python3 -m model.levers
build/run/model-ss/fits.json`` with the options given show (ss fits of the cells before the
present ring, model, estimates):

.. list-table::
   :header-rows: 1
   :widths: 40 36 12 12

   * - Attempt
     - Options
     - ``pm_min_deg``
     - ``jitter_sta_ps``
   * - chosen cells
     - none (the logic's table)
     - 59.2
     - 10.87
   * - R1 at 1.2 times
     - ``--filter r1_ohm=1.2``
     - 53.9
     - 10.23
   * - R1 at 1.3 times
     - ``--filter r1_ohm=1.3``
     - 51.0
     - 10.02
   * - bands 4 to 7 at code 1 and R1 at 0.6 times
     - ``--codes 00001111 --filter r1_ohm=0.6``
     - 58.9
     - 10.19
   * - bands 5 to 7 at code 1
     - ``--codes 00000111``
     - 45.3
     - 10.63

On those fits the ring carried 94% of the variance at 24.3, and without the ring stages' flicker
the estimate read 7.91 ps. At ff, on its own fits of the same cells, R1 at 0.8 times reads 62.5° and 12.72 ps, R1 at 0.9 times
with C2 at 0.8 times 62.3° and 12.49 ps, and C2 at 1.5 times 56.6° and 12.07 ps. The narrower
loop lets more of the ring through and the wider one more of the quantization. The row therefore rests on the ring's flicker, which the estimate takes at its upper
bound, and a lower figure needs either a tighter treatment of that flicker or a quieter ring.

The fractional spur is over the stretch limit at every corner. It is the modulator's own pattern
after reset: at 24.3 the modulator runs a cycle of five there, and its 20 MHz tone is the spur.
On the previous cells the same cycles of ``lag_domain.sequence`` through the linearised loop gave
-34.7 dBc at 20 MHz at tt (model -34.4 dBc), and over 65,536 cycles the sequence leaves that cycle
and its largest tone through the loop is near -58 dBc, so a longer run would read a lower spur.
The wider loop of the present cells passes more of the 20 MHz tone (-30.2 dBc at tt, -33.1 dBc at
ss and -26.8 dBc at ff).

The jitter rows rest on the ring's flicker at its upper bound. Without that flicker the sta
estimate reads 8.16 ps at tt, 7.21 ps at ss and 8.53 ps at ff.

Problems met
------------

* The word step at ff read 3.173 us from both ends (3.175 us in the CI signoff run), with band 3
  before and after the step, although the loop had settled long before. A run held in lock at 26.7,
  whose modulator restarts like the step's, has a 16-cycle average that strays up to 129.8 ppm from
  the word from 1 us after the restart. The modulator's five-cycle pattern does not fill 16 cycles,
  and its running sum moves by a quarter step at about cycles 185 and 315 after a restart
  (``lag_domain.sequence`` at 26.7), where the average jumps. The reading against the word
  therefore ended on the pattern's last excursion inside the 3.2 us run. With the PFDs fed from an
  exact divider ratio the same step reads 1.439 us against the word, and the quantised step reads
  1.446 us against the locked run (``python3 -m model.boost build/run/model-ff/model.json --corner ff
  --variants plain ideal boost --traces`` on the record of ``signoff sim signoff/atrova.toml model
  --corner ff``, model, drawn in ``doc/plots/settle_ff.png``). The loop was not at fault, and the
  settling time is now read against the locked run.
* Once R1 was split in two halves around ``r1mid``, the filter fit stopped with "XC1 sits on zero,
  which is no filter node", and with it the model bench and the model part of the loop bench. The
  fit took R1 as one resistor from ``vctrl`` and so found ``r1mid`` as C1's node. It now follows
  the chain of resistors to the first node with a capacitor, and the held cell's ``boost`` pin is
  tied low.
* Two Icarus instances in one ngspice run fail with "This VVP simulation has already run and can
  not be reused". The divider and selector are Verilator, and the word step's two logic instances
  sit in one Icarus top (``model/model_logic.sv``).
* A Verilator d_cosim instance beside the Icarus one crashed ngspice after the warning "Duplicate
  value 1 in cm_irreversible()". The Verilator instance has ``irreversible=2``.
* The wrapper's instances were first named ``before`` and ``after``. ``before`` is a SystemVerilog
  keyword and Icarus refused the module, so they are ``word_before`` and ``word_after``.
* With the fitted selector delay (688 ps at tt) the calibration run's last lead edge had its
  feedback edges cut off by the end of the run. Lead edges within two ring periods of the end are
  left out, as in the loop bench.
* The spur run at 24.01 failed on a time that repeated in ``wrdata``'s nine digits. The decks print
  twelve digits (``numdgt``), and the reader keeps the later of two equal times and refuses only
  a time that runs backwards.
* One deck for the pump, filter and buffer noise ran 11 CPU minutes without an answer: the
  ``.noise`` operating point failed where the first ``op`` had needed gmin stepping, and ngspice
  retried it. Each block now has its own deck (about 30 s together at tt), and each noise input
  source carries an AC value, without which ngspice refuses the analysis.
* The reference buffer's output noise at its DC switching point, integrated over all frequencies,
  gave 1.56 ps a reference edge, because the DC gain of both inverters multiplies the low-frequency
  noise that a 100 ps edge never sees. The buffer is now taken by its input-referred noise up to
  its own bandwidth over the input's slew: 58 fs at tt.
* At 100 steps a ring cycle the charge kicks gave an impulse sensitivity that changed by up to a
  factor of 4 between neighbouring phases and between two passes through the same phase. At 200
  steps the two passes agree within about 10%, so the kicked run uses 200 steps.
* The pump and filter noise transfers first carried 2π Kv/(j f) for the ring's integration, which is
  Kv/(j f): both contributions read 2π too high (filter 4.0 ps, pump 2.6 ps at tt, FCW 24.3,
  against 0.64 and 0.41 ps). A test now holds both paths to their asymptotes.
* At ss one of the 16 held bias points of the ring had no operating point ("NOISE operating point
  failed", every node NaN). Such a point is tried again 1/32 of a cycle later, then earlier, and
  the run fails if it still has none.
* The spur window's last sample fell 2 fs after the end of the run at ff, because the deck's stop
  time was printed with nine digits. Deck values carry twelve, and the window stops at the run's
  last point.
* Once the ring decks carried the real next stages (divider cells, selector, buffer), the tuning
  table took about 500 CPU s instead of 110 and the bench 1229 CPU s at tt, over its 900 and
  over the 20 minutes that signoff allows. A tt run under signoff was stopped in the tuning table.
  The kicked run now holds 20 kicks three periods apart (about 16,500 steps instead of 23,000).
* A tuning table of 5 ns segments at 10 ps steps failed at tt with "3 rising edges between 2.50
  and 5.00 ns": band 0 at the window's low end runs at 1.05 GHz, and 2.5 ns after the settling
  time hold too few edges. The table keeps the oscillator bench's 6.5 ns segments at 8 ps, because
  the coarser step cost as much CPU time for each simulated nanosecond.
* With those 6.5 ns segments the table then failed at ss with "3 rising edges between 2.50 and
  6.50 ns", because band 0's low end runs below 1 GHz there. ``fit_oscillator`` now calls the
  oscillator bench's own table run, which times each point over a few of its own periods. The tt
  figures above come from the fixed segments at 8 ps, and ss and ff from the bench's table run.

What was not run
----------------

* The boost switch is fitted at vdd/2 only, and the model takes that one figure over the whole
  control window. The model raises ``boost`` from a source that follows the hold, not from the
  logic's own output, because the model's Icarus top holds the lag domain only.
* The unquantised divider was run at ff only.
* ``model.ring_flicker`` (the V-to-I through the bias lines) was not run on the present cells, so
  the estimate still takes the V-to-I through the held points with the ring's own devices. The
  ring stage's flicker was not checked against a ``.noise`` of one stage at its bias point.

* The model's ten cycles have not been set beside the transistors' yet, so the specification's
  agreement within 20% is not measured. ``ten_cycles`` was run against the sampled linear loop
  only.
* The ring's noise is taken at FCW 24.3's band and control voltage, from one kicked node, with
  the four stages taken as alike, although the divider, selector and buffer load the outputs
  unequally. The PTAT bias and the supplies carry no noise in the estimate.
* The flicker part of the ring's estimate is an upper bound. The bench also prints the estimate
  without it (``jitter_sta_white_ps``, ``jitter_fallback_white_ps``), which bounds it from below.
* The element currents are taken at the preset control voltage for the whole run, so the pumps'
  change over the window (up to 6.7% at 0.2 V from the rail at tt) is left out of the word step.
* The spur is read 0.6 to 2.6 us after the modulator leaves reset, and no longer run was made.
* No mismatch sample was run. At -40 °C the phase margin fails 55° at ss in every band, at tt in
  bands 0 to 5, and at ff with 1.14/1.71 V in band 0.
