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
| Phase sampler (lock detector input, on the ring) | phase_sampler | none (one flat cell) | sampler, osc | `make sampler CORNER=tt` | `doc/blocks/phase_sampler.rst` |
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
`signoff/atrova.toml`. Unless a note says otherwise, each figure comes from the CI signoff run
(`signoff run signoff/atrova.toml`, `make test` in `.ci/run`) of commit 02f7eda, whose benches
measure the schematic at tt, ss and ff; `signoff sim signoff/atrova.toml BENCH --corner CORNER`
reproduces one bench at one corner. That run ended in SIGNOFF FAIL on rows that were not in the
pending list then: lock at ff, the model's rows and the loop's rows, whose benches ran
into their time-outs. Each stands in `signoff/pending` with its reason. A dash
marks a corner that the row does not cover. Jitter figures are estimates.

| Row | Figure | Limit | tt | ss | ff | Bench | Level |
|---|---|---|---|---|---|---|---|
| range_low | `osc.f_min_ghz` | at most 1.8 GHz | 1.014 | 0.902 | 1.161 | osc | schematic |
| range_high | `osc.f_max_ghz` | at least 3.0 GHz | 4.300 | 3.280 | 5.683 | osc | schematic |
| band_overlap | `osc.overlap_min_pct` | at least 8% | 62.72 | 50.97 | 70.59 | osc | schematic |
| band0_centre | `osc.band0_centre_ghz` | at most 1.91 GHz | 1.334 | 1.090 | 1.677 | osc | schematic |
| band7_centre | `osc.band7_centre_ghz` | at least 2.81 GHz | 3.672 | 2.890 | 4.704 | osc | schematic |
| drift_room | `osc.drift_room_pct` | at least 0% | 1.22 | 0.94 | 5.63 | osc | schematic |
| vco_supply_gain | `osc.supply_gain_mhz_v` | at most 50 MHz/V | 20.52 | 105.40 (not met) | 24.16 | osc | schematic |
| jitter_sta | `model.jitter_sta_ps` | at most 10 ps | 10.68 (1, not met) | 11.07 (1, not met) | 10.29 (1, not met) | model | model estimate |
| jitter_fallback | `model.jitter_fallback_ps` | at most 30 ps | 22.69 (1) | 16.87 (1) | 28.95 (1) | model | model estimate |
| settle | `model.settle_us` | at most 2 us | 0.663 (1) | 1.725 (1) | 0.979 (1) | model | model |
| phase_margin | `model.pm_min_deg` | at least 55° | 56.28 (1, 4) | 56.68 (1, 4) | 56.46 (1, 4) | model | model |
| frac_spur (stretch) | `model.frac_spur_dbc` | at most -45 dBc | -30.21 (1) | -33.10 (1) | -26.77 (1) | model | model |
| ref_spur | `pfdcp.ref_spur_dbc` | at most -35 dBc | -61.60 | -66.67 | -57.79 | pfdcp | schematic |
| lock_tt | `settling.lock_ns` | at most 1000 ns | 502.3 | - | - | settling | schematic, oscillator and divider behavioural |
| lock | `settling.lock_ns` | at most 1000 ns | 502.3 | 773.0 | 1201.9 (not met) | settling | schematic, oscillator and divider behavioural |
| count_tt | `loop.count_errors` | at most 0 | 0 (2) | - | - | loop | schematic |
| count | `loop.count_errors` | at most 0 | 0 (2) | 0 (2) | 0 (2) | loop | schematic |
| correction_tt | `loop.correction_pct` | at least 20% | 114.77 (2) | - | - | loop | schematic |
| correction | `loop.correction_pct` | at least 20% | 114.77 (2) | 106.12 (2) | 110.19 (2) | loop | schematic |
| power | `loop.power_mw` | at most 20 mW | 13.388 (2) | - | - | loop | schematic |
| agreement | `loop.agreement_pct` | at most 20% | 14.37 (2) | 12.43 (2) | 15.43 (2) | loop | model against schematic |
| dj_ripple | `ripple.dj_pp_ps` | at most 20 ps | 14.40 (3) | 26.59 (3, not met) | 20.54 (3, not met) | ripple | schematic |
| divider_miscount | `divider.miscount` | at most 0 | 0 | 0 | 0 | divider | schematic |
| pump_mismatch (stretch) | `pumps.mismatch_pct` | reported, 30 samples | not built | not built | not built | none yet | schematic, mismatch |
| pump_error_no_dwa (stretch) | `pumps.inband_error_no_dwa_dbc` | reported, 30 samples | not built | not built | not built | none yet | model on measured elements |
| pump_error_dwa (stretch) | `pumps.inband_error_dwa_dbc` | reported, 30 samples | not built | not built | not built | none yet | model on measured elements |
| logic_power (stretch) | `flow.power_mw` | reported | not built | - | - | none yet | flow estimate |
| logic_failures | `logic.failures` | at most 0 | 0 | - | - | logic | RTL in Icarus |
| logic_cases | `logic.cases` | at least 8 | 21 | - | - | logic | RTL in Icarus |
| reset_unknown | `logic.reset_unknown` | at most 0 | 0 | - | - | logic | RTL in Icarus |
| route_violations | `flow.route_violations` | at most 0 | not built | - | - | none yet | routed logic |
| setup_slack | `flow.setup_slack_ns` | at least 0 ns | not built | - | - | none yet | routed logic, slow and fast Liberty |
| hold_slack | `flow.hold_slack_ns` | at least 0 ns | not built | - | - | none yet | routed logic, slow and fast Liberty |
| total_power_mw (goal) | power + logic_power | at most 20 mW | not built | - | - | power and the flow | schematic and flow estimate |

