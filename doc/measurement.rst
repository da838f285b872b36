Measurement scripts
===================

Every figure that a bench prints is computed in Python from the tables and lines that its decks
write. A script runs its decks through ``bench/spicerun.py``. Under signoff it takes the corner's
header and cell netlist from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and works in
``$SIGNOFF_DIR``. By hand it writes the same header from the locked corners, takes the cells from
``build/xschem`` (``make netlist`` first) and works in ``build/run/``. It prints each figure as
``name = number`` and each remark as a line starting with ``note:``.

A script refuses what it can't read. A missing file or column, a value that is not a number, a time
column that does not increase, a missing edge or pulse, or a run too short for its window raises an
error. The script then prints the error on stderr, prefixed with its own name, and exits with 1, and
it never prints a stand-in zero for the failed figure. ``spicerun.ngspice`` fails on a non-zero exit
of ngspice and on any log line that reports an error, a fatal condition, a singular matrix, a time
step too small or a subcircuit or model it could not find. Before each run a script deletes the
files that its decks write, or empties its run folder, so a run that stops early is never measured
on an older run's data.

The pytest cases in ``tests/`` hold each measurement to a signal with a known answer, pick every
worst from unequal values in both orders, and feed it missing and garbled inputs.

Edge timing and lock time (``bench/timing.py``)
-----------------------------------------------

This is the library that the oscillator, loop, settling and ripple scripts share.
``read_columns`` reads an ngspice ``wrdata`` file of (time, value) pairs and refuses a missing
file, a wrong number of columns, fewer than two rows, a value that is not finite and time that does
not increase. ``crossings`` interpolates the level crossings of one direction.

``anchored_error`` gives the time error of every output edge against an ideal clock at exactly
FCW x 100 MHz, positive when the output is late. Edge 0 of that clock is placed by the bench's own
calibration where the output would be if the loop were exactly in lock, so a loop that never moves
keeps its initial error. An edge interval more than half a period off the ideal one means a missed
or doubled edge, and the run is refused.

``settled`` returns the first edge after the last one outside the window, and ``lock_ns`` is that
edge less the first reference edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Window
     - +-20 ps around zero error
   * - Tail
     - 200 ns of the run must follow the lock edge
   * - Initial error
     - larger than the window, and the first edge's error within 25% of it

The last rule refuses an ideal clock anchored to the output's own first edge, on which a loop that
never moves would read as locked. A run that does not settle raises ``NotSettled`` with one of
three cases, decided on the mean error over the last 200 ns:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Mean error over the tail
   * - does not move
     - within 25% of the initial error
   * - moves the wrong way
     - the sign of the initial error, and more than 1.25 times its size
   * - never settles
     - anything else, such as ringing or an offset outside the window

The older ``lock_time`` takes the output's own first edge and its final mean as the reference, so it
reads a dead loop as locked (the strict expected failure in ``tests/test_timing.py``). The 346 ns of
the first transistor loop and the 694 ns of the model's first run were measured with it, against
the phase at which each run settled, and have not been measured again against the anchored clock.
``model/run_model.py`` still reads its lock time against the run's static offset in the same way,
and its figure is not the signed-off lock time.

Oscillator (``bench/osc.py``)
-----------------------------

