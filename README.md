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
(`signoff run signoff/atrova.toml`, `make test` in `.ci/run`) of commit e0c7356, whose benches
measure the schematic at tt, ss and ff; `signoff sim signoff/atrova.toml BENCH --corner CORNER`
reproduces one bench at one corner. A dash marks a corner that the row does not cover. Jitter
figures are estimates.

| Row | Figure | Limit | tt | ss | ff | Bench | Level |
|---|---|---|---|---|---|---|---|
| range_low | `osc.f_min_ghz` | at most 1.8 GHz | 1.016 | 0.902 | 1.165 | osc | schematic |
| range_high | `osc.f_max_ghz` | at least 3.0 GHz | 4.330 | 3.299 | 5.724 | osc | schematic |
| band_overlap | `osc.overlap_min_pct` | at least 8% | 62.57 | 50.90 | 70.51 | osc | schematic |
| band0_centre | `osc.band0_centre_ghz` | at most 1.91 GHz | 1.337 | 1.093 | 1.683 | osc | schematic |
| band7_centre | `osc.band7_centre_ghz` | at least 2.81 GHz | 3.700 | 2.906 | 4.743 | osc | schematic |
| drift_room | `osc.drift_room_pct` | at least 0% | 0.68 | 0.40 | 5.12 | osc | schematic |
| vco_supply_gain | `osc.supply_gain_mhz_v` | at most 50 MHz/V | 113.8 (not met) | 99.6 (not met) | 179.9 (not met) | osc | schematic |
| jitter_sta | `model.jitter_sta_ps` | at most 10 ps | 11.08 (not met) | 11.33 (not met) | 10.67 (not met) | model | model estimate |
| jitter_fallback | `model.jitter_fallback_ps` | at most 30 ps | 22.79 | 16.98 | 28.95 | model | model estimate |
| settle | `model.settle_us` | at most 2 us | 1.034 | 2.258 (not met) | 3.175 (not met) | model | model |
| phase_margin | `model.pm_min_deg` | at least 55° | 56.48 | 56.85 | 56.70 | model | model |
| frac_spur (stretch) | `model.frac_spur_dbc` | at most -45 dBc | -30.24 | -33.12 | -26.84 | model | model |
| ref_spur | `pfdcp.ref_spur_dbc` | at most -35 dBc | -60.64 | -66.2 (1) | -57.51 | pfdcp | schematic |
| lock_tt | `settling.lock_ns` | at most 1000 ns | 452.5 | - | - | settling | schematic, oscillator and divider behavioural |
| lock | `settling.lock_ns` | at most 1000 ns | 452.5 | 675.9 | 604.4 | settling | schematic, oscillator and divider behavioural |
| count_tt | `loop.count_errors` | at most 0 | 0 (2) | - | - | loop | schematic |
| count | `loop.count_errors` | at most 0 | 0 (2) | 0 | 0 | loop | schematic |
| correction_tt | `loop.correction_pct` | at least 20% | 114.21 (2) | - | - | loop | schematic |
| correction | `loop.correction_pct` | at least 20% | 114.21 (2) | 108.12 | 112.44 | loop | schematic |
| power | `loop.power_mw` | at most 20 mW | 13.321 (2) | - | - | loop | schematic |
| agreement | `loop.agreement_pct` | at most 20% | 14.01 (2) | 8.28 | 12.25 | loop | model against schematic |
| dj_ripple | `ripple.dj_pp_ps` | at most 20 ps | 16.67 (3) | not run (4) | time-out (4) | ripple | schematic |
| divider_miscount | `divider.miscount` | at most 0 | 0 | 0 | 0 | divider | schematic |
| pump_mismatch (stretch) | `pumps.mismatch_pct` | reported, 30 samples | not built | not built | not built | none yet | schematic, mismatch |
| pump_error_no_dwa (stretch) | `pumps.inband_error_no_dwa_dbc` | reported, 30 samples | not built | not built | not built | none yet | model on measured elements |
| pump_error_dwa (stretch) | `pumps.inband_error_dwa_dbc` | reported, 30 samples | not built | not built | not built | none yet | model on measured elements |
| logic_power (stretch) | `flow.power_mw` | reported | not built | - | - | none yet | flow estimate |
| logic_failures | `logic.failures` | at most 0 | 0 | - | - | logic | RTL in Icarus |
| logic_cases | `logic.cases` | at least 8 | 20 | - | - | logic | RTL in Icarus |
| reset_unknown | `logic.reset_unknown` | at most 0 | 0 | - | - | logic | RTL in Icarus |
| route_violations | `flow.route_violations` | at most 0 | not built | - | - | none yet | routed logic |
| setup_slack | `flow.setup_slack_ns` | at least 0 ns | not built | - | - | none yet | routed logic, slow and fast Liberty |
| hold_slack | `flow.hold_slack_ns` | at least 0 ns | not built | - | - | none yet | routed logic, slow and fast Liberty |
| total_power_mw (goal) | power + logic_power | at most 20 mW | not built | - | - | power and the flow | schematic and flow estimate |

1. The CI run stopped at ss because the swept errors did not straddle the balance at the lowest
   pump code. The figure is from `signoff sim signoff/atrova.toml pfdcp --corner ss` on the fixed
   bench, which sweeps again around the balance (Vector PFD and vector charge pump).
2. The CI run stopped at tt in the ring-alone operating point of the tuning in place. The figure is
   from `signoff sim signoff/atrova.toml loop --corner tt` on the fixed deck, which holds the next
   stages' rails low at the operating point (The closed loop, Design failures).
3. By hand in two parts at pump code 1, before the filter change (Ripple bench).
4. The CI run stopped at ss as in note 1 and ran into its 45-minute time-out at ff.

The drawn phase selector's rows are judged on its extracted cell alone in `signoff/selector.toml`.
The cell is not drawn yet, so that configuration has no figure.

CPU time of each bench at tt, against the budget a corner of the architecture (Verification and CPU
time):

| Bench | CPU minutes at tt | Budget (minutes) | Run |
|---|---|---|---|
| osc | 16.4 (supply run included) | 10 | CI signoff run |
| divider | 12.2 | 10 | CI signoff run |
| pfdcp | 6.5 | 5 | CI signoff run |
| model | 12.3 | 15 | CI signoff run |
| settling | 11.9 | 20 | CI signoff run |
| loop | 37.7 | 30 | `signoff sim signoff/atrova.toml loop --corner tt` (note 2) |
| ripple | about 50, by hand at pump code 1 | 35 | `python3 -m bench.ripple --corner tt` |
| logic | under 1 | 10 | `python3 -m bench.logic` |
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
