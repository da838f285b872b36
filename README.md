atrova
======

atrova is a fractional-N clock generator IP on IHP SG13G2. It makes 1.8 to 3.0 GHz from a
100 MHz reference for one tile of a many-tile accelerator. In the `sta` mode, quantization noise is
reduced by space-time averaging. A third-order delta-sigma modulator with a quarter step feeds a
data-weighted-averaging pointer over four elements, and one multi-modulus divider with a lead/lag
phase selector gives each of four PFD and pump elements its own feedback edge, at most one ring
period apart. The `fallback` mode runs the same loop as a plain delta-sigma fractional-N PLL.

```
 ref ──┬───────────┬────────────────────┐
       │      ┌────▼─────┐  up/dn[3:0] ┌─▼────────┐   ┌─────────┐   ┌───────────────┐      ┌────────┐
       │      │ vpfd     ├────────────▶│ vcp      ├──▶│ filter  ├──▶│ vtoi + ring   ├──Q──▶│ outbuf ├──▶ clk_out
       │      │ 4 × PFD  │             │ 4 × pump │   │ 3rd ord │   │ 8 bands       │      └────────┘
       │      └────▲─────┘             │ + amp    │   └────▲────┘   └──┬────────────┘
       │           │ fb[3:0]           └────▲─────┘        │ hold     │ I
       │      ┌────┴─────────────┐          │ cp_code      │          ▼
       │      │ phase selector   │◀─ modout ┼──────────────┼──── mmd 16..31
       │      │ lead/lag flops,  │◀─ I      │              │          ▲ ratio[3:0], div16
       │      │ 4 muxes          │          │              │          │
       │      └────▲─────────────┘          │              │          │
       │           │ sel[3:0]               │              │          │
       │      ┌────┴────────────────────────┴──────────────┴──────────┴───┐
       └─────▶│ logic: modulator, DWA, selection, sequencer, band search, │◀─ registers, bias_ok
              │ lock detection, retarget table                            │──▶ band[2:0]
              └───────────────────────────────────────────────────────────┘
```

Blocks
------

| Block | Leaf cells (`xschem/`) | SPICE level | Benches | Command | Document |
|---|---|---|---|---|---|
| Bias | bias_core, bias_detect, bias_vmid | `spice/bias.spice` | dc, vmid, start, enable | `make bias CORNER=tt` | `doc/blocks/bias.rst` |
| Vector PFD | pfd, ref_buf | `spice/vpfd.spice` | pfd, pfdcp (spur) | `make pfdcp CORNER=tt` | `doc/blocks/pfd_cp.rst` |
| Vector pump and filter | cp, cp_amp, loop_filter | `spice/vcp.spice`, filter in `spice/atrova.spice` | pump, hold path, first edge, dummy | `make hold-path CORNER=tt` | `doc/blocks/pfd_cp.rst` |
| Oscillator | vtoi, ring_stage, band_decoder | `spice/vco.spice` | osc | `make osc CORNER=tt` | `doc/blocks/vco.rst` |
| Divider | div23_cml, div23_cmos, ls_cml2cmos, ls_cmos2cml | `spice/mmd.spice` | mmd, divider | `make divider CORNER=tt` | `doc/blocks/mmd.rst` |
| Phase selector | phase_selector | none (one flat cell) | selector, sweep, divider | `make selector CORNER=tt` | `doc/blocks/phase_selector.rst` |
| Output buffer | outbuf | none | outbuf | `make outbuf CORNER=tt` | `doc/blocks/outbuf.rst` |
| Logic | `rtl/*.sv` | `spice/logic.spice` (d_cosim) | logic, reset test | `make logic` | `doc/blocks/logic.rst` |
| Loop | every block | `spice/atrova.spice` | settling, loop, ripple | `make loop CORNER=tt`, `make ripple CORNER=tt` | `doc/loop.rst`, `doc/ripple.rst` |
| Model | `model/` | `model/loop_model.sp` | model | `make model CORNER=tt` | `doc/model.rst` |

The benches without a make target run by their own entry, for example `python3 -m bench.pfdcp pump
--corner tt` or `python3 -m bench.mmd unbiased --corner ff --temp 125`. Each entry and what it
prints is in `doc/measurement.rst`.

Results
-------

The table holds every row of `signoff/atrova.limits.toml` and the project's own rows of
`signoff/atrova.toml`, with the figures that the block descriptions record today. CORNER in a
command is the column's corner. A dash marks a corner that the row does not cover, and "not run"
a corner at which no run of the row's present bench is recorded. Jitter figures are estimates.