The script reads ``osc_wave.txt`` of the table run (the I and Q pairs, one side of each, both supply
currents and the V-to-I's ``vmid``), the drift runs at the four pairs of temperature and supply
extremes, and the supply run. Each control point is timed from the zero crossings of
``outp - outn`` in both directions over 2.4 guessed periods, with an odd count so that whole periods
are timed. It prints for each band ``bandN_ghz``, ``bandN_low_ghz``, ``bandN_high_ghz`` and
``bandN_kvco_mhz_v``, then ``band0_centre_ghz``, ``band7_centre_ghz``, ``span_min_pct``,
``f_min_ghz``, ``f_max_ghz``, ``overlap_min_pct``, ``step_max``, ``kvco_rel_min_per_v``,
``kvco_rel_max_per_v``, ``swing_min_mv``, ``swing_max_mv``, ``power_mw``, ``vmid_v``,
``drift_room_pct`` with its band, the supply gains ``supply_gain_mhz_v`` (``vddh``) and
``vdd_gain_mhz_v``, the cost of a step and ``cpu_s``. ``--no-drift`` and ``--no-supply`` leave out
their runs, and ``--tune GHZ`` runs the loop benches' tuning alone.

The overlap of adjacent bands is the top of the lower band less the bottom of the upper band, over
the narrower band's span. ``drift_room_pct`` is the least margin, over the words that the search
would give each band at one extreme pair, between those words and the band's ends at every pair,
as a share of the word. It is negative where a band can't reach its word in the control window.

A point with fewer than five crossings or with uneven half periods, I and Q that differ by more
than 1%, a run that ends before its last segment, a band that does not rise with ``vtune`` and
bands out of order all fail. A repeated time point in ``wrdata`` is dropped and time that runs back
fails. A table that fails the check in ``report`` after the band lines have been printed still
prints those lines before the error, and a table of the wrong shape raises a Python error rather
than the script's own. Both still exit non-zero. These, a NaN that ``overlaps`` and ``gains`` let
through, and an upper band inside its neighbour that reads 133% where the case expects 100%, are
seven failing cases of ``tests/test_osc_report.py``, listed as misses.

Vector PFD and pump (``bench/pfdcp.py``)
----------------------------------------

``python3 -m bench.pfdcp BENCH`` runs one of three benches (``all`` runs them all).

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Bench
     - Reads
     - Prints
     - Fails on
   * - ``pfd``
     - ``pfd_widths.txt``, named columns
     - ``reset_ps`` (overlap at balance), its range, ``pfd_slope`` and ``pfd_slope_small`` (within
       100 ps of balance), ``pfd_balance_ps``, the departures from the line, ``both_on_ps_min``,
       ``hold_peak_mv``
     - a running cycle without an up or a dn pulse, fewer than eight running or no held cycles,
       errors spanning under 1 ns, a falling slope (up and dn swapped), too few cycles near the
       balance
   * - ``pump``
     - ``cp_dc_cXY_eN_both.txt`` and ``_dn.txt`` of every code and element, and the printed
       ``ibias_ua`` and ``pump_uw``
     - up and dn at ``vdd``/2 for each code, ``mismatch_pct_max`` (0.3 V to ``vdd`` - 0.3 V),
       ``mismatch_pct_wide`` (0.2 V from the rails), ``flat_pct_max``, ``mirror_err_pct``,
       ``power_cp_static_mw``
     - two sweeps of one element that differ, a current of the wrong sign, ``ibias_cp`` outside 5
       to 20 uA, too few points in the window, a value the deck did not print
   * - ``spur``
     - the oscillator bench's tuning, then ``pfdcp_lock.txt`` of the sweep and of each mode's
       pattern run (``v(ref)``, the pump meter ``i(vmeter)``, ``v(vtune)``, the four ``v(fbK)``)
     - ``ref_spur_dbc`` (worst of both modes), each mode's tones and sidebands,
       ``static_offset_ps`` (``sta``), ``static_offset_fallback_ps``, ``balance_ps``,
       ``ref_delay_ps``, ``gain_ua``, ``i_up_ua``, ``i_dn_ua``, the power of the PFDs and pumps,
       ``cpu_s``
     - ``bias_ok`` low at the operating point, errors that do not straddle the balance or span
       under 20 ps, a charge that falls as the feedback lags, a pattern that does not repeat, a run
       that does not cover its window

A tone of amplitude A on ``vtune`` at k x 100 MHz, through the measured oscillator gain K, gives a
sideband of 20 log10(K A / (2 k 100 MHz)) dBc. Every worst is picked by magnitude.

Hold path (``bench/hold_path.py``)
----------------------------------

The ``hold`` study reads ``hold_path.txt`` of its three runs (``search``, ``low``, ``high``), with
``v(ref)``, ``v(fb0)``, ``v(pfd_hold)``, ``v(vctrl)``, C1's node, the dummy node and ``v(vref_mid)``.
It prints the errors of ``vctrl`` and C1's node against ``vref_mid`` at the end of each hold (taken
against ``vref_mid`` as it stood before the hold), the search hold's settling time, the steps at
each release, the locked drift a cycle, the first ``vctrl`` step after a retarget, the pull on
``vref_mid`` and the dummy node's gap from ``vctrl``. The ``edge`` study prints the step of ``vctrl``
over four reference edges and the gap at each, and the ``dummy`` study the worst gap of the dummy
node and the trim replica over the control window. The ``boost`` study reads
``hold_path_switch.txt`` (currents into C1's node and ``vctrl`` of two filters, ``boost`` high and
low, with ``r1mid`` 10 mV above both) and ``hold_path_boost.txt`` of its three runs (``low``,
``mid``, ``high``). It prints the switch's on-resistance over the control window, the two halves of
R1, and for each run the settled step of ``vctrl`` at boost on and off, the largest excursion after
each edge (signed) and its area against the settled value, with the worst of each by magnitude. A
search hold that is still moving at its end, a reference that leads by less than half the 0.5 ns
after a retarget, no edge while the PFDs run, a switch or half of R1 that conducts the wrong way, a
boost run that does not cover its schedule, or a missing or garbled table fails.

