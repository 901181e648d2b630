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


def smallest(text, prefix="m.xdut."):
    """Smallest |vds| - |vdsat| in volts of any conducting device under prefix, with its name."""
    found = columns(text)
    if not found:
        raise MarginError("no device table in the log")
    chosen = [(name, row) for name, row in found if name.startswith(prefix)]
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
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
        margin, name = min(smallest(text, prefix) for prefix in args.prefix or ["m.xdut."])
    except (OSError, MarginError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"sat_margin_mv = {1000 * margin:.6g}")
    print(f"* smallest margin at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