| Row | Figure | Limit | tt | ss | ff | Run | Level |
|---|---|---|---|---|---|---|---|
| range_low | `osc.f_min_ghz` | at most 1.8 GHz | 1.330 (1) | 1.086 (1) | 1.653 (1) | `python3 -m bench.osc --corner CORNER` | schematic |
| range_high | `osc.f_max_ghz` | at least 3.0 GHz | 4.404 (1) | 3.268 (1) | 5.834 (1) | `python3 -m bench.osc --corner CORNER` | schematic |
| band_overlap | `osc.overlap_min_pct` | at least 8% | 38.1 (1) | 24.4 (1) | 43.9 (1) | `python3 -m bench.osc --corner CORNER` | schematic |
| band0_centre | `osc.band0_centre_ghz` | at most 1.91 GHz | 1.53 (1) | 1.21 (1) | 1.94 (1) | `python3 -m bench.osc --corner CORNER` | schematic |
| band7_centre | `osc.band7_centre_ghz` | at least 2.81 GHz | 4.02 (1) | 3.01 (1) | 5.30 (1) | `python3 -m bench.osc --corner CORNER` | schematic |
| drift_room | `osc.drift_room_pct` | at least 0% | -8.7 (1) | -8.4 (2) | -8.4 (2) | `python3 -m bench.osc --corner CORNER` | schematic |
| jitter_sta | `model.jitter_sta_ps` | at most 10 ps | 10.08 | 12.06 | 8.68 | `python3 -m model.bench --corner CORNER` | model estimate |
| jitter_fallback | `model.jitter_fallback_ps` | at most 30 ps | 15.48 | 13.61 | 17.85 | `python3 -m model.bench --corner CORNER` | model estimate |
| settle | `model.settle_us` | at most 2 us | 1.735 | 1.974 | 1.183 | `python3 -m model.bench --corner CORNER` | model |
| phase_margin | `model.pm_min_deg` | at least 55° | 53.9 | 52.5 | 55.6 | `python3 -m model.bench --corner CORNER` | model |
| frac_spur (stretch) | `model.frac_spur_dbc` | at most -45 dBc | -34.4 | -38.4 | -32.0 | `python3 -m model.bench --corner CORNER` | model |
| ref_spur | `pfdcp.ref_spur_dbc` | at most -35 dBc | -66.0 | -69.2 | -61.9 | `signoff sim signoff/atrova.toml pfdcp --corner CORNER` | schematic |
| lock_tt | `settling.lock_ns` | at most 1000 ns | never settles (3) | - | - | `python3 -m bench.settling --corner tt` | schematic, oscillator and divider behavioural |
| lock | `settling.lock_ns` | at most 1000 ns | never settles (3) | not run | not run | `python3 -m bench.settling --corner CORNER` | schematic, oscillator and divider behavioural |
| count_tt | `loop.count_errors` | at most 0 | 0 (4) | - | - | `python3 -m bench.loop --corner tt --no-model` | schematic |
| count | `loop.count_errors` | at most 0 | 0 (4) | not run | not run | `python3 -m bench.loop --corner CORNER` | schematic |
| correction_tt | `loop.correction_pct` | at least 20% | -26.8 (4) | - | - | `python3 -m bench.loop --corner tt --no-model` | schematic |
| correction | `loop.correction_pct` | at least 20% | -26.8 (4) | not run | not run | `python3 -m bench.loop --corner CORNER` | schematic |
| power | `loop.power_mw` | at most 20 mW | not run (5) | - | - | `python3 -m bench.loop --corner tt` | schematic |
| agreement | `loop.agreement_pct` | at most 20% | not run | not run | not run | `python3 -m bench.loop --corner CORNER` | model against schematic |
| dj_ripple | `ripple.dj_pp_ps` | at most 20 ps | 13.04 (6) | not run | not run | `python3 -m bench.ripple --corner CORNER` | schematic |
| pump_mismatch (stretch) | `pumps.mismatch_pct` | reported, 30 samples | not run | not run | not run | no bench yet | schematic, mismatch |
| pump_error_no_dwa (stretch) | `pumps.inband_error_no_dwa_dbc` | reported, 30 samples | not run | not run | not run | no bench yet | model on measured elements |
| pump_error_dwa (stretch) | `pumps.inband_error_dwa_dbc` | reported, 30 samples | not run | not run | not run | no bench yet | model on measured elements |
| logic_power (stretch) | `flow.power_mw` | reported | not run | - | - | no flow script yet | flow estimate |
| logic_failures | `logic.failures` | at most 0 | 2 | - | - | `python3 -m bench.logic` | RTL in Icarus |
| logic_cases | `logic.cases` | at least 8 | 19 | - | - | `python3 -m bench.logic` | RTL in Icarus |
| reset_unknown | `logic.reset_unknown` | at most 0 | 0 | - | - | `python3 -m bench.logic` | RTL in Icarus |
| route_violations | `flow.route_violations` | at most 0 | not run | - | - | no flow script yet | routed logic |
| setup_slack | `flow.setup_slack_ns` | at least 0 ns | not run | - | - | no flow script yet | routed logic, slow and fast Liberty |
| hold_slack | `flow.hold_slack_ns` | at least 0 ns | not run | - | - | no flow script yet | routed logic, slow and fast Liberty |
| total_power_mw (goal) | power + logic_power | at most 20 mW | not run | - | - | needs power and logic_power | schematic and flow estimate |