Bias (``bench/bias.py``)
------------------------

The script reads the ``bias_row`` lines that ``bias_dc.sp`` prints and the ``bias_*.dat`` tables of
the other decks. It prints the output currents and their spread, ``ibias_cp`` times the rppd's
resistance over temperature, ``vref_mid`` against ``vdd``/2 and its output resistance, the
``vref_mid`` settling and peak with the hold switch open and closed, each start-up case's
``bias_ok`` time and the supply at that time, the current share at that time, ``start_vddh_min_v``,
``start_vdd_min_v``, the largest thin-oxide voltage, the enable figures and ``cpu_<deck>_s``.
``bias_ok`` rises where it first crosses half the final ``vdd`` from below.

A missing table, a missing, garbled or infinite ``bias_row``, temperature rows other than the
deck's, a DC sweep that does not cover 0.3 to 0.9 V, a load sweep without zero current,
``bias_ok`` that never rises or falls again before the end, and an output current that ends at zero
all fail. Two figures still come out as inf where the script should fail: ``en_restart_us`` when
``bias_ok`` never comes back after ``en`` returns (the strict expected failure in
``tests/test_bias_start.py``), and the ``vref_mid`` settling time of a step that does not settle
within its window.

Divider (``bench/mmd.py``) and divider with selector (``bench/divider.py``)
---------------------------------------------------------------------------

``bench/mmd.py`` runs one check (``ratios``, ``sequence``, ``fmax``, ``spot`` or ``unbiased``) by
hand. It reads ``mmd_wave.txt`` with its named header and the supply and node measures that the deck
prints, and prints the cycles counted, ``ratios_covered``, ``ratio_errors``, ``modout_delay_ps`` and
its spread, the swing, ``div16_errors`` and the power. ``fmax`` searches upwards by 1 GHz and then
halves the bracket, and only a miscount (a count other than asked, a ``div16`` error or too few
modulus edges) makes a frequency fail. A run that stops or can't be read ends the search with an
error. ``unbiased`` reads ``mmd_unbiased.raw`` (ASCII), flattens the netlist, and prints the largest
voltage between any two terminals of a thin-oxide device in the divider, selector and buffer. It
exits with 1 above 1.32 V, and fails on a raw file that is not ASCII or holds the wrong count of
numbers, and on a device whose node has no voltage.

