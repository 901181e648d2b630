# ============================================================================
# netlist.py   plain SPICE netlists typed out from sizes.json
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Cell topologies
# ----------------------------------------------------------------------------

# Each instance names the sized device it takes from sizes.json. Resistors are
# split into the segments that the layout draws, in series through inner nodes.
# The node count tells a transistor (4) from a resistor (3).
TOPOLOGY = {
    "gmc_transconductor": [
        ("xm1", "input",   ["outn", "inp", "s1", "vss"]),
        ("xm2", "input",   ["outp", "inn", "s2", "vss"]),
        ("xm3", "tail",    ["s1", "vbn", "vss", "vss"]),
        ("xm4", "tail",    ["s2", "vbn", "vss", "vss"]),
        ("xm5", "load",    ["d1", "vcmfb", "vdd", "vdd"]),
        ("xm6", "load",    ["d2", "vcmfb", "vdd", "vdd"]),
        ("xm7", "cascode", ["outn", "vbp", "d1", "vdd"]),
        ("xm8", "cascode", ["outp", "vbp", "d2", "vdd"]),
        ("xr", "degeneration", ["s1", "s2", "vss"]),
    ],
    "gmc_bias": [
        ("xm1", "core_diode",     ["vbn", "vbn", "vss", "vss"]),
        ("xm2", "core_source",    ["pd", "vbn", "rs", "vss"]),
        ("xm3", "core_mirror",    ["pd", "pd", "vdd", "vdd"]),
        ("xm4", "core_mirror",    ["vbn", "pd", "vdd", "vdd"]),
        ("xr", "core_resistor",   ["rs", "vss", "vss"]),
        ("xm5", "startup",        ["pd", "su", "vss", "vss"]),
        ("xm6", "startup_pullup", ["su", "vss", "pu", "vdd"]),
        ("xm10", "startup_pullup", ["pu", "vss", "vdd", "vdd"]),
        ("xm7", "startup_sense",  ["su", "vbn", "vss", "vss"]),
        ("xm8", "cascode_sink",   ["vbp", "vbn", "vss", "vss"]),
        ("xm9", "cascode_diode",  ["vbp", "vbp", "vdd", "vdd"]),
    ],
    "gmc_vcm": [
        ("xrt", "divider_top",    ["vdd", "vcm", "vss"]),
        ("xrb", "divider_bottom", ["vcm", "vss", "vss"]),
    ],
    "gmc_cmfb": [
        ("xm1", "sense",           ["da", "outp", "sa1", "vss"]),
        ("xm2", "sense",           ["vcmfb", "vcm", "sa2", "vss"]),
        ("xm3", "sense",           ["da", "outn", "sb1", "vss"]),
        ("xm4", "sense",           ["vcmfb", "vcm", "sb2", "vss"]),
        ("xm5", "tail",            ["sa1", "vbn", "vss", "vss"]),
        ("xm6", "tail",            ["sa2", "vbn", "vss", "vss"]),
        ("xm7", "tail",            ["sb1", "vbn", "vss", "vss"]),
        ("xm8", "tail",            ["sb2", "vbn", "vss", "vss"]),
        ("xra", "degeneration",    ["sa1", "sa2", "vss"]),
        ("xrb", "degeneration",    ["sb1", "sb2", "vss"]),
        ("xm9", "replica_load",    ["fb", "vcmfb", "vdd", "vdd"]),
        ("xm10", "replica_cascode", ["vcmfb", "vbp", "fb", "vdd"]),
        ("xm11", "replica_load",   ["fa", "da", "vdd", "vdd"]),
        ("xm12", "replica_cascode", ["da", "vbp", "fa", "vdd"]),
    ],
}

BITS = 4


def _trim_array():
    """Fixed and switched capacitors of both integrators.

    C2's bit k is 2^k differential units on node Y, C1's twice that on node
    X. A unit is two half-unit MIMs of opposite orientation, each floating
    between one side and a plate node that a transmission gate joins to the
    other side, so the bottom plates load both sides alike. The gate's PMOS
    takes the bit's complement from an inverter of the array. The fixed
    parts float between the sides, split in two halves of opposite plate
    orientation, and keep a grounded part on every side. A MIM's top plate
    is its first node.
    """
    entries = [("xc1a", "c1_float", ["xp", "xn"]), ("xc1b", "c1_float", ["xn", "xp"]),
               ("xc2a", "c2_float", ["yp", "yn"]), ("xc2b", "c2_float", ["yn", "yp"])]
    for node in ("xp", "xn", "yp", "yn"):
        entries.append((f"xg{node}", "ground", [node, "vss"]))
    for bit in range(BITS):
        entries.append((f"xin{bit}", "inverter_n", [f"trimb{bit}", f"trim{bit}", "vss", "vss"]))
        entries.append((f"xip{bit}", "inverter_p", [f"trimb{bit}", f"trim{bit}", "vdd", "vdd"]))
    for bit in range(BITS):
        for node, share in (("x", 2), ("y", 1)):
            for side, other in (("p", "n"), ("n", "p")):
                plate = f"u{node}{bit}{side}"
                copies = share * 2 ** bit
                entries.append((f"xc{node}{bit}{side}", "unit", [f"{node}{side}", plate], copies))
                entries.append((f"xsn{node}{bit}{side}", "switch_n", [plate, f"trim{bit}", f"{node}{other}", "vss"],
                                copies))
                entries.append((f"xsp{node}{bit}{side}", "switch_p", [plate, f"trimb{bit}", f"{node}{other}", "vdd"],
                                copies))
    return entries


TOPOLOGY["gmc_trim_array"] = _trim_array()