1. Taken with the oscillator bench's earlier load models, before the bands were moved down for the
   real loads and the V-to-I moved to the bias's flat reference (Oscillator, Results, and Design
   review, C1 and C6). The present cells have no recorded table.
2. From the pending list. No block description records this run.
3. The error ends at -14.5 ps over the last 200 ns against a window of +-20 ps (The closed loop,
   Results).
4. The loop bench's first form, before the reference path's delay was measured and the pump's
   dummy node was driven (The closed loop, Results).
5. The pending list gives 12.58 mW from a 750 ns run of the earlier whole-settling form, which no
   description records.
6. Earlier pump and load models, 50 steps a ring cycle, from the step-count comparison made by hand
   (Ripple bench, Step count). The bench has not run under signoff.

The drawn phase selector's rows are judged on its extracted cell alone in `signoff/selector.toml`.
The cell is not drawn yet, so that configuration has no figure.

CPU time of each bench at tt, against the budget a corner of the architecture (Verification and CPU
time):

| Bench | CPU minutes at tt | Budget (minutes) | Run |
|---|---|---|---|
| osc | not recorded | 10 | `python3 -m bench.osc --corner tt` |
| divider | 11.8 | 10 | `python3 -m bench.divider --corner tt` |
| pfdcp | 10.8 | 5 | `signoff sim signoff/atrova.toml pfdcp --corner tt` |
| model | 9.3 | 15 | `signoff sim signoff/atrova.toml model --corner tt` |
| settling | 13.4 | 20 | `python3 -m bench.settling --corner tt` |
| loop | 48.5, first form without the model | 30 | `python3 -m bench.loop --corner tt --no-model` |
| ripple | 55.5, earlier design at 50 steps | 35 | `python3 -m bench.ripple --corner tt --steps 50` |
| logic | 0.6 | 10 | `python3 -m bench.logic` |
| flow | not built | 10 | none |

The signoff run in CI measures every row at tt, ss and ff and leaves its table in
`build/signoff/atrova/spec/`. Rows that are not met yet, and parts that are not built, stand in
`signoff/pending` with their reasons, which CI prints. The loop's benches, failures and CPU time are
in `doc/loop.rst` and `doc/ripple.rst`, the model's equations and fits in `doc/model.rst`, the block
figures in `doc/blocks/`, the measurement rules in `doc/measurement.rst`, and the design review's
findings in `doc/design_review.rst`.

Plots, each made from the run named in its title: `doc/plots/tuning_tt.png` (tuning curves),
`doc/plots/lock_tt.png` (lock transient of the settling run), `doc/plots/phase_noise_tt.png` (phase
noise by source, model estimate), made by `bench/plots.py` and `model/plot_phase_noise.py`.

Tools
-----

The kit's tools are used where they are installed: ngspice 45 with XSPICE and d_cosim, xschem,
Icarus Verilog, Verilator, OpenVAF and Yosys, with the IHP SG13G2 kit under `$PDK_ROOT`. The
project also needs `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, and no release is cut while one does. CI installs numpy and pytest
from `.ci/requirements.txt`. The plots also need matplotlib, which CI does not install because it
draws none.

Set-up and use
--------------

    make test                         # pytest, then signoff run on every configuration in signoff/
    make loop CORNER=ss MODE=sta FCW=24.3

`make loop` runs the settling bench and then the ten transistor cycles at one corner (`tt`, `ss`,
`ff`), mode (`sta`, `fallback`) and word (18.0 to 30.0 in the `sta` mode, 19.0 to 27.99 in the
`fallback` mode). It takes tens of CPU minutes. `make loop-full` runs the whole 1.5 us settling on
transistors, some three CPU hours a corner. The block targets (`make osc`, `divider`, `pfdcp`,
`hold-path`, `bias`, `selector`, `outbuf`, `ripple`, `model`, `settling`) take `CORNER`, and `make
logic` has none. Each stops with an error that names the legal values for anything else. Every
target builds what it needs from source: the xschem netlists, the Verilog-A ring and the logic.
`.ci/run` installs the Python packages and runs `make test`.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic a cell |
| `spice/` | the levels above the leaf cells and the analog top |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the behavioural loop: Verilog-A ring, fits, linearised loop, noise estimate |
| `bench/` | testbench decks and the measurement scripts that signoff runs |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | block descriptions, the loop, the model, the design review table |
| `tests/` | pytest cases, Icarus testbenches, planted faults, test inputs in `tests/cases/` |
