#!/usr/bin/env python3
"""Plots and the specification table for the datasheet of r2v, made from a build's sign-off and characterisation runs.

python3 doc/datasheet.py --commit HASH [--build build] [--out doc/datasheet] [--table-only]

It reads build/signoff/r2v/spec (the signoff run of make) and build/characterise (make characterise), reruns
copies of signoff's read decks for the waveforms and the supply sweep, two ngspice runs at a time with one thread
each, and writes the PNG plots and spec_table.rst to OUT. Every file it writes says that it is generated.
"""

import argparse
import concurrent.futures
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arete import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "r2v.limits.toml"
CONFIG = ROOT / "signoff" / "r2v.toml"
SUPPLIES = (2.9, 3.0, 3.15, 3.3, 3.45, 3.6)
PERIOD_NS = (50.0, 250.0)
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
VALUE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CORNERS = {corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


class DatasheetError(ValueError):
    pass


# values

def read_values(path):
    """(row, where, value) of every line of a signoff values.csv, as make characterise reads them; none fails."""
    try:
        found = characterise.read_values(path)
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def rows_by_figure():
    """Every row of the locked specification with its limits, and the names of the own rows on its figure."""
    limits = tomllib.loads(LIMITS.read_text())["spec"]
    own = tomllib.loads(CONFIG.read_text()).get("spec", [])
    table = []
    for row in limits:
        names = [row["name"]] + [other["name"] for other in own if other.get("figure") == row["figure"]]
        table.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                      "unit": row.get("unit", ""), "stretch": bool(row.get("stretch")), "names": names})
    return table