# The whole filter. Gm_in and Gm_fb drive node X (C1), Gm_f and Gm_d drive
# node Y (C2), and Gm_d is wired as a resistor. Every cell gives
# i_diff = +Gm v_diff, so Gm_fb and Gm_d take node Y's sides crossed.
TOPOLOGY["gmc_lpf"] = [
    ("xgin",  "cell:gmc_transconductor", ["inp", "inn", "xp", "xn", "vcmfbx", "vbp", "vbn", "vdd", "vss"]),
    ("xgfb",  "cell:gmc_transconductor", ["outn", "outp", "xp", "xn", "vcmfbx", "vbp", "vbn", "vdd", "vss"]),
    ("xgf",   "cell:gmc_transconductor", ["xp", "xn", "outp", "outn", "vcmfby", "vbp", "vbn", "vdd", "vss"]),
    ("xgd",   "cell:gmc_transconductor", ["outn", "outp", "outp", "outn", "vcmfby", "vbp", "vbn", "vdd", "vss"]),
    ("xcmx",  "cell:gmc_cmfb",           ["xp", "xn", "vcm", "vcmfbx", "vbn", "vbp", "vdd", "vss"]),
    ("xcmy",  "cell:gmc_cmfb",           ["outp", "outn", "vcm", "vcmfby", "vbn", "vbp", "vdd", "vss"]),
    ("xbias", "cell:gmc_bias",           ["vbn", "vbp", "vdd", "vss"]),
    ("xvcm",  "cell:gmc_vcm",            ["vcm", "vdd", "vss"]),
    ("xtrim", "cell:gmc_trim_array",     ["xp", "xn", "outp", "outn", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]),
]

KIT_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_RES = ("sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__res_xhigh_po_0p69")
KIT_CAP = ("sky130_fd_pr__cap_mim_m3_1",)
CELL    = "cell:"


class SizesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading sizes
# ----------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(sizes, dict) or not all(isinstance(value, dict) for key, value in sizes.items() if key in TOPOLOGY):
        raise SizesError(f"{path}: not a table of cells")
    return sizes


def _cell(sizes, cell):
    table = sizes.get(cell, {}) if isinstance(sizes, dict) else None
    if not isinstance(table, dict):
        raise SizesError(f"sizes.json has no table for {cell}")
    return table


def _positive(table, key, where, whole=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizesError(f"{where}: {key} must be a positive number, not {value!r}")
    if whole and value != int(value):
        raise SizesError(f"{where}: {key} must be a whole number, not {value!r}")
    return value


def device(sizes, cell, role):
    where = f"{cell}.{role}"
    table = _cell(sizes, cell).get(role)
    if not isinstance(table, dict):
        raise SizesError(f"sizes.json has no {where}")
    model = table.get("model")
    if model in KIT_MOS or model in KIT_CAP:
        return {"model": model, "w": _positive(table, "w", where), "l": _positive(table, "l", where),
                "m": int(_positive(table, "m", where, whole=True))}
    if model in KIT_RES:
        return {"model": model, "w": _positive(table, "w", where), "l": _positive(table, "l", where),
                "segments": int(_positive(table, "segments", where, whole=True))}
    raise SizesError(f"{where}: model {model!r} is not a device this writer knows")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def entries(cell):
    """(instance, role, nodes, copies) of a cell; copies multiplies the sized m."""
    if cell not in TOPOLOGY:
        raise SizesError(f"no topology for cell {cell!r}")
    return [(*entry, 1) if len(entry) == 3 else tuple(entry) for entry in TOPOLOGY[cell]]


def ports(sizes, cell):
    found = _cell(sizes, cell).get("ports")
    if not isinstance(found, list) or not found or not all(isinstance(port, str) for port in found):
        raise SizesError(f"sizes.json has no port list for {cell}")
    return found


def lines(sizes, cell):
    body = []
    for name, role, nodes, copies in entries(cell):
        if role.startswith(CELL):
            child = role[len(CELL):]
            if len(nodes) != len(ports(sizes, child)):
                raise SizesError(f"{cell}.{name}: {len(nodes)} nodes for the {len(ports(sizes, child))} ports of {child}")
            body.append(f"{name} {' '.join(nodes)} {child}")
            continue
        sized = device(sizes, cell, role)
        wanted = 3 if "segments" in sized else 2 if sized["model"] in KIT_CAP else 4
        if len(nodes) != wanted:
            raise SizesError(f"{cell}.{role}: model {sized['model']} does not fit the instance {name}")
        if "segments" in sized:
            count = sized["segments"]
            ends = [nodes[0], *(f"{name}_{index}" for index in range(1, count)), nodes[1]]
            for index in range(count):
                body.append(f"{name}{index + 1} {ends[index]} {ends[index + 1]} {nodes[2]} {sized['model']} "
                            f"l={_number(sized['l'])}")
        else:
            body.append(f"{name} {' '.join(nodes)} {sized['model']} w={_number(sized['w'])} "
                        f"l={_number(sized['l'])} m={sized['m'] * copies}")
    return [f".subckt {cell} {' '.join(ports(sizes, cell))}", *body, f".ends {cell}"]


def write(sizes_path, cell, out_path):
    sizes = load(sizes_path)
    text = "\n".join([
        "* " + "=" * 76,
        f"* {Path(out_path).name}   generated from sizes.json by akitune.netlist",
        "* " + "=" * 76,
        "",
        *lines(sizes, cell),
        "",
    ])
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune netlist")
    parser.add_argument("sizes")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(args.sizes, args.cell, args.out)
    except SizesError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