``bench/divider.py`` finds the highest usable band (the first whose centre is above 3.0 GHz) and
its top with the oscillator bench's decks, then runs the divider and selector at 3.0 GHz and at
that top. It reads each run's waveform table and prints ``top_band``, ``top_ghz``, each run's
``miscount``, ``modulus_setup_ps``, ``modulus_hold_ps``, ``ratio_change_periods``, the select
timing and ``lead_to_fb_ps``, and the total ``miscount``. A cycle counts ring periods between lead
edges against the ratio pins half a period before its end. Each fb pin must rise once near every
lead edge, ``sel`` periods after it, and lag must follow lead by one period. Each of these, and a
select that moves while lead or lag is high, adds one miscount. A missing or garbled table, a clock
that did not run, a ratio or select pin between levels, and a run that misses a ratio or either
jump between 16 and 31 fail.

Phase selector and output buffer (``bench/sel_measure.py``, ``bench/outbuf.py``)
--------------------------------------------------------------------------------

``sel_measure selector`` reads the ``sel_tran_*`` tables at 1.8 and 3.0 GHz and prints
``spacing_err_ps``, ``clk_to_fb_ps``, ``fb_rise_ps``, ``fb_fall_ps``, ``fb_glitch_mv``,
``power_mw`` and ``lv_max_v`` for each frequency and as the worst of both. ``sel_measure sweep``
prints ``setup_margin_ps``, ``hold_margin_ps`` and ``drift_ps``. The selector fails on a clock at the
wrong period, modulus pulses that do not match the lead and lag edges, lag not one period after
lead, an fb pin with more or fewer edges than events, a select that moves while lead or lag is high,
and selects that never choose both edges. The sweep fails when no placement fails or every one does.

``outbuf`` reads the two ``outbuf_*`` tables and prints ``duty_pct_1p8``, ``duty_pct_3p0``,
``duty_err_pct`` (the one further from 50, with its sign), the power at each frequency and
``power_mw``. An output that does not toggle, a period with other than one falling edge, and an
output more than 1% off its frequency fail. ``outbuf`` prints the figures of a frequency that passed
before the error of one that failed, and exits with 1.

Settling run (``bench/settling.py``)
------------------------------------

The script empties its run folder, fits the oscillator curve, the selector and the PFD at the
corner, and reads ``edges.vcd`` (the digital edges) and ``analog.txt`` (the bridged feedback and
the reference at the PFD inputs) of the calibration and of the run. It prints the band, the
preset, the fitted delays, the reference start, ``initial_error_ps``, ``final_error_ps``,
``lock_ns`` and its CPU times. A run that does not settle prints no ``lock_ns`` and exits with 1
naming its case. A feedback edge that does not reach its PFD within 1 ns, a feedback delay that
spreads over 40 ps, and bridges slower than the fitted divider delay fail as well.

Ten transistor cycles (``bench/loop.py``)
-----------------------------------------

The script empties its run folder and reads the ring's edges of each run in place, the last point of
each run's raw file (the next run's start), ``edges.txt`` of the calibration and of the run, the
power measures and the transient's time points and iterations from ngspice's rusage lines. It
prints the tries in place, ``residual_ppm``, ``reference_start_ns``, ``reference_delay_ps``,
``static_offset_ps``, ``cycles_checked``, ``count_errors``, ``correction_pct``, the time error at
every second reference edge, ``power_mw`` and, unless ``--no-model``, the model's errors and
``agreement_pct``. ``--full`` runs the whole settling and prints ``lock_ns``.

``count_errors`` counts divider cycles whose length in ring periods differs from what the logic's
own sequence asked, and element edges that are missing, doubled or on the wrong side of lead.
``correction_pct`` is 100 (1 - e/0.5 ns), with e the time error ten reference cycles on, so a wrong
sign reads negative. ``agreement_pct`` is the largest gap between the model's and the transistors'
errors at the reference edges, over 0.5 ns. A ring that stays off the word after its tries, a cut
raw file, fewer than five free-running edges before the reference, a free run more than 1% off the
word, a reference that reaches the PFDs fewer than twice or with delays spread over 40 ps, fewer than
nine divider cycles, a power that is missing or not positive, and a model run with another count of
edges all fail.

