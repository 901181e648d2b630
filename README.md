# akitune

akitune sizes gm-C filters on SKY130 from square-law hand equations, plans the capacitor trim
that covers their cutoff spread, and writes the netlists and Magic layouts of what it sized. Its
first block is `gmc_lpf`, a 1.8 V, 1 MHz second-order Butterworth gm-C low-pass. Today its
degenerated transconductor `gmc_transconductor` is sized from a hand calculation, netlisted and
drawn, and `signoff` judges its DRC, LVS, extraction and cell rows. What is not built yet stands in
`signoff/pending`.

## 1. Commands

On a fresh machine of the project's image, from the project root:

| command     | what it does |
|-------------|--------------|
| `make`      | main job on the default specification: writes the netlist and the GDS of `gmc_transconductor` from `design/gmc_lpf/sizes.json`, runs its bench at tt_27 and prints the hand and simulated figures side by side |
| `make test` | installs pytest and klayout from PyPI, runs pytest, rebuilds every netlist and layout from source, runs the guard-ring check and then `signoff run signoff/gmc_lpf.toml` |

CI runs `bash .ci/run`, which checks the tools, calls `make test` and prints `signoff/pending`.

## 2. Tools

The project needs these tools of the machine image: `signoff`, `magic`, `netgen`, `ngspice`,
`klayout` and Python 3.11, with the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's
sign-off. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, which is the state of this project until every cell of
`gmc_lpf` is built.

## 3. Files

The folders of the project are listed in the table below.

| folder          | contents |
|-----------------|----------|
| `akitune/`      | the package: netlist writer, ngspice runner, bench command, hand models, guard-ring check, saturation margin |
| `design/gmc_lpf/` | `sizes.json` and the hand calculation of the transconductor |
| `netlist/`      | netlists written from `sizes.json` by `akitune.netlist` |
| `layout/`       | Magic Tcl scripts, one for each cell, and their shared placement patterns |
| `benches/`      | ngspice testbenches that signoff runs |
| `signoff/`      | sign-off configuration, the copied locked limits, and `pending` |
| `doc/`          | design review table |
| `tests/`        | pytest, planted faults under `tests/faults/`, project-written inputs under `tests/cases/` |

The locked specification is copied with `make lock` and is never edited in the project.
