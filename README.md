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
       │      │ lead/lag flops,  │◀─ I      │              │          ▲ ratio[3:0]
       │      │ 4 muxes          │          │              │          │
       │      └────▲─────────────┘          │              │          │
       │           │ sel[3:0]               │              │          │
       │      ┌────┴────────────────────────┴──────────────┴──────────┴───┐
       └─────▶│ logic: modulator, DWA, phase selection (lag domain)       │◀─ bias_ok
              └───────────────────────────────────────────────────────────┘
```

RESULTS

Tools
-----

The kit's tools are used where they are installed: ngspice 45 with XSPICE and d_cosim, xschem,
Icarus Verilog, Verilator, OpenVAF and Yosys, with the IHP SG13G2 kit under `$PDK_ROOT`. The
project also needs `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which is printed before each run.

Set-up and use
--------------

    make loop                         # the transistor loop at tt, averaging mode, FCW 24.3
    make test                         # pytest, then signoff run on signoff/atrova.toml

`make loop` takes `CORNER` (tt, ss, ff), `MODE` (sta, fallback) and `FCW` (18.0 to 30.0 in the
averaging mode, 19.0 to 27.99 in fallback) and stops with an error that names the legal values
for anything else. Both commands build what they need from source: the xschem netlists, the
Verilog-A ring for the model and the logic for d_cosim. `.ci/run` installs the Python packages
and runs `make test`.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic a cell |
| `spice/` | the levels above the leaf cells and the analog top |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the behavioural loop: Verilog-A ring, divider and selector model, analysis |
| `bench/` | testbench decks and the measurement scripts that signoff runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block descriptions, design notes, the design review table |
| `tests/` | pytest cases, Icarus testbenches, planted faults |
