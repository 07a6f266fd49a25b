"""Wire capacitance of named nets in an extracted netlist, against the floorplan's budget.

python -m arete.parasitics NETLIST [--cell r2v]
"""

import argparse
import re
import sys
from pathlib import Path

# (what, nets, other net or None, budget in fF); a group of nets is judged by its largest
BUDGET = (
    ("wire on N1", ("n1",), None, 15.0),
    ("wire on each of N2, N3, N4", ("x3_n2", "x3_n3", "x3_n4"), None, 15.0),
    ("coupling N1 to N2", ("n1",), "x3_n2", 1.0),
)

UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ParasiticError(ValueError):
    pass


def value_of(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise ParasiticError(f"capacitance {text!r} is not a number with a unit prefix")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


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
    found, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][:1] in "Cc":
            if len(words) < 4:
                raise ParasiticError(f"{path}:{number}: capacitor line {line.strip()!r} is cut short")
            found.append((base(words[1]), base(words[2]), value_of(words[3])))
    if not seen:
        raise ParasiticError(f"{path} has no subcircuit {cell}")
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


def report(caps, budget=BUDGET):
    """Lines of the table, and whether every figure keeps its budget."""
    lines, within = [], True
    for what, nets, other, limit in budget:
        figures = {net: wire(caps, net, other) for net in nets}
        worst = max(figures, key=figures.get)
        # figures are sums of many small values, so they are judged to a thousandth of a femtofarad
        over = round(figures[worst], 3) > limit
        within = within and not over
        detail = ", ".join(f"{net} {value:.2f}" for net, value in figures.items()) if len(nets) > 1 else ""
        lines.append(f"{what}: {figures[worst]:.2f} fF ({'over' if over else 'within'} the {limit:g} fF budget)"
                     + (f"; {detail}" if detail else ""))
    return lines, within


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arete.parasitics")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="r2v")
    arguments = parser.parse_args(argv)
    try:
        lines, within = report(capacitors(arguments.netlist, arguments.cell))
    except ParasiticError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"parasitic budget: {'within' if within else 'over'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
