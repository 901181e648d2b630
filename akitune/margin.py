# ============================================================================
# margin.py   saturation margin from ngspice device tables
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

# Devices under this current are off (dummies), so their margin means nothing
CONDUCTING_A = 100e-9


class MarginError(Exception):
    pass


def tables(text):
    """Rows of every 'show' table, as {device: {quantity: value}} per table."""
    found, current, names = [], None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            if current is None or any(name in current for name in names):
                current = {}
                found.append(current)
            for name in names:
                current[name] = {}
        elif names and words[0] in ("id", "vds", "vdsat") :
            if len(words) != len(names) + 1:
                raise MarginError(f"table line has {len(words) - 1} values for {len(names)} devices: {line.strip()}")
            for name, word in zip(names, words[1:]):
                try:
                    value = float(word)
                except ValueError:
                    raise MarginError(f"unreadable value {word!r} for {name} in: {line.strip()}") from None
                if not math.isfinite(value):
                    raise MarginError(f"{name} has {word} in: {line.strip()}")
                current[name][words[0]] = value
        elif words[0] == "model":
            continue
        else:
            names = []
    return found


def smallest(text, prefix="m.xdut."):
    """Smallest |vds| - |vdsat| in volts of any conducting device under prefix, with its name."""
    worst = None
    runs = tables(text)
    if not runs:
        raise MarginError("no device table in the log")
    for table in runs:
        chosen = {name: row for name, row in table.items() if name.startswith(prefix)}
        if not chosen:
            raise MarginError(f"a device table has no device under {prefix}")
        for name, row in chosen.items():
            if set(row) != {"id", "vds", "vdsat"}:
                raise MarginError(f"{name} lacks {', '.join(sorted({'id', 'vds', 'vdsat'} - set(row)))}")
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
    args = parser.parse_args(argv)
    try:
        margin, name = smallest(Path(args.log).read_text())
    except (OSError, MarginError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"sat_margin_mv = {1000 * margin:.6g}")
    print(f"* smallest margin at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
