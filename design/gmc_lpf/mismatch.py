# ============================================================================
# mismatch.py   what sets the spread of gmc_lpf's cutoff under mismatch
# ============================================================================
#
# Writes mismatch.md beside this script from runs of the flat extraction of
# the whole top (build/extracted/gmc_lpf.spice, from `make plan`) at the two
# corners that hold the trim array's end codes. The planner's deck runs at
# codes 0 and 15 at the middle load over its 30 fixed seeds, once with every
# device's mismatch and once for each group of devices with the mismatch of
# every other device turned off. The kit's models use an instance's mult for
# its mismatch alone (the mismatch term is divided by sqrt(l w mult)), so
# mult=1e9 on an instance leaves its device as drawn and draws no mismatch.
# Run it with python3 from anywhere.

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from akitune import netlist, spice, trim  # noqa: E402
from akitune import spec as specification  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "gmc_lpf.spice"
REPORT    = HERE / "mismatch.md"
FOLDER    = ROOT / "build" / "mismatch"
CORNERS   = ("ss_m40", "ff_m40")
QUIET     = "mult=1e9"
CELLS     = ("xgin", "xgfb", "xgf", "xgd")

# Groups in the order of the report; every device of the extraction falls in one
GROUPS = {"core_mirror": "bias core PMOS mirror (core_mirror)",
          "core_diode":  "bias core diode, the tails' reference (core_diode)",
          "core_source": "bias core source units (core_source)",
          "core_res":    "bias core resistor (core_resistor)",
          "tail":        "transconductor tails",
          "degeneration": "transconductor degeneration resistors",
          "pair":        "transconductor input pairs",
          "pfet":        "transconductor loads and cascodes",
          "rest":        "CMFB, reference, trim array, the bias core's other devices"}


def terminals(words):
    """(model, nets) of one instance line of the flat extraction."""
    models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise SystemExit(f"mismatch: cannot read the instance line '{' '.join(words)}'")
    index = words.index(models[0])
    return models[0], words[1:index]


def group(words):
    """The group of one instance of the flat extraction, by its model and nets."""
    model, nets = terminals(words)
    cells = {net.split("_")[0] for net in nets if "_" in net}
    if "mim" in model:
        return "rest"
    if "xbias" in cells:
        if "res_" in model:
            return "core_res"
        if "xbias_rs" in nets and "nfet" in model:
            return "core_source"
        if "pfet" in model and len(nets) == 4 and nets[1] == "xbias_pd":
            return "core_mirror"
        return "rest"
    if "nfet" in model and len(nets) == 4 and nets[1] == "vbn" and {nets[0], nets[2]} == {"vbn", "vss"}:
        return "core_diode"
    if cells & set(CELLS):
        if "res_" in model:
            return "degeneration"
        if "nfet" in model:
            return "tail" if nets[1] == "vbn" else "pair"
        return "pfet"
    return "rest"


def quieted(text, keep):
    """The extraction with every instance outside the group keep drawing no mismatch."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and group(words) != keep:
            line = f"{line} {QUIET}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def counts(text):
    found = {name: 0 for name in GROUPS}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[group(words)] += 1
    return found


def run(text):
    spec = specification.load(ROOT / "specs" / "gmc_lpf.toml", ROOT)
    sizes = netlist.load(ROOT / "design" / "gmc_lpf" / "sizes.json")
    corners = {corner.name: corner for corner in spec.corners}
    load = sum(spec.filter.load) / 4
    views = {"all": text, **{name: quieted(text, name) for name in GROUPS}}
    folders = {}
    for view, body in views.items():
        folders[view] = trim._netlists(sizes, FOLDER / view / "netlist")
        (folders[view] / "gmc_lpf.spice").write_text(body)
    tasks = [(view, name, seed) for view in views for name in CORNERS
             for seed in (None, *range(1, trim.MC_SAMPLES + 1))]

    def one(task):
        view, name, seed = task
        return task, trim.run_fixed(ROOT, spec, corners[name], 2 * load, FOLDER / view / f"{name}_{seed or 'nominal'}",
                                    folders[view], seed, flat=True, sizes=sizes)

    found = dict(spice.run_all(one, tasks))
    table = {}
    for view in views:
        runs = {(name, seed): values for (kind, name, seed), values in found.items() if kind == view}
        table[view] = {name: trim.sample_sigma([runs[(name, seed)] for seed in range(1, trim.MC_SAMPLES + 1)],
                                               runs[(name, None)])
                       for name in CORNERS}
    return table, len(tasks)


def render(table, runs, devices):
    lines = ["# gmc_lpf cutoff under mismatch",
             "",
             "Generated by `design/gmc_lpf/mismatch.py` from the flat extraction of the whole top; do not",
             f"edit. The figures come from {runs} ngspice runs of the trim planner's deck at codes 0 and 15, at",
             "the middle load, over the 30 fixed seeds and a run without mismatch at each corner. The sigma",
             "of the cutoff is taken about the nominal run, each sample with the mean of its cutoffs at the",
             "two codes, as the planner takes it. Each group's row has the mismatch of every other device",
             "turned off (mult=1e9 on its instance, which the kit's models use for the mismatch alone).",
             "",
             f"| group | devices | sigma at {CORNERS[0]} | sigma at {CORNERS[1]} | share of the variance at {CORNERS[0]} |",
             "|---|---|---|---|---|"]
    total = table["all"][CORNERS[0]]
    for name, words in GROUPS.items():
        lines.append(f"| {words} | {devices[name]} | {100 * table[name][CORNERS[0]]:.2f} % | "
                     f"{100 * table[name][CORNERS[1]]:.2f} % | {100 * (table[name][CORNERS[0]] / total) ** 2:.0f} % |")
    summed = {name: math.sqrt(sum(table[group_name][name] ** 2 for group_name in GROUPS)) for name in CORNERS}
    lines += [f"| every device | {sum(devices.values())} | {100 * table['all'][CORNERS[0]]:.2f} % | "
              f"{100 * table['all'][CORNERS[1]]:.2f} % | 100 % |",
              "",
              f"The groups' sigmas add as squares to {100 * summed[CORNERS[0]]:.2f} % at {CORNERS[0]} and "
              f"{100 * summed[CORNERS[1]]:.2f} % at {CORNERS[1]}, beside",
              "the run with every device's mismatch in the last row. The groups that move all four",
              "transconductors' currents together, the bias core's, reach the cutoff whole; each",
              "transconductor's own devices reach it in part, and the four cells' mismatch partly averages."]
    return "\n".join(lines) + "\n"


def main():
    if not EXTRACTED.is_file():
        raise SystemExit(f"mismatch: no extraction at {EXTRACTED}; run make plan first")
    text = EXTRACTED.read_text()
    devices = counts(text)
    table, runs = run(text)
    REPORT.write_text(render(table, runs, devices))
    print(f"mismatch: wrote {REPORT.relative_to(ROOT)} from {runs} ngspice runs")


if __name__ == "__main__":
    main()