def worst(values, row):
    """The value furthest past the row's limit side: the greatest under a max, the least under a min."""
    if not values:
        raise DatasheetError(f"no values of {row['name']}")
    if row["max"] is not None and row["min"] is not None:
        middle = (row["max"] + row["min"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if row["max"] is not None:
        return max(values)
    if row["min"] is not None:
        return min(values)
    raise DatasheetError(f"row {row['name']} has no limit")


def typical(entries, name):
    """The row's figure at tt: its nominal run, or the mean over the samples where tt has only samples."""
    nominal = [value for row, where, value in entries if row == name and where == "tt"]
    if len(nominal) > 1:
        raise DatasheetError(f"row {name} has {len(nominal)} nominal values at tt")
    if nominal:
        return nominal[0]
    samples = [value for row, where, value in entries
               if row == name and SAMPLE.match(where) and SAMPLE.match(where).group(1) == "tt"]
    if samples:
        return statistics.fmean(samples)
    # a figure of the layout, such as the area, has one value and no corner
    alone = [value for row, where, value in entries if row == name]
    return alone[0] if len(alone) == 1 and not any(where in CORNERS for row, where, _ in entries if row == name) else None


def spec_lines(entries, characterised):
    """One line per locked row: limit, typical at tt, worst of the signoff run, worst of make characterise."""
    lines = []
    for row in rows_by_figure():
        mine = [value for name, _, value in entries if name in row["names"]]
        theirs = [value for name, _, value in characterised if name in row["names"]]
        if not mine:
            raise DatasheetError(f"the signoff run has no value of {row['name']}")
        typical_value = None
        for name in row["names"]:
            typical_value = typical(entries, name)
            if typical_value is not None:
                break
        limit = " to ".join(f"{bound:g}" for bound in (row["min"], row["max"]) if bound is not None)
        if row["min"] is not None and row["max"] is None:
            limit = f"at least {row['min']:g}"
        if row["max"] is not None and row["min"] is None:
            limit = f"at most {row['max']:g}"
        lines.append({"row": row["name"], "unit": row["unit"], "limit": limit, "stretch": row["stretch"],
                      "typical": typical_value, "worst": worst(mine, row),
                      "characterised": worst(theirs, row) if theirs else None})
    return lines


def characterised_values(folder):
    """Every value of every run of make characterise (its runs folder holds signoff sim outputs)."""
    paths = sorted(Path(folder).glob("runs/**/spec/values.csv"))
    if not paths:
        raise DatasheetError(f"{folder} holds no values of make characterise")
    found = []
    for path in paths:
        found.extend(read_values(path))
    return found


def samples_of(entries, name, corner):
    return [value for row, where, value in entries
            if row == name and SAMPLE.match(where) and SAMPLE.match(where).group(1) == corner]


def number(value):
    if value is None:
        return "not run"
    return f"{value:.4g}"


def write_table(lines, path, commit):
    text = [f".. generated by doc/datasheet.py from the signoff run and make characterise of commit {commit}",
            "", ".. csv-table::",
            '   :header: "Row", "Limit", "Unit", "Typical at tt", "Worst, signoff run", "Worst, make characterise"',
            ""]
    for line in lines:
        name = line["row"] + (" (stretch)" if line["stretch"] else "")
        text.append(f'   "{name}", "{line["limit"]}", "{line["unit"]}", "{number(line["typical"])}", '
                    f'"{number(line["worst"])}", "{number(line["characterised"])}"')
    Path(path).write_text("\n".join(text) + "\n")


# waveforms

def deck_copy(run, folder, spiceinit, supply=None, waves=False):
    """A copy of one of signoff's decks in folder, its cells included from the run, optionally at another supply
    and writing V(MTJ), MCLK and STATE after the transient."""
    run = Path(run)
    deck = (run / "run.sp").read_text()
    if ".include cells.spice" not in deck:
        raise DatasheetError(f"{run}/run.sp does not include cells.spice")
    deck = deck.replace(".include cells.spice", f".include {(run / 'cells.spice').resolve()}")
    if supply is not None:
        deck, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={supply}", deck)
        if count == 0:
            raise DatasheetError(f"{run}/run.sp does not set vdd")
    if waves:
        deck, count = re.subn(r"(?m)^(tran .*)$", r"\1\nwrdata waves.txt v(mtj) v(mclk) v(state)", deck)
        if count != 1:
            raise DatasheetError(f"{run}/run.sp holds {count} transients")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    return folder


def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", text):
        raise DatasheetError(f"{folder}: ngspice failed")
    return text


def figures(text, names, where):
    found = dict(VALUE_LINE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{where}: missing {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise DatasheetError(f"{where}: a figure is not a number") from None


def waves(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is not numbers") from None
        if len(values) != 6:
            raise DatasheetError(f"{path}: line {number} has {len(values)} columns, six are needed")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two time points")
    return rows


def worst_corner(entries):
    """The corner with the longest nominal R_mtj rise to MCLK fall delay."""
    delays = {where: value for row, where, value in entries if row == "read_tp_rise2fall_corners"}
    if not delays:
        raise DatasheetError("the signoff run has no read_tp_rise2fall_corners values")
    return max(delays, key=delays.get)


def check_against_signoff(point, entries, tolerance=0.01):
    """The copy at 3.3 V must give signoff's own tt delays, so that the sweep runs the deck that signoff ran."""
    for figure, row in (("tp_rise2fall_ns", "read_tp_rise2fall_corners"), ("tp_fall2rise_ns", "read_tp_fall2rise_corners")):
        signoff = [value for name, where, value in entries if name == row and where == "tt"]
        if len(signoff) != 1:
            raise DatasheetError(f"the signoff run has {len(signoff)} values of {row} at tt")
        if abs(point[figure] - signoff[0]) > tolerance * abs(signoff[0]):
            raise DatasheetError(f"{figure} at 3.3 V is {point[figure]:.4f} ns, signoff's run gave {signoff[0]:.4f} ns")


def plot_waves(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    for corner, rows in traces.items():
        chosen = [row for row in rows if PERIOD_NS[0] <= row[0] * 1e9 <= PERIOD_NS[1]]
        times = [row[0] * 1e9 for row in chosen]
        axes[0].plot(times, [row[1] * 1e3 for row in chosen], label=corner)
        axes[1].plot(times, [row[2] for row in chosen], label=corner)
    axes[0].set_ylabel("V(MTJ) (mV)")
    axes[1].set_ylabel("MCLK (V)")
    axes[1].set_xlabel("time (ns)")
    axes[0].legend(loc="upper right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/datasheet.py"})
    pyplot.close(figure)


def plot_histograms(characterised, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [("tp_rise2fall", "R_mtj rise to MCLK fall (ns)"), ("tp_fall2rise", "R_mtj fall to MCLK rise (ns)"),
              ("vmtj_500_max", "highest V(MTJ), 500 ohm (mV)"), ("vmtj_1k_max", "highest V(MTJ), 1 kohm (mV)")]
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.5))
    for axis, (name, label) in zip(axes.flat, panels):
        values = samples_of(characterised, name, "tt")
        if not values:
            raise DatasheetError(f"make characterise has no samples of {name} at tt")
        axis.hist(values, bins=20)
        axis.set_xlabel(label)
        axis.set_ylabel(f"samples of {len(values)}")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/datasheet.py"})
    pyplot.close(figure)


def plot_supply(points, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    supplies = sorted(points)
    axis.plot(supplies, [points[supply]["tp_rise2fall_ns"] for supply in supplies], "o-", label="R_mtj rise to MCLK fall")
    axis.plot(supplies, [points[supply]["tp_fall2rise_ns"] for supply in supplies], "s-", label="R_mtj fall to MCLK rise")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("delay at tt, 27 C (ns)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/datasheet.py"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--commit", required=True, help="the commit whose build this is")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--table-only", action="store_true")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        entries = read_values(build / "signoff" / "r2v" / "spec" / "values.csv")
        characterised = characterised_values(build / "characterise")
        write_table(spec_lines(entries, characterised), out / "spec_table.rst", arguments.commit)
        if arguments.table_only:
            return 0

        spiceinit = build / "signoff" / "r2v" / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise DatasheetError(f"{spiceinit} is missing")
        runs = build / "signoff" / "r2v" / "spec" / "read"
        work = build / "datasheet"
        corners = ["tt", worst_corner(entries)]
        jobs = {f"waves_{corner}": deck_copy(runs / corner, work / f"waves_{corner}", spiceinit, waves=True)
                for corner in dict.fromkeys(corners)}
        jobs.update({f"supply_{supply}": deck_copy(runs / "tt", work / f"supply_{supply}", spiceinit, supply=supply)
                     for supply in SUPPLIES})
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            logs = dict(zip(jobs, pool.map(simulate, jobs.values())))
        traces = {corner: waves(jobs[f"waves_{corner}"] / "waves.txt") for corner in dict.fromkeys(corners)}
        points = {supply: figures(logs[f"supply_{supply}"], ["tp_rise2fall_ns", "tp_fall2rise_ns"], f"{supply} V")
                  for supply in SUPPLIES}
        check_against_signoff(points[3.3], entries)
        plot_waves(traces, out / "waves.png")
        plot_histograms(characterised, out / "histograms.png")
        plot_supply(points, out / "delay_supply.png")
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out}/spec_table.rst, waves.png, histograms.png, delay_supply.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
