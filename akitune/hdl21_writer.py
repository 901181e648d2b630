# ============================================================================
# hdl21_writer.py   Hdl21 netlists typed out from sizes.json
# ============================================================================

import argparse
import copy
import io
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]

# The script's own folder holds spice.py and netlist.py, which would shadow
# modules of the same names, so the repository root takes its place.
sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != REPO / "akitune"]
sys.path.insert(0, str(REPO))

from akitune import netlist  # noqa: E402

try:
    import hdl21 as h
    import sky130_hdl21 as sky130
except ImportError as error:
    print(f"hdl21_writer: {error.name} is missing, so run it with .venv-hdl21/bin/python "
          f"after `make venv-hdl21`", file=sys.stderr)
    sys.exit(1)


class WriterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# The parameter classes of sky130-hdl21 write mult= and mf=, which ngspice
# ignores. Kit devices are therefore declared again with the port lists of
# sky130-hdl21 and parameters of their own, in um like the plain writer's.
@h.paramclass
class KitParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um")
    m = h.Param(dtype=int, desc="Copies in parallel")


@h.paramclass
class SegmentParams:
    l = h.Param(dtype=h.Scalar, desc="Segment length in um")


KIT_TABLES = (sky130.xtors, sky130.ress, sky130.caps, sky130.vpps, sky130.diodes, sky130.bjts)
KIT_PORTS  = {module.name: module.port_list for table in KIT_TABLES for module in table.values()}

_declared = {}


def kit_module(model, params, nodes, where):
    if model not in KIT_PORTS:
        raise WriterError(f"{where}: sky130-hdl21 knows no kit device {model}")
    ports = KIT_PORTS[model]
    if len(ports) != len(nodes):
        raise WriterError(f"{where}: {model} has {len(ports)} terminals, "
                          f"the topology gives {len(nodes)}")
    key = (model, params)
    if key not in _declared:
        _declared[key] = h.ExternalModule(name=model, port_list=copy.deepcopy(ports), paramtype=params,
                                          desc=f"{model} sized from sizes.json")
    return _declared[key]


# ----------------------------------------------------------------------------
# Cell modules
# ----------------------------------------------------------------------------

def _instance_name(name):
    # Hdl21 puts the x of a subcircuit call in front of every name itself
    return name[1:] if name.lower().startswith("x") else name


def _ports(sizes, cell):
    table = sizes.get(cell)
    ports = table.get("ports") if isinstance(table, dict) else None
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise WriterError(f"sizes.json has no port list for {cell}")
    return ports


def cell_module(sizes, cell, built=None):
    """The Hdl21 module of a cell, with the modules of its child cells in built."""
    if cell not in netlist.TOPOLOGY:
        raise WriterError(f"no topology for cell {cell!r}")
    built = {} if built is None else built
    if cell in built:
        return built[cell]
    ports = _ports(sizes, cell)

    module = h.Module(name=cell)
    signals = {}

    def signal(node):
        if node not in signals:
            maker = h.Port if node in ports else h.Signal
            signals[node] = module.add(maker(name=node))
        return signals[node]

    for port in ports:
        signal(port)

    # Instances
    for name, role, nodes, copies in netlist.entries(cell):
        where = f"{cell}.{role}"

        if role.startswith(netlist.CELL):
            child = role[len(netlist.CELL):]
            child_ports = _ports(sizes, child)
            if len(nodes) != len(child_ports):
                raise WriterError(f"{cell}.{name}: {len(nodes)} nodes for the "
                                  f"{len(child_ports)} ports of {child}")
            child_module = cell_module(sizes, child, built)
            connections = {port: signal(node) for port, node in zip(child_ports, nodes)}
            module.add(child_module()(**connections), name=_instance_name(name))
            continue

        sized = netlist.device(sizes, cell, role)
        model = sized["model"]
        fields = set(sized) - {"model"}

        if fields == {"w", "l", "segments"}:
            kit = kit_module(model, SegmentParams, nodes, where)
            count = sized["segments"]
            ends = [nodes[0], *(f"{name}_{index}" for index in range(1, count)), nodes[1]]
            for index in range(count):
                call = kit(SegmentParams(l=sized["l"]))
                terminals = [ends[index], ends[index + 1], nodes[2]]
                connections = {port.name: signal(node) for port, node in zip(kit.port_list, terminals)}
                module.add(call(**connections), name=_instance_name(f"{name}{index + 1}"))

        elif fields == {"w", "l", "m"}:
            kit = kit_module(model, KitParams, nodes, where)
            call = kit(KitParams(w=sized["w"], l=sized["l"], m=sized["m"] * copies))
            connections = {port.name: signal(node) for port, node in zip(kit.port_list, nodes)}
            module.add(call(**connections), name=_instance_name(name))

        else:
            raise WriterError(f"{where}: no Hdl21 form for a device with {', '.join(sorted(fields))}")

    built[cell] = module
    return module


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b[^\n]*\n?", re.M | re.S | re.I)


def own_subcircuit(written, cell):
    # Hdl21 writes the child cells ahead of their parent. Only the cell's own
    # subcircuit is kept, because the plain writer and the benches give every
    # cell a file of its own.
    blocks = list(SUBCKT.finditer(written))
    own = [block for block in blocks if block[1] == cell]
    if len(own) != 1:
        raise WriterError(f"Hdl21 wrote {len(own)} subcircuits named {cell}")
    return written[:blocks[0].start()] + own[0][0]


def text(sizes, cell, out_name):
    buffer = io.StringIO()
    h.netlist(cell_module(sizes, cell), buffer, fmt="ngspice")
    banner = [
        "* " + "=" * 76,
        f"* {out_name}   generated from sizes.json by Hdl21",
        "* " + "=" * 76,
        "",
    ]
    return "\n".join(banner) + "\n" + own_subcircuit(buffer.getvalue(), cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hdl21_writer")
    parser.add_argument("sizes")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        written = text(netlist.load(args.sizes), args.cell, out.name)
    except (netlist.SizesError, WriterError) as error:
        print(f"hdl21_writer: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
