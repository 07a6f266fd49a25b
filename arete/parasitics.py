"""Wire capacitance of the budgeted nets of an extracted netlist, against the floorplan's budget.

A net over its budget passes only while the pending list has its row arete:parasitics:NET, and a row of
that prefix fails when its net is within budget or is not a net of the budget. Exit status 0 is within or
listed, 1 is a failure of the budget or of a row, and 2 is a netlist or pending list that cannot be read.

python -m arete.parasitics NETLIST [--cell r2v] [--pending signoff/pending]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# (name in the pending list, net, other net or None, budget in fF)
BUDGET = (
    ("N1", "n1", None, 15.0),
    ("N2", "x3_n2", None, 15.0),
    ("N3", "x3_n3", None, 15.0),
    ("N4", "x3_n4", None, 15.0),
    ("N1_N2", "n1", "x3_n2", 1.0),
)
PREFIX = "arete:parasitics:"

UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ParasiticError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    what: str
    femtofarads: float
    budget: float
    listed: bool

    @property
    def over(self):
        # figures are sums of many small values, so they are judged to a thousandth of a femtofarad
        return round(self.femtofarads, 3) > self.budget

    @property
    def verdict(self):
        if not self.over:
            return "within"
        return "over, listed" if self.listed else "over, not listed"


def value_of(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise ParasiticError(f"capacitance {text!r} is not a number with a unit prefix")
    farads = float(match.group(1)) * UNITS[match.group(2).lower()]
    if farads < 0:
        raise ParasiticError(f"capacitance {text!r} is negative")
    return farads


def base(node):
    """The net of a node: Magic names the pieces of a net NET__..., and a net is matched in lower case."""
    return node.split("__", 1)[0].lower()


def capacitors(path, cell):
    """(net, net, farads) for every capacitor of the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"cannot read {path}: no such file")
    return capacitors_of_text(path.read_text(errors="replace"), cell, path)


def capacitors_of_text(text, cell, path="netlist"):
    if not text.strip():
        raise ParasiticError(f"{path} is empty")

    found, inside, start = [], False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise ParasiticError(f"{path}:{number}: a subcircuit starts before the .ends of {cell}")
            inside = len(words) > 1 and words[1] == cell
            if inside and start is not None:
                raise ParasiticError(f"{path}:{number}: subcircuit {cell} is defined again (first on line {start})")
            start = number if inside else start
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][:1] in "Cc":
            if len(words) < 4:
                raise ParasiticError(f"{path}:{number}: capacitor line {line.strip()!r} is cut short")
            found.append((base(words[1]), base(words[2]), value_of(words[3])))

    if start is None:
        raise ParasiticError(f"{path} has no subcircuit {cell}")
    if inside:
        raise ParasiticError(f"{path}: subcircuit {cell} (line {start}) has no .ends, so the netlist is cut short")
    if not found:
        raise ParasiticError(f"{path}: subcircuit {cell} has no capacitor")
    return found


def wire(caps, net, other=None):
    """Capacitance in fF of every capacitor on the net to another net, or to the one named."""
    nets = {a for a, _, _ in caps} | {b for _, b, _ in caps}
    if net not in nets:
        raise ParasiticError(f"net {net} has no capacitor in the netlist")
    if other is not None and other not in nets:
        raise ParasiticError(f"net {other} has no capacitor in the netlist")
    total = 0.0
    for a, b, farads in caps:
        if a == b:
            continue
        if (a == net and (other is None or b == other)) or (b == net and (other is None or a == other)):
            total += farads
    return total * 1e15


def listed_rows(path):
    """Line number of each row arete:parasitics:NAME of the pending list, by NAME."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticError(f"cannot read the pending list {path}: {getattr(error, 'strerror', None) or error}")

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if not (key.startswith(PREFIX) or key == PREFIX.rstrip(":")):
            continue
        name = key[len(PREFIX):]
        if not name or len(words) < 2:
            raise ParasiticError(f"{path}:{number}: row {line.strip()!r} is not '{PREFIX}NET reason'")
        if name in rows:
            raise ParasiticError(f"{path}:{number}: {key} is listed again (first on line {rows[name]})")
        rows[name] = number
    return rows


def describe(net, other):
    return f"coupling {net} to {other}" if other else f"wire on {net}"


def judge(caps, listed, budget=BUDGET):
    """The figure of every entry of the budget, and the rows of the pending list that must go."""
    figures = [Figure(name, describe(net, other), wire(caps, net, other), limit, name in listed)
               for name, net, other, limit in budget]

    by_name = {figure.name: figure for figure in figures}
    stale = []
    for name, number in listed.items():
        if name not in by_name:
            stale.append(f"{PREFIX}{name} (pending line {number}) names no net of the budget "
                         f"({', '.join(by_name)})")
        elif not by_name[name].over:
            stale.append(f"{PREFIX}{name} (pending line {number}) is listed, but {name} is within its budget, "
                         "so the row must be removed")
    return figures, stale


def report(figures, stale):
    """Lines of the table and the closing verdict, and whether the reading passes."""
    width = max(len(figure.what) for figure in figures)
    lines = [f"{'parasitic':<{width}}  {'name':<6} {'figure':>10}  {'budget':>7}  verdict"]
    for figure in figures:
        lines.append(f"{figure.what:<{width}}  {figure.name:<6} {figure.femtofarads:>7.3f} fF  "
                     f"{figure.budget:>4g} fF  {figure.verdict}")
    lines += stale

    unlisted = [figure.name for figure in figures if figure.over and not figure.listed]
    listed = [figure.name for figure in figures if figure.over and figure.listed]
    if unlisted or stale:
        causes = []
        if unlisted:
            causes.append(f"{', '.join(unlisted)} over and not listed")
        if stale:
            causes.append(f"{len(stale)} pending row{'s' if len(stale) > 1 else ''} to remove")
        lines.append(f"parasitic budget: FAIL ({'; '.join(causes)})")
        return lines, False
    if listed:
        lines.append(f"parasitic budget: open ({', '.join(listed)} over and listed)")
    else:
        lines.append("parasitic budget: within")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arete.parasitics")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="r2v")
    parser.add_argument("--pending", default="signoff/pending", help="pending list (default signoff/pending)")
    arguments = parser.parse_args(argv)
    try:
        caps = capacitors(arguments.netlist, arguments.cell)
        listed = listed_rows(arguments.pending)
        lines, passed = report(*judge(caps, listed))
    except ParasiticError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
