#!/usr/bin/env python3
"""Read and supply benches of the extracted r2v at the corner crossings and at both wire extremes of every corner.

python3 study/crossings.py [--runs build/crossings] [--cores 2] [--selection drawn|routing] [--only NAME ...]
                           [--reuse] [--hold R|C]
python3 study/crossings.py wire --bench read --point ss_hot_wire_low --base DIR --out DIR

The crossings run under signoff sim. A wire point takes signoff's deck of its corner from the run of the seven
corners, sets res and cap to the point's extreme, scales every wire resistor and capacitor of cells.spice by the
factors of arete.crossings, and reruns ngspice on the copy. Every figure is judged against the rows that its
bench feeds, as signoff judges the corners.
"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402
from arete import crossings  # noqa: E402

CONFIG = "signoff/r2v.toml"
BENCHES = ("read", "supply")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# prints to ten digits, as signoff's runs do
SPICEINIT = ngspice_jobs.SPICEINIT + "set numdgt=10\n"


def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise crossings.CrossingError("the configuration has no corner")
    return names


def signoff_sim(benches, corners, out, cores, extra=(), config=CONFIG):
    """Run signoff sim without samples; a missed row (exit 1) is a figure, any other failure stops."""
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out), *extra]
    with open(out.parent / f"{out.name}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode not in (0, 1):
        raise crossings.CrossingError(f"{' '.join(command)} exited with {done.returncode} "
                                      f"(see {out.parent / f'{out.name}.log'})")
    return read_values(out / "spec" / "values.csv")


def read_values(path):
    """(row, where, value, unit) of every line of signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise crossings.CrossingError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise crossings.CrossingError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise crossings.CrossingError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise crossings.CrossingError(f"{path}:{number}: cannot read the value {fields[2]!r}") from None
        found.append((fields[0], fields[1], value, fields[3]))
    return found


def nominal_figures(values, rows, where):
    """{row name: value} of the rows without samples, each printed once, at one place."""
    wanted = {row["name"] for row in rows if "samples" not in row}
    found, places = {}, set()
    for name, place, value, _ in values:
        if name not in wanted:
            continue
        if name in found:
            raise crossings.CrossingError(f"{where}: row {name} has two values")
        found[name], places = value, places | {place}
    absent = sorted(wanted - set(found))
    if absent:
        raise crossings.CrossingError(f"{where}: no value of {', '.join(absent)}")
    if len(places) != 1:
        raise crossings.CrossingError(f"{where}: values at {len(places)} places ({', '.join(sorted(places))})")
    return found


def wire_decks(config, bench, points, base_runs, cells_folder, selection="drawn", hold=None):
    """{POINT: deck} of the bench's wire points, each on its own scaled copy of its corner's cells.

    hold = "R" or "C" leaves the wire resistors or capacitors at their extracted values.
    """
    decks, factors = {}, {}
    for point in points:
        if point.extreme not in factors:
            factors[point.extreme] = crossings.wire_factors(point.extreme, selection=selection)
        found = factors[point.extreme]
        folder = pathlib.Path(base_runs) / "spec" / bench / point.corner
        if not (folder / "run.sp").is_file() or not (folder / "cells.spice").is_file():
            raise crossings.CrossingError(f"{folder} has no run.sp and cells.spice")
        resistance = 1.0 if hold == "R" else found.resistance.ratio
        capacitance = 1.0 if hold == "C" else found.capacitance.ratio
        text, _ = crossings.scaled_wire((folder / "cells.spice").read_text(), resistance, capacitance,
                                        folder / "cells.spice")
        cells = pathlib.Path(cells_folder).resolve() / f"{bench}__{point.name}.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(text)
        decks[point.name] = crossings.wire_deck((folder / "run.sp").read_text(), point.extreme, cells, folder / "run.sp")
    return decks, factors


def run_wire(config, bench, points, base_runs, out, processes, selection="drawn", hold=None):
    """{POINT: {row name: value}} of the bench at its wire points."""
    out = pathlib.Path(out).resolve()
    decks, factors = wire_decks(config, bench, points, base_runs, out / "cells", selection, hold)
    # an absolute group puts the runs under out rather than build/study
    logs = ngspice_jobs.run_decks(decks, out / bench, processes, SPICEINIT)
    rows = [row for row in crossings.bench_rows(config, bench) if "samples" not in row]
    names = sorted({crossings.figure_name(row) for row in rows})
    results = {}
    for point in points:
        figures = crossings.figures_of_log(logs[point.name], names, f"{bench} at {point.name}")
        results[point.name] = {row["name"]: figures[crossings.figure_name(row)] for row in rows}
    return results, factors


def write_values(path, results, units, netlist):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(VALUES_HEADER)
        for where, figures in results.items():
            for name, value in figures.items():
                writer.writerow([name, where, repr(value), units[name], netlist])


def factor_lines(factors):
    lines = []
    for extreme, found in sorted(factors.items()):
        for quantity, entry in (("resistance", found.resistance), ("capacitance", found.capacitance)):
            lines.append(f"wire {quantity} {extreme}: x{entry.ratio:.4f}, {entry.statement} {entry.corner:g} "
                         f"({found.source}, line {entry.corner_line}) over {entry.nominal:g} (line {entry.nominal_line}), "
                         f"the {'greatest' if extreme == 'high' else 'least'} of {sum(1 for e in found.entries if e.quantity == quantity[0].upper())} "
                         f"{found.selection} {quantity} statements")
    return lines


