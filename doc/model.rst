Behavioural loop model
======================

The model closes the loop at FCW 24.3 with behavioural analog blocks around the product's own
lag-domain logic, which runs in Icarus under d_cosim. It shows that the logic locks the loop in
both modes and that the averaging reduces the control-voltage ripple. Every figure below is a
model figure at the typical corner.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 27 55

   * - Block
     - Source
     - Model
   * - Oscillator
     - ``model/ring.va``, OpenVAF
     - Phase in cycles integrated with ``idt`` on an internal node. The I and Q outputs are
       tanh(2.5 sin) and tanh(-2.5 cos) of it, scaled to a 350 mV swing below ``vddh``, behind
       50 ohm. Q lags I by a quarter period.
   * - Divider, lead/lag
     - ``model/mmd_selector.v``, Verilator
     - Counter on the ring's rising edges that reads ``ratio`` on the last count of each cycle.
       ``lead`` is high for two ring periods from the wrap, ``lag`` is ``lead`` one period later,
       and ``fb[i]`` is ``lag`` when ``sel[i]`` is set. Output delay 30 ps.
   * - Logic
     - ``rtl/*.sv``, Icarus
     - ``atrova_logic`` compiled into ``logic.vvp`` with the word and mode. Output delay 200 ps.
   * - PFDs
     - XSPICE
     - Four tri-state PFDs of ``d_dff`` flops (10 ps delays) reset through a ``d_and`` with a
       150 ps delay. A hold input keeps them reset until the first reference edge.
   * - Pumps
     - ``dac_bridge`` and a B source
     - Four elements of 30 uA, switched with 20 ps edges, summed into ``vctrl``.
   * - Filter
     - R and C
     - C2 = 3.1 pF, R1 = 3.9 kohm with C1 = 94 pF, R3 = 5 kohm to ``vtune`` with C3 = 0.8 pF.
   * - Reference
     - PULSE and ``adc_bridge``
     - 100 MHz with 1 ps edges, so the bridge sees each crossing at a breakpoint.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Ring centre, gain
     - 2.43 GHz at ``vtune`` = 0.6 V, 0.8 GHz/V
   * - Preset
     - ``vctrl``, C1's node and ``vtune`` at 0.6 V
   * - Phase error at the first reference edge
     - 0.5 ns, reference early
   * - Run
     - 1.5 us, trap, maximum step 8.23 ps (one fiftieth of a ring period)

Only one Icarus simulation can run in one ngspice process, so the divider and selector are
Verilog built by ``ngspice vlnggen``. Verilator reorders separate ports, so the module has one
input vector ``{clk, ratio[3:0], sel[3:0]}`` and one output vector ``{lead, lag, fb[3:0]}``.

Running
-------

``python3 model/run_model.py`` (options ``--mode fallback``, ``--fcw``, ``--folder``) works in
``build/run/model-averaging`` or ``build/run/model-fallback``. It writes the corner header, compiles
``build/osdi/ring.osdi`` if it is missing or stale, compiles ``logic.vvp`` with the word and mode,
builds ``mmd_selector.so`` when its source has changed, and runs ``model/loop_model.sp`` twice:

1. An open-loop run of 300 ns with the PFDs held. Every divider cycle after reset is checked
   against the lag-domain output that set it (counted in ``lag`` falls after reset): its length in
   ring periods must equal the requested ratio and each element's edge must lie 0 or 1 period
   after ``lead`` as ``sel`` asked. The mean of the four feedback edges, less the modulator's known
   cumulative pattern, gives the edge where the feedback puts the reference in equilibrium. The
   first reference edge is placed 0.5 ns ahead of it.
2. The closed-loop run of 1.5 us, checked cycle by cycle in the same way.

The deck also runs alone once ``logic.vvp`` and ``mmd_selector.so`` are in the run folder, with the
first reference edge that the calibration gives at 24.3 averaging::

   python3 -m bench.spicerun model/loop_model.sp --corner tt --folder build/run/model-averaging

The time error of output edge k is t_k - (t_0 + k/f) at f = 2.43 GHz, from the rising zero
crossings of ``outp - outn``, less its mean over the last 200 ns. The lock time is the time from
the first reference edge after which the error stays within +-20 ps. The ripple is the peak to
peak over the last 500 ns (1.0 to 1.5 us). The CPU time is that of the ngspice process with both
co-simulators in it.

Results
-------

Runs ``build/run/model-averaging`` and ``build/run/model-fallback``, FCW 24.3, typical corner,
model.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Averaging
     - Fallback
   * - Lock time from the first reference edge (ns)
     - 694
     - 999
   * - Lock, simulation time (ns)
     - 733
     - 1038
   * - Time error just before the first reference edge (ps)
     - 499
     - 500
   * - Time error over the last 200 ns, peak to peak (ps)
     - 7.0
     - 31.5
   * - Mean feedback edge against reference, last 200 ns, mean (ps)
     - 1.5
     - 2.0
   * - Same, peak to peak (ps)
     - 231
     - 1131
   * - ``vctrl`` ripple, peak to peak (mV)
     - 9.3
     - 31.7
   * - ``vtune`` ripple, peak to peak (mV)
     - 3.7
     - 14.9
   * - Divider cycles checked against the logic
     - 149
     - 149
   * - CPU time, closed-loop run (s)
     - 13.3
     - 13.5
   * - CPU time, open-loop calibration (s)
     - 2.8
     - 2.9

A run of 1.5 us takes about 187,000 time points, and its CPU time varies by about 1 s between
repeats of the same run. The averaging mode settles with an overshoot of
about 65 ps and a tail set by the zero of R1 and C1. The fallback mode follows the same path, but
its own quantization pattern of 31 ps peak to peak keeps it near the +-20 ps bounds until about
1 us. The averaging reduces the ``vctrl`` ripple 3.4 times and the ``vtune`` ripple 4.1 times.
What remains in the averaging mode is mostly the charge doublet between the lead and lag elements
within each reference cycle, which nets to zero.

What the model is
-----------------

Everything in the loop except the logic is behavioural: the ring, the divider and selector, the
PFDs, the pumps and the ideal filter components. None of it is fitted to block benches yet, the
ring has no bands, supply gain or noise, and the pumps have no mismatch or output-voltage
dependence. Only the typical corner and FCW 24.3 were run. Phase margin, jitter, spurs, the word
step and the comparison with the transistors were not run.

Problems met
------------

* Two Icarus instances in one ngspice run fail with "This VVP simulation has already run and can
  not be reused". The divider and selector moved to Verilator.
* A Verilator d_cosim instance beside the Icarus one crashed ngspice after the warning "Duplicate
  value 1 in cm_irreversible()". The Verilator instance has ``irreversible=2``.
* The edge count of the time error was first taken by rounding (t - t_0) f, which slipped once the
  0.5 ns error exceeded half a period. Edges are now counted in order, and any interval outside
  0.5 to 1.5 periods is an error.
* Aligning the measured cycles with the reference sequence by matching ratios was ambiguous at
  24.3 (16 matches, the pattern repeats). Cycles are now counted in ``lag`` falls after reset.
* The behavioural PFD subcircuit was first named ``pfd`` and clashed with the transistor cell of
  that name in ``cells.spice``. It is now ``pfd_model``.
