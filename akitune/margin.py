# ============================================================================
# margin.py   saturation margin from ngspice device tables
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

# Devices under this current are off (dummies), so their margin means nothing
CONDUCTING_A = 100e-9
QUANTITIES   = ("id", "vds", "vdsat")


class MarginError(Exception):
    pass


def columns(text):
    """(device, {quantity: value}) for every column of every 'show' table.

    ngspice cuts device names to 21 characters, so columns are kept apart by
    their place in the log, never merged by name.
    """
    found, names = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            found += [(name, {}) for name in names]
        elif names and words[0] in QUANTITIES:
            if len(words) != len(names) + 1:
                raise MarginError(f"table line has {len(words) - 1} values for {len(names)} devices: {line.strip()}")
            for (name, row), word in zip(found[-len(names):], words[1:]):
                try:
                    value = float(word)
                except ValueError:
                    raise MarginError(f"unreadable value {word!r} for {name} in: {line.strip()}") from None
                if not math.isfinite(value):
                    raise MarginError(f"{name} has {word} in: {line.strip()}")
                row[words[0]] = value
        elif words[0] != "model":
            names = []
    return found


def _subcircuits(netlist_text):
    """{name: (ports, instance lines)} of every subcircuit of a netlist, in lower case."""
    found, current = {}, None
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append([word for word in words if "=" not in word])
    return found


def touching(netlist_text, nets, prefix="m.xdut."):
    """Device name prefixes, as ngspice prints them, of the devices that touch any of nets.

    A net is named as in a flat extraction: the inner net n of instance x1 is
    x1_n. An extracted netlist is flat and numbers its devices, so a cell's
    devices are told by the inner nets they touch rather than by their names;
    a schematic is walked down from its top subcircuit to the same names.
    """
    wanted = {net.lower() for net in nets}
    cells = _subcircuits(netlist_text)
    called = {words[-1] for _, lines in cells.values() for words in lines}
    tops = [name for name in cells if name not in called]
    if len(tops) != 1:
        raise MarginError(f"the netlist has {len(tops)} top subcircuits, not one")
    found, seen = [], set()

    def walk(cell, path, names):
        ports, lines = cells[cell]
        local = dict(zip(ports, names))
        for words in lines:
            nodes = [local.get(node, "_".join([*path, node])) for node in words[1:-1]]
            if words[-1] in cells:
                walk(words[-1], [*path, words[0]], nodes)
                continue
            seen.update(nodes)
            if wanted & set(nodes):
                found.append(prefix + "".join(f"{name}." for name in [*path, words[0]]))

    walk(tops[0], [], cells[tops[0]][0])
    missing = wanted - seen
    if missing:
        raise MarginError(f"the netlist has no net {', '.join(sorted(missing))}")
    return found


def smallest(text, prefix="m.xdut.", skip=()):
    """Smallest |vds| - |vdsat| in volts of any conducting device under prefix, with its name.

    Devices whose names begin with an entry of skip are left out.
    """
    found = columns(text)
    if not found:
        raise MarginError("no device table in the log")
    chosen = [(name, row) for name, row in found
              if name.startswith(prefix) and not any(name.startswith(start) for start in skip)]
    if not chosen:
        raise MarginError(f"no device under {prefix} in the tables")
    worst = None
    for name, row in chosen:
        if set(row) != set(QUANTITIES):
            raise MarginError(f"{name} lacks {', '.join(sorted(set(QUANTITIES) - set(row)))}")
        if abs(row["id"]) < CONDUCTING_A:
            continue
        margin = abs(row["vds"]) - abs(row["vdsat"])
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise MarginError(f"no device under {prefix} conducts")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune margin")
    parser.add_argument("log", help="ngspice log holding 'show m : id vds vdsat' tables")
    parser.add_argument("--prefix", action="append",
                        help="instance path of the devices to judge, repeatable (default m.xdut.)")
    parser.add_argument("--netlist", help="flat netlist of the run, for --skip-net")
    parser.add_argument("--skip-net", action="append", default=[],
                        help="leave out the devices that touch this net, repeatable")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
        skip = ()
        if args.skip_net:
            if not args.netlist:
                raise MarginError("--skip-net needs --netlist")
            skip = touching(Path(args.netlist).read_text(), args.skip_net)
        margin, name = min(smallest(text, prefix, skip) for prefix in args.prefix or ["m.xdut."])
    except (OSError, MarginError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"sat_margin_mv = {1000 * margin:.6g}")
    print(f"* smallest margin at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
