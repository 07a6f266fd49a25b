#!/usr/bin/env python3
"""Read figures of the extracted r2v with the wire of chosen nets set to a target.

Every capacitor of the subcircuit r2v between a piece of a chosen net and another net is scaled so that
the net's wire (as python -m arete.parasitics sums it) comes to the target. A capacitor between two
chosen nets takes the smaller of their factors. Resistors and devices are left alone, so a variant stands
in for a shorter route, not for a redrawn one.

python3 study/wire_scaling.py --runs build/signoff/r2v/spec/read --decks ff_hot_sample_14 ... \
    --variant n1_15 n1=15 --variant all_15 n1=15 x3_n2=15 x3_n3=15 x3_n4=15
"""

import argparse
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))

import ngspice_jobs  # noqa: E402
from arete import parasitics  # noqa: E402

GROUP = "wire_scaling"
CELL = "r2v"
FIGURES = ("tp_rise2fall_ns", "tp_fall2rise_ns", "vmtj_500_max_mv", "vmtj_1k_min_mv", "mclk_edge_misses")


def delay_limit():
    """The specification's bound on the R_mtj rise to MCLK fall, in ns."""
    rows = tomllib.loads(ngspice_jobs.LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "read.tp_rise2fall_ns")


def factors(cells_text, targets):
    """Scale factor of each chosen net, from its wire in the cells file and its target in fF."""
    caps = parasitics.capacitors_of_text(cells_text, CELL)
    result = {}
    for net, target in targets.items():
        wire = parasitics.wire(caps, net)
        if wire <= 0:
            raise ngspice_jobs.SimulationError(f"net {net} has no wire to scale")
        result[net] = target / wire
    return result


def scaled(cells_text, scale):
    """The cells file with every capacitor of r2v between a chosen net and another net scaled."""
    lines, inside, changed = [], False, 0
    for line in cells_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][:1] in "Cc":
            if len(words) < 4:
                raise parasitics.ParasiticError(f"capacitor line {line.strip()!r} is cut short")
            first, second = parasitics.base(words[1]), parasitics.base(words[2])
            chosen = [scale[net] for net in (first, second) if net in scale]
            if chosen and first != second:
                farads = parasitics.value_of(words[3]) * min(chosen)
                line = " ".join([words[0], words[1], words[2], f"{farads:.6e}", *words[4:]])
                changed += 1
        lines.append(line)
    if not changed:
        raise ngspice_jobs.SimulationError(f"no capacitor of {', '.join(scale)} in subcircuit {CELL}")
    return "\n".join(lines) + "\n"


def worst(results, name, greatest=True):
    """The deck with the greatest (or least) figure, and the figure."""
    pick = max if greatest else min
    deck = pick(results, key=lambda key: results[key][name])
    return deck, results[deck][name]


def parse_variant(words):
    if len(words) < 2:
        raise SystemExit("a variant is a name and at least one NET=FF")
    targets = {}
    for word in words[1:]:
        net, _, value = word.partition("=")
        try:
            targets[net.lower()] = float(value)
        except ValueError:
            raise SystemExit(f"variant {words[0]}: {word!r} is not NET=FF") from None
    return words[0], targets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/wire_scaling.py")
    parser.add_argument("--runs", default="build/signoff/r2v/spec/read")
    parser.add_argument("--decks", nargs="+", required=True)
    parser.add_argument("--variant", nargs="+", action="append", required=True, metavar="NAME NET=FF")
    arguments = parser.parse_args(argv)
    variants = dict(parse_variant(words) for words in arguments.variant)

    decks = {}
    for deck_name in arguments.decks:
        deck = ngspice_jobs.signoff_deck(arguments.runs, deck_name)
        original = (pathlib.Path(arguments.runs) / deck_name).resolve() / "cells.spice"
        if deck.count(f".include {original}") != 1:
            raise SystemExit(f"{arguments.runs}/{deck_name}/run.sp does not include its cells.spice once")
        cells_text = original.read_text()
        for variant, targets in variants.items():
            cells = ngspice_jobs.BUILD / GROUP / "cells" / f"{deck_name}__{variant}.spice"
            cells.parent.mkdir(parents=True, exist_ok=True)
            cells.write_text(scaled(cells_text, factors(cells_text, targets)))
            decks[f"{deck_name}__{variant}"] = deck.replace(f".include {original}", f".include {cells}")

    logs = ngspice_jobs.run_decks(decks, GROUP)
    limit = delay_limit()
    lines = []
    for variant, targets in variants.items():
        results = {deck_name: ngspice_jobs.values(logs[f"{deck_name}__{variant}"], FIGURES, deck_name)
                   for deck_name in arguments.decks}
        slow_deck, slow = worst(results, "tp_rise2fall_ns")
        high_deck, high = worst(results, "vmtj_500_max_mv")
        low_deck, low = worst(results, "vmtj_1k_min_mv", greatest=False)
        wires = ", ".join(f"{net} {value:g} fF" for net, value in targets.items())
        lines.append(f"{variant} ({wires}): slowest R_mtj rise to MCLK fall {slow:.3f} ns ({slow_deck}), "
                     f"{sum(r['tp_rise2fall_ns'] > limit for r in results.values())} of {len(results)} above {limit:g} ns; "
                     f"highest V_mtj 500 ohm {high:.3f} mV ({high_deck}); lowest V_mtj 1 kohm {low:.3f} mV "
                     f"({low_deck}); edge misses {sum(r['mclk_edge_misses'] for r in results.values()):g}")
    ngspice_jobs.write_report(GROUP, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
