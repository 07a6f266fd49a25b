#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402

GROUP = "supply_low"
STEP = 0.1
STEP_START, STEP_END = "40n", "40.5n"
CORNERS = ("ss_cold", "ss_hot", "sf_cold", "fs_cold")
FIGURES = ("vmtj_500_min_mv", "vmtj_500_max_mv", "vmtj_1k_min_mv", "vmtj_1k_max_mv", "tp_rise2fall_ns",
           "tp_fall2rise_ns", "mclk_edge_misses")


def stepped(deck, vdd):
    """The read deck with VDD stepped 100 mV down in 0.5 ns before the first toggle and held to the end."""
    line = re.compile(r"^Vdd VDD GND \{vdd\}$", re.MULTILINE)
    if len(line.findall(deck)) != 1:
        raise SystemExit("the read deck has no single line 'Vdd VDD GND {vdd}'")
    low = vdd - STEP
    return line.sub(f"Vdd VDD GND pwl(0 {vdd:g} {STEP_START} {vdd:g} {STEP_END} {low:g})", deck)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/supply_low.py")
    parser.add_argument("--runs", default="build/signoff/r2v/spec/read",
                        help="folder of signoff's read runs, one folder per corner with run.sp and cells.spice")
    arguments = parser.parse_args(argv)
    runs = pathlib.Path(arguments.runs)
    supplies = {name: vdd for name, _, vdd, _ in ngspice_jobs.corners()}
    decks = {}
    for corner in CORNERS:
        deck = ngspice_jobs.signoff_deck(runs, corner)
        decks[corner] = stepped(deck, supplies[corner])
    logs = ngspice_jobs.run_decks(decks, GROUP)
    lines = []
    for corner in CORNERS:
        found = ngspice_jobs.values(logs[corner], FIGURES, corner)
        lines.append(f"{corner} at {supplies[corner] - STEP:.1f} V: " + ", ".join(f"{name} = {found[name]:.3f}"
                                                                           for name in FIGURES))
    ngspice_jobs.write_report(GROUP, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
