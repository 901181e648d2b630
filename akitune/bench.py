# ============================================================================
# bench.py   runs a bench deck and sets it beside the hand figures
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from . import margin, netlist, size, spice

# A simulated figure this far from its hand value is a miss; a factor of 2
# lands well outside.
TOLERANCE = 0.25


@dataclass
class Line:
    figure:    str
    unit:      str
    hand:      float
    simulated: float

    @property
    def ratio(self):
        return self.simulated / self.hand if self.hand else None

    @property
    def met(self):
        return self.ratio is None or abs(self.ratio - 1) <= TOLERANCE


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def transconductor_hand(sizes, cards):
    """Gm and supply current of one cell on the testbench's ideal bias at tt_27."""
    current = sizes["testbench"]["bias_current_a"]
    gm = size.cell_gm_at(sizes, cards, size.TYPICAL, "typ", current, sizes["common_mode_v"])
    return {"gm_us": 1e6 * gm, "idd_ua": 1e6 * 2 * current}


HAND = {"transconductor": transconductor_hand}


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def text_body(text, netlist_paths):
    """A deck's text less its title, includes and .end, after the cells' netlists."""
    kept = [line for line in text.splitlines()[1:] if not re.match(r"\s*\.(include|inc|end)\b", line, re.I)]
    cells = [Path(path).read_text() for path in netlist_paths]
    return "\n".join(cells + kept)


def flat_probes(text):
    """A deck's probes of the cells' inner nets as a flat extraction names them (x1.n becomes x1_n)."""
    return re.sub(r"v\(xdut\.(\w+)\.(\w+)\)", r"v(xdut.\1_\2)", text)


def is_flat(netlist_text):
    """True when no subcircuit of the netlist calls another one of it, as in an extraction."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            called = [word for word in words[1:] if "=" not in word]
            if called and called[-1].lower() in defined:
                return False
    return True


def deck_body(deck_path, netlist_paths):
    """The deck less its title, includes and .end, after the cells' netlists."""
    return text_body(Path(deck_path).read_text(), netlist_paths)


def run(root, name, corner, folder):
    root = Path(root)
    deck = root / "benches" / f"{name}.sp"
    included = re.findall(r"(?im)^\s*\.include\s+(\S+)", deck.read_text())
    body = deck_body(deck, [deck.parent / path for path in included])
    result = spice.run(body, folder, corner, want=("gm_us", "idd_ua", "rout_mohm"))
    worst, _ = margin.smallest(result.log)
    return result.values | {"sat_margin_mv": 1000 * worst}


def compare(name, sizes, simulated, cards):
    hand = HAND[name](sizes, cards)
    table = [Line("Gm", "uS", hand["gm_us"], simulated["gm_us"]),
             Line("supply current", "uA", hand["idd_ua"], simulated["idd_ua"]),
             Line("output resistance per node", "MOhm", 0.0, simulated["rout_mohm"]),
             Line("smallest saturation margin", "mV", 0.0, simulated["sat_margin_mv"])]
    return table


def report(table):
    rows = [f"{'figure':<28} {'unit':<5} {'hand':>9} {'simulated':>10} {'ratio':>7}  status"]
    for line in table:
        hand = f"{line.hand:9.4g}" if line.hand else f"{'-':>9}"
        ratio = f"{line.ratio:7.3f}" if line.ratio is not None else f"{'-':>7}"
        status = "" if line.ratio is None else "met" if line.met else "MISS"
        rows.append(f"{line.figure:<28} {line.unit:<5} {hand} {line.simulated:10.4g} {ratio}  {status}")
    return "\n".join(rows)
