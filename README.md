# akitune

akitune sizes gm-C filters on SKY130 from square-law hand equations, plans the capacitor trim
that covers their cutoff spread, and writes the netlists and Magic layouts of what it sized. Its
first block is `gmc_lpf`, a 1.8 V, 1 MHz second-order Butterworth gm-C low-pass. Today its
degenerated transconductor `gmc_transconductor` is sized from a hand calculation, netlisted and
drawn, and `signoff` judges its DRC, LVS, extraction and cell rows. The hand equations take Level 1
cards fitted to the kit's `nfet_01v8` and `pfet_01v8` at every corner, and each prediction is
compared with ngspice on a small circuit. What is not built or not met yet stands in
`signoff/pending`.

## 1. Commands

On a fresh machine of the project's image, from the project root:

| command     | what it does |
|-------------|--------------|
| `make`      | main job on the default specification: writes the netlist and the GDS of `gmc_transconductor` from `design/gmc_lpf/sizes.json`, runs its bench at tt_27 and prints the hand and simulated figures side by side, then prints the comparison table of `akitune compare` |
| `make test` | installs pytest and klayout from PyPI, runs pytest, rebuilds every netlist and layout from source, runs the guard-ring check, refits the Level 1 cards and compares them with the committed ones, runs `akitune compare`, and then `signoff run signoff/gmc_lpf.toml` |

`make fit` refits the cards into `design/cards/sky130_level1.spice`, which is committed. Both
`akitune fit` and `akitune compare` start one ngspice run per core at a time, each with one thread
in its own folder under `build/`; `--jobs N` sets another count.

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
| `akitune/`      | the package: netlist writer, ngspice runner, bench command, hand models, Level 1 fit, comparison with ngspice, guard-ring check, saturation margin |
| `design/cards/` | Level 1 cards fitted by `akitune fit` (generated) |
| `design/gmc_lpf/` | `sizes.json` and the hand calculation of the transconductor |
| `netlist/`      | netlists written from `sizes.json` by `akitune.netlist` |
| `layout/`       | Magic Tcl scripts, one for each cell, and their shared placement patterns |
| `benches/`      | ngspice testbenches that signoff runs, and under `benches/compare/` the small circuits of `akitune compare` |
| `signoff/`      | sign-off configuration, the copied locked limits, and `pending` |
| `doc/`          | design review table |
| `tests/`        | pytest, planted faults under `tests/faults/`, project-written inputs under `tests/cases/` |

The locked specification is copied with `make lock` and is never edited in the project.

## 4. Hand models and their comparison

`akitune fit` sweeps every length of one device at one corner in a single ngspice run, 18 runs in
all, and fits VTH0, KP, lambda and gamma for each length. The fit settings (width, VDS points,
overdrive window and phi) are written in the card file's header. CI refits the cards and fails when
a value moves by more than 0.1 %, which is the rounding of the file.

`akitune compare` runs five small circuits at all nine corners and prints, for each quantity, the
hand prediction from the fitted cards, the ngspice figure, the error and the tolerance stated in
`tests/cases/compare/tolerances.toml`. A miss fails nothing, but it must stand in `signoff/pending`
under `akitune:compare:QUANTITY:CORNER`, and a listed row that passes must leave the list; the
command exits 1 when the two disagree. A crash, an unreadable value or a missing circuit fails it.