def wire_command(arguments):
    """One bench at one wire point, written as signoff's values.csv, for python -m arete.characterise."""
    config = crossings.load_config(arguments.config)
    points = {point.name: point for point in crossings.WIRE_POINTS}
    if arguments.point not in points:
        raise SystemExit(f"no wire point {arguments.point}")
    out = pathlib.Path(arguments.out)
    results, factors = run_wire(config, arguments.bench, [points[arguments.point]], arguments.base, out,
                                1, arguments.selection)
    units = {row["name"]: row.get("unit", "") for row in crossings.bench_rows(config, arguments.bench)}
    write_values(out / "spec" / "values.csv", results, units, f"layout, wire {points[arguments.point].extreme}")
    print("\n".join(factor_lines(factors)))
    return 0


def study(arguments):
    config = crossings.load_config(arguments.config)
    runs = pathlib.Path(arguments.runs)
    chosen = set(arguments.only or [])
    crossing_list = [c for c in crossings.CROSSINGS if not chosen or c.name in chosen]
    wire_list = [p for p in crossings.WIRE_POINTS if not chosen or p.name in chosen]
    corners = corner_names(config)
    rows = {bench: [row for row in crossings.bench_rows(config, bench) if "samples" not in row]
            for bench in arguments.benches}
    table = {}

    base = runs / "corners"
    if arguments.reuse:
        print(f"corners: the runs of {base}", flush=True)
        values = read_values(base / "spec" / "values.csv")
    else:
        print(f"corners: signoff sim {' '.join(arguments.benches)} at {', '.join(corners)}", flush=True)
        values = signoff_sim(arguments.benches, corners, base, arguments.cores, config=arguments.config)
    for corner in corners:
        table[corner] = {}
        for bench in arguments.benches:
            table[corner].update(nominal_figures([v for v in values if v[1] == corner], rows[bench],
                                                 f"{bench} at {corner}"))

    def one(crossing):
        found = signoff_sim(arguments.benches, [crossing.corner], runs / crossing.name, 1, crossing.arguments(),
                            arguments.config)
        figures = {}
        for bench in arguments.benches:
            figures.update(nominal_figures(found, rows[bench], f"{bench} at {crossing.name}"))
        print(f"crossing {crossing.name}: done", flush=True)
        return crossing.name, figures

    with concurrent.futures.ThreadPoolExecutor(arguments.cores) as pool:
        for name, figures in pool.map(one, crossing_list):
            table[name] = figures

    factors = {}
    for bench in arguments.benches:
        if not wire_list:
            break
        print(f"wire points: {bench} at {len(wire_list)} points", flush=True)
        results, found = run_wire(config, bench, wire_list, base, runs / f"wire_{variant(arguments)}",
                                  arguments.cores, arguments.selection, arguments.hold)
        factors.update(found)
        for name, figures in results.items():
            table.setdefault(name, {}).update(figures)

    report(config, arguments, corners, crossing_list, wire_list, rows, table, factors, runs)
    return 0


def variant(arguments):
    return arguments.selection + (f"_hold_{arguments.hold}" if arguments.hold else "")


def report(config, arguments, corners, crossing_list, wire_list, rows, table, factors, runs):
    every = [row for bench in arguments.benches for row in rows[bench]]
    described = {name: f"locked corner {name}" for name in corners}
    described.update({c.name: c.describe() for c in crossing_list})
    held = {"R": ", wire resistors held", "C": ", wire capacitors held"}.get(arguments.hold, "")
    described.update({p.name: p.describe() + f" ({arguments.selection} factors{held})" for p in wire_list})
    lines = [ngspice_jobs.model_check(SPICEINIT) + " for the wire points; signoff sim runs the corners and crossings",
             *factor_lines(factors), ""]
    misses = []
    with open(runs / f"crossings_{variant(arguments)}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "about", "row", "figure", "value", "unit", "limit", "verdict"])
        for name, figures in table.items():
            lines.append(f"{name} ({described[name]}):")
            for row in every:
                value = figures[row["name"]]
                result = crossings.verdict(row, value)
                writer.writerow([name, described[name], row["name"], row["figure"], repr(value), row.get("unit", ""),
                                 crossings.limit_text(row), result])
                lines.append(f"  {row['name']:28s} {value:12.6g} {row.get('unit', ''):8s} "
                             f"{crossings.limit_text(row):14s} {result}")
                if result == "missed" and name not in corners:
                    misses.append(f"{name}: {row['name']} = {value:.6g} {row.get('unit', '')} "
                                  f"({crossings.limit_text(row)})")
    lines += ["", f"misses at the crossings and wire points: {len(misses)}", *misses]
    ngspice_jobs.write_report(f"crossings_{variant(arguments)}", lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["wire"]:
        parser = argparse.ArgumentParser(prog="python3 study/crossings.py wire")
        parser.add_argument("--config", default=CONFIG)
        parser.add_argument("--bench", required=True)
        parser.add_argument("--point", required=True)
        parser.add_argument("--base", required=True, help="signoff's run of the point's corner (its --out)")
        parser.add_argument("--out", required=True)
        parser.add_argument("--selection", default="drawn", choices=("drawn", "routing"))
        command = wire_command
        arguments = parser.parse_args(argv[1:])
    else:
        parser = argparse.ArgumentParser(prog="python3 study/crossings.py")
        parser.add_argument("--config", default=CONFIG)
        parser.add_argument("--runs", default="build/crossings")
        parser.add_argument("--cores", type=int, default=2)
        parser.add_argument("--benches", nargs="+", default=list(BENCHES))
        parser.add_argument("--selection", default="drawn", choices=("drawn", "routing"))
        parser.add_argument("--only", nargs="+", metavar="NAME")
        parser.add_argument("--reuse", action="store_true", help="take the corners from an earlier run in --runs")
        parser.add_argument("--hold", choices=("R", "C"), help="leave the wire resistors or capacitors as extracted")
        command = study
        arguments = parser.parse_args(argv)
    try:
        return command(arguments)
    except (crossings.CrossingError, ngspice_jobs.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