1. The model bench ran into its 20-minute time-out at every corner in the CI signoff run of
   02f7eda, on a machine that three further loop runs were sharing, and again in that of 074b0e9
   with no other run on the machine. The figures are from `signoff sim
   signoff/atrova.toml model --corner CORNER` with the settling boost built and its switch fitted,
   on the cells before the phase sampler was put on the ring (Behavioural loop model).
2. From the CI signoff run of 074b0e9 (`.ci/run` on a fresh clone), whose cells are those of
   02f7eda. The loop bench finished at tt, ss and ff in 1488, 1525 and 1868 CPU s. In the CI
   signoff run of 6c3698a, on the same cells, it read the same figures at tt and ss and ran into
   its 45-minute time-out at ff, and in that of e0d889e it ran into the time-out at tt, ss and ff,
   so every loop row stays pending.
3. From the CI signoff run of 074b0e9, whose cells are those of 02f7eda (Ripple bench). The row
   fails at ss and ff. In the CI signoff run of 02f7eda the bench ran into its 45-minute time-out.
4. The row fails 55° at -40 °C at ss and tt, so it is pending. The three figures are at the
   locked corners only.
The drawn phase selector's rows are judged on its extracted cell alone in `signoff/selector.toml`.
The cell is not drawn yet, so that configuration has no figure.

CPU time of each bench at tt, against the budget a corner of the architecture (Verification and CPU
time):

| Bench | CPU minutes at tt | Budget (minutes) | Run |
|---|---|---|---|
| osc | 11.5 (supply run included) | 10 | CI signoff run of 074b0e9 |
| divider | 4.3 (6.1 at ff) | 10 | CI signoff run of 074b0e9 |
| pfdcp | 2.3 | 5 | CI signoff run of 074b0e9 |
| model | 13.8 | 15 | `signoff sim signoff/atrova.toml model --corner tt` (note 1) |
| settling | 7.3 (8.9 at ff) | 20 | CI signoff run of 074b0e9 |
| loop | 24.8 (31.1 at ff) | 30 | CI signoff run of 074b0e9 (note 2) |
| ripple | 31.4 (38.8 at ff) | 35 | CI signoff run of 074b0e9 (note 3) |
| logic | under 1 | 10 | `python3 -m bench.logic` |
| flow | not built | 10 | none |

Earlier CI signoff runs on the same cells took up to twice these times (02f7eda, with three further
loop runs sharing the machine: osc 25.3, divider 8.7, pfdcp 4.0 and settling 16.5 minutes at tt),
so the budget rows in `signoff/pending` cite more than one run.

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
