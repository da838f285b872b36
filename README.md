atrova
======

atrova is a fractional-N clock generator IP on IHP SG13G2. It makes 1.8 to 3.0 GHz from a
100 MHz reference for one tile of a many-tile accelerator. Quantization noise is reduced by
space-time averaging: a third-order delta-sigma modulator with a quarter step feeds a
data-weighted-averaging pointer over four elements, and one multi-modulus divider with a lead/lag
phase selector gives each of four PFD and pump elements its own feedback edge, one ring period
apart at most. A fallback mode runs the same loop as a plain delta-sigma fractional-N PLL.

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

| Block | Leaf cells (`xschem/`) | SPICE level | Bench | Command | Document |
|---|---|---|---|---|---|
| Bias | bias_core, bias_detect, bias_vmid | `spice/bias.spice` | bias start-up, dc, vmid, enable | `make bias CORNER=tt` | `doc/blocks/bias.rst` |
| Vector PFD | pfd, ref_buf | `spice/vpfd.spice` | pfd widths, pfdcp | `make pfdcp CORNER=tt` | `doc/blocks/pfd_cp.rst` |
| Vector pump and filter | cp, cp_amp, loop_filter | `spice/vcp.spice` | pump dc, hold path | `make hold-path CORNER=tt` | `doc/blocks/pfd_cp.rst` |
| Oscillator | vtoi, ring_stage, band_decoder | `spice/vco.spice` | osc | `make osc CORNER=tt` | `doc/blocks/vco.rst` |
| Divider | div23_cml, div23_cmos, ls_cml2cmos, ls_cmos2cml | `spice/mmd.spice` | mmd, divider | `make divider CORNER=tt` | `doc/blocks/mmd.rst` |
| Phase selector | phase_selector | | selector, divider | `make selector CORNER=tt` | `doc/blocks/phase_selector.rst` |
| Output buffer | outbuf | | outbuf | `make outbuf CORNER=tt` | `doc/blocks/outbuf.rst` |
| Logic | `rtl/*.sv` | `spice/logic.spice` (d_cosim) | logic, reset test | `make logic` | `doc/blocks/logic.rst` |
| Loop | every block | `spice/atrova.spice` | settling, loop, ripple | `make loop CORNER=tt` | `doc/loop.rst` |
| Model | `model/` | `model/loop_model.sp` | model | `make model CORNER=tt` | `doc/model.rst` |

Results
-------

RESULTS

The signoff run in CI measures every row at tt, ss and ff and leaves its table in
`build/signoff/atrova/spec/`. Rows that are not met yet, and parts that are not built, stand in
`signoff/pending` with their reasons, which CI prints. The loop's benches, failures and CPU time are
in `doc/loop.rst`, the model's equations and fits in `doc/model.rst`, the block figures in
`doc/blocks/`, the measurement rules in `doc/measurement.rst`, and the design review's findings in
`doc/design_review.rst`.

Plots, each made from the run named in its title: `doc/plots/tuning_tt.png` (tuning curves),
`doc/plots/lock_tt.png` (lock transient of the settling run), `doc/plots/phase_noise_tt.png` (phase
noise by source, model estimate), made by `bench/plots.py` and `model/plot_phase_noise.py`.

Tools
-----

The kit's tools are used where they are installed: ngspice 45 with XSPICE and d_cosim, xschem,
Icarus Verilog, Verilator, OpenVAF and Yosys, with the IHP SG13G2 kit under `$PDK_ROOT`. The
project also needs `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending`. The plots need matplotlib, which CI does not install because it
draws none.

Set-up and use
--------------

    make test                         # pytest, then signoff run on every configuration in signoff/
    make loop CORNER=ss MODE=sta FCW=24.3

`make loop` runs the settling bench and then the ten transistor cycles at one corner (`tt`, `ss`,
`ff`), mode (`sta`, `fallback`) and word (18.0 to 30.0 in the averaging mode, 19.0 to 27.99 in
fallback); it takes tens of CPU minutes. `make loop-full` runs the whole 1.5 us settling on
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