Ripple run (``bench/ripple.py``)
--------------------------------

The script deletes its tuning, pump, offset, calibration and run folders, and reads ``out.txt``
(``clk_out`` and ``vctrl``) of the ripple run. ``dj_pp_ps`` is the peak-to-peak time error of the
rising edges of ``clk_out`` at ``vdd``/2 against an ideal clock at exactly the word, over the
second ripple period, and ``dj_pp_period1_ps`` the same over the first. It also prints the band,
the control voltage, ``residual_pct``, the static offset, the reference start, ``steps_per_cycle``,
``power_mw`` and its CPU times. A run that ends before two ripple periods, a period with fewer than
90% of its edges, a missed or doubled edge and missing rusage lines fail.

Logic bench (``bench/logic.py``)
--------------------------------

The script empties its folder, compiles ``tests/rtl/tb_digital.sv`` with the whole logic twice
(150 us and 10 us waits) and ``tests/rtl/tb_reset.sv`` once, and runs each case in its own ``vvp``
with the parameter file (``tests/cases/logic_parameters_tt.txt`` by default). It prints the failing
lines of each case, ``failures``, ``cases`` and ``reset_unknown``. Every line a case prints must be
one the reader knows (case start, note, fail, done with its count, a saturation error), and a
saturation error counts as a failure of its case. A missing tool, source or parameter file, a failed
compile, a non-zero exit of ``vvp`` (the testbench stops on a garbled parameter file), more than 2000
lines, an unknown line, a case that does not finish, and a count of failures or unknown outputs that
differs from the lines listed all fail.

Model (``model/bench.py``, ``model/fit.py``, ``model/noise.py``)
----------------------------------------------------------------

The model bench deletes ``fits.json`` and ``model.json``, runs the fits at the corner (each deletes
its own outputs), the noise decks and the model's runs, and prints ``settle_us``, ``settled``,
``pm_min_deg`` with its band, ``jitter_sta_ps`` and ``jitter_fallback_ps`` with their words and
their ``_white`` bounds, ``frac_spur_dbc`` with its offset, the fitted static offset, pump gain,
reset overlap and selector delay, and its CPU times. The jitter figures are estimates, and a note
says so. A settling run that ends outside 100 ppm reads the whole 3.2 us after the step and
``settled = 0``. A fit fails on a feedback edge missing from its cycle, a charge that falls as the
feedback comes later, a balance outside the errors run, a filter netlist that does not have the
expected parts, a divider that miscounts, and a header without supply or temperature. The noise
estimate fails on a ring that is not closed in ``spice/vco.spice``, a kicked run without enough
edges, a bias point whose operating point fails after two retries, and a density that is negative or
unreadable.

``model/logic_parameters.py`` reads a model record (``--record``) or runs the oscillator, PFD and
filter fits, and writes ``tests/cases/logic_parameters_CORNER.txt``. It fails on a missing record, a
file that is not a model record, a table other than eight bands of three positive frequencies, an
empty window and a loop gain or capacitance that is not positive.

Word check and plots
--------------------

``bench/fcw.py`` splits a word into ``fcw_int``, ``fcw_frac`` and ``fout_hz`` for a mode and fails on
a mode other than ``sta`` or ``fallback``, a word that is not a number and a word outside the mode's
range (18.0 to 30.0 in ``sta``, 19.0 to 27.99 in ``fallback``). ``make loop`` runs it first.
``bench/plots.py`` draws the tuning curves from an oscillator bench log and the lock transient from a
run folder, and ``model/plot_phase_noise.py`` the phase noise by source from ``model.json``. Each
needs ``--label`` with the run it comes from, and fails on a figure or case that its input lacks.
