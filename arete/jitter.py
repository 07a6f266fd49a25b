"""RMS jitter of the MCLK edges that the noise bench writes, beside a hand calculation from its .noise run.

python3 -m arete.jitter [FOLDER] [--vdd V]

FOLDER holds run.log and jitter_waves.txt; it defaults to $SIGNOFF_DIR, and V to $SIGNOFF_VDD.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

WAVES = "jitter_waves.txt"
EDGES_MIN = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(noise_\w+) = ({NUMBER})\s*$", re.MULTILINE)
NEEDED = ("noise_n1_threshold_v", "noise_n1_rms_mv", "noise_waves", "noise_settle", "noise_toggles")


class JitterError(ValueError):
    pass


def figures(text):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise JitterError(f"the log lacks {', '.join(missing)}")
    if found["noise_waves"] != 1:
        raise JitterError("the transient did not reach its end")
    return found


def waves(text):
    """time, MCLK, STATE and N1 from wrdata's columns (time and value for each vector)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise JitterError(f"line {number} of the waves is not numbers: {line[:60]!r}") from None
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise JitterError(f"line {number} of the waves has {len(values)} columns, six are needed")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise JitterError("the waves hold fewer than two time points")
    return rows


def crossings(rows, column, level):
    """(time, +1 rising or -1 falling) of every crossing of level, interpolated between time points."""
    found = []
    for before, after in zip(rows, rows[1:]):
        low, high = before[column], after[column]
        if (low - level) * (high - level) < 0 or (low != high and high == level):
            time = before[0] + (level - low) * (after[0] - before[0]) / (high - low)
            found.append((time, 1 if high > low else -1))
    return found


def delays(rows, vdd, settle, toggles):
    """Delay of the MCLK edge after each of the toggles that follow the settling toggles, by its direction.

    Every toggle must be followed by exactly one MCLK crossing of VDD/2, against the toggle's direction,
    before the next toggle."""
    marks = crossings(rows, 2, 0.5)
    edges = crossings(rows, 1, vdd / 2)
    if len(marks) < settle + toggles:
        raise JitterError(f"the waves hold {len(marks)} toggles, {settle + toggles} are needed")
    found = {1: [], -1: []}
    for index, (toggle, direction) in enumerate(marks[:settle + toggles]):
        end = marks[index + 1][0] if index + 1 < len(marks) else rows[-1][0]
        inside = [edge for edge in edges if toggle <= edge[0] < end]
        if index < settle:
            continue
        if len(inside) != 1 or inside[0][1] != -direction:
            raise JitterError(f"toggle {index} at {toggle * 1e9:.3f} ns is followed by {len(inside)} MCLK "
                              "crossings, one of the other direction is needed")
        found[inside[0][1]].append(inside[0][0] - toggle)
    return found


def rms(values):
    """Standard deviation about the mean, over at least EDGES_MIN values."""
    if len(values) < EDGES_MIN:
        raise JitterError(f"{len(values)} edges, at least {EDGES_MIN} are needed")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def slopes(rows, threshold):
    """Mean magnitude of the N1 slope where N1 crosses the first stage's threshold, rising and falling (V/s)."""
    found = {1: [], -1: []}
    for before, after in zip(rows, rows[1:]):
        low, high = before[3], after[3]
        if (low - threshold) * (high - threshold) < 0 and after[0] > before[0]:
            found[1 if high > low else -1].append(abs(high - low) / (after[0] - before[0]))
    if not found[1] or not found[-1]:
        raise JitterError("N1 does not cross the threshold in both directions")
    return {direction: sum(values) / len(values) for direction, values in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arete.jitter")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folder:
            raise JitterError("no folder given and no SIGNOFF_DIR")
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise JitterError("no supply given (--vdd or SIGNOFF_VDD)")
        folder = Path(arguments.folder)
        found = figures((folder / "run.log").read_text(errors="replace"))
        rows = waves((folder / WAVES).read_text())
        edges = delays(rows, arguments.vdd, int(found["noise_settle"]), int(found["noise_toggles"]))
        jitter = {direction: rms(values) for direction, values in edges.items()}
        slope = slopes(rows, found["noise_n1_threshold_v"])
    except (JitterError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    noise = found["noise_n1_rms_mv"] / 1000
    # MCLK rises after N1 rises, so the rising N1 slope belongs to the rising MCLK edge
    for name, direction in (("rise", 1), ("fall", -1)):
        print(f"jitter_{name}_edges = {len(edges[direction])}")
        print(f"jitter_{name}_delay_ns = {sum(edges[direction]) / len(edges[direction]) * 1e9:.4f}")
        print(f"jitter_{name}_n1_slope_v_per_ns = {slope[direction] * 1e-9:.4f}")
        print(f"jitter_{name}_hand_ps = {noise / slope[direction] * 1e12:.4f}")
        print(f"jitter_{name}_ps = {jitter[direction] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
