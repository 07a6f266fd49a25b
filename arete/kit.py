"""Square-law K and |V_T| of the thick-oxide devices at every corner, from diode-connected sweeps.

python -m arete.kit [--limits signoff/r2v.limits.toml] [--out build/kit/parameters.csv] [--jobs N]
python -m arete.kit --compare CORNER [CORNER ...]
"""

import argparse
import concurrent.futures
import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .pdk import kit_file

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEVICE_TYPES = ("nfet", "pfet")
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# L and finger width in um: M3 and M6, and M1, M2, M4 and M5
CONVEYOR_DEVICES = {"nfet": (1.0, 6.25), "pfet": (0.5, 7.125)}

FINGERS = 2
SWEEP_TOP = 3.6
SWEEP_STEP = 0.005
SWEEP_POINTS = round(SWEEP_TOP / SWEEP_STEP) + 1

# overdrive windows of the comparison, in V above |V_T|
FIT_WINDOWS = ((0.1, 0.5), (0.3, 0.6))
CHECK_OVERDRIVES = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
FAILURE = re.compile(
    r"^\s*error|\berror:|could not find|simulation\(s\) aborted|timestep too small"
    r"|singular matrix|no such vector|iteration limit reached|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)

TABLE_HEADER = "corner,device,k_ua_v2,vt_v"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Parameters:
    k: float
    vt: float


@dataclass(frozen=True)
class Sweep:
    run: str
    rows: list
    aspect: float


# corners

def read_corners(limits_path):
    path = Path(limits_path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: no such limits file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] tables")

    corners = []
    for index, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        label = name if isinstance(name, str) else f"number {index}"
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {label} is incomplete or garbled ({error})") from None
        if corner.process not in PROCESSES:
            raise KitError(f"{path}: corner {label} has process {corner.process!r}, "
                           f"which is none of {', '.join(PROCESSES)}")
        corners.append(corner)

    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{path}: corner {', '.join(repeated)} is given more than once")
    return corners


# sweeps

def model_library():
    return kit_file("libs.tech/combined/sky130.lib.spice", KitError, "model library")


def sweep_deck(device, length, finger, corner, library):
    polarity = -1 if device == "pfet" else 1
    width = FINGERS * finger
    return (
        f"* {device} diode sweep, L={length:g} W={width:g} nf={FINGERS}, {corner.name}\n"
        f".lib {library} {corner.process}\n"
        f".temp {corner.temp:g}\n"
        f"vdrain drain 0 0\n"
        f"xdut drain drain 0 0 {MODELS[device]} L={length:g} W={width:g} nf={FINGERS}\n"
        f".control\n"
        f"dc vdrain 0 {polarity * SWEEP_TOP:g} {polarity * SWEEP_STEP:g}\n"
        f"wrdata sweep.txt abs(i(vdrain))\n"
        f".endc\n"
        f".end\n"
    )


def run_deck(folder, deck):
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)

    with open(folder / "ngspice.out", "w") as log:
        completed = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    text = (folder / "ngspice.out").read_text(errors="replace")
    if completed.returncode != 0:
        raise KitError(f"{folder}: ngspice exited with {completed.returncode}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise KitError(f"{folder}: {line.strip()}")


def _lines(path, missing):
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise KitError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: {error}") from None


def read_sweep(path):
    """(|V_GS|, I_D) rows, checked against the points that the deck asks for."""
    path = Path(path)
    lines = _lines(path, "no sweep output")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise KitError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise KitError(f"{path}: line {number} is not one voltage and one current: {line.strip()!r}")
        rows.append((abs(values[0]), values[1]))

    if len(rows) != SWEEP_POINTS:
        raise KitError(f"{path}: {len(rows)} points, expected {SWEEP_POINTS}")
    for index, (gate, _) in enumerate(rows):
        if abs(gate - index * SWEEP_STEP) > SWEEP_STEP / 10:
            raise KitError(f"{path}: point {index + 1} is at {gate:g} V, expected {index * SWEEP_STEP:g} V")
    return rows


def sweeps(limits_path, devices, run_dir, jobs=2, only=None):
    """{(corner, device): Sweep} for the corners of the limits file (or those named in only)."""
    if jobs < 1:
        raise KitError(f"jobs must be at least 1, got {jobs}")
    if not devices or set(devices) - set(DEVICE_TYPES):
        raise KitError(f"devices must be among {', '.join(DEVICE_TYPES)}, got {', '.join(devices) or 'none'}")
    for device, (length, finger) in devices.items():
        if length <= 0 or finger <= 0:
            raise KitError(f"{device}: L {length} um and finger width {finger} um must be positive")

    corners = read_corners(limits_path)
    if only is not None:
        missing = sorted(set(only) - {corner.name for corner in corners})
        if missing:
            raise KitError(f"{limits_path}: no corner {', '.join(missing)}")
        corners = [corner for corner in corners if corner.name in only]
    library = model_library()

    runs = {}
    for corner in corners:
        for device, (length, finger) in devices.items():
            folder = Path(run_dir) / f"{corner.name}_{device}"
            runs[(corner.name, device)] = (folder, sweep_deck(device, length, finger, corner, library),
                                           FINGERS * finger / length)

    def one(key):
        folder, deck, aspect = runs[key]
        run_deck(folder, deck)
        return Sweep(str(folder), read_sweep(folder / "sweep.txt"), aspect)

    result = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(one, key): key for key in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                result[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {key: result[key] for key in runs}


# extraction

def _roots(rows, run):
    gate = [abs(row[0]) for row in rows]
    root = [math.sqrt(max(row[1], 0.0)) for row in rows]
    for index in range(1, len(gate)):
        if gate[index] <= gate[index - 1]:
            raise KitError(f"{run}: the sweep does not rise at {gate[index]:g} V")
    return gate, root


def _inside(threshold, gate, run):
    if not 0 < threshold < gate[-1]:
        raise KitError(f"{run}: |V_T| of {threshold:.3f} V lies outside the sweep")
    return threshold


def extract(rows, aspect, run="sweep"):
    """K and |V_T| of the tangent to sqrt(I_D) at its steepest point."""
    gate, root = _roots(rows, run)
    best = None
    for index in range(1, len(rows) - 1):
        slope = (root[index + 1] - root[index - 1]) / (gate[index + 1] - gate[index - 1])
        if best is None or slope > best[0]:
            best = (slope, index)
    if best is None or best[0] <= 0:
        raise KitError(f"{run}: no rising sqrt(I_D) in the sweep")

    slope, index = best
    threshold = _inside(gate[index] - root[index] / slope, gate, run)
    return Parameters(2 * slope * slope / aspect, threshold)


def fit(rows, aspect, low, high, run="sweep"):
    """K and |V_T| of the least-squares line of sqrt(I_D) from low to high above the tangent's |V_T|."""
    gate, root = _roots(rows, run)
    start = extract(rows, aspect, run).vt
    points = [(x, y) for x, y in zip(gate, root) if start + low <= x <= start + high]
    if len(points) < 3:
        raise KitError(f"{run}: fewer than 3 points from {low:g} to {high:g} V above |V_T|")

    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    if slope <= 0:
        raise KitError(f"{run}: sqrt(I_D) does not rise from {low:g} to {high:g} V above |V_T|")
    threshold = _inside(mean_x - mean_y / slope, gate, run)
    return Parameters(2 * slope * slope / aspect, threshold)


def gate_errors(rows, values, aspect, overdrives=CHECK_OVERDRIVES, run="sweep"):
    """Swept minus square-law |V_GS| in V at the current that the square law gives for each overdrive."""
    gate = [abs(row[0]) for row in rows]
    current = [row[1] for row in rows]
    errors = []
    for overdrive in overdrives:
        target = 0.5 * values.k * aspect * overdrive ** 2
        for index in range(1, len(rows)):
            if current[index - 1] < target <= current[index]:
                share = (target - current[index - 1]) / (current[index] - current[index - 1])
                swept = gate[index - 1] + share * (gate[index] - gate[index - 1])
                errors.append(swept - (values.vt + overdrive))
                break
        else:
            raise KitError(f"{run}: the sweep never reaches {target * 1e6:.3g} uA")
    return errors


def parameters(limits_path, devices, run_dir, jobs=2):
    """{(corner, device): Parameters} at every corner of the limits file."""
    found = sweeps(limits_path, devices, run_dir, jobs)
    return {key: extract(sweep.rows, sweep.aspect, sweep.run) for key, sweep in found.items()}


# table

def write_table(table, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {command}", TABLE_HEADER]
    for (corner, device), values in table.items():
        lines.append(f"{corner},{device},{values.k * 1e6:.2f},{values.vt:.4f}")
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    lines = _lines(path, "no such parameter table")

    if not lines or not lines[0].startswith("# generated by "):
        raise KitError(f"{path}: the first line does not say how the table was generated")
    if len(lines) < 2 or lines[1].strip() != TABLE_HEADER:
        raise KitError(f"{path}: the second line is not the header {TABLE_HEADER}")

    table = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4:
            raise KitError(f"{path}: line {number} has {len(fields)} fields, expected 4")
        corner, device, k_text, vt_text = fields
        if not corner or device not in DEVICE_TYPES:
            raise KitError(f"{path}: line {number} names no corner or an unknown device {device!r}")
        try:
            k_value, threshold = float(k_text) * 1e-6, float(vt_text)
        except ValueError:
            raise KitError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not (math.isfinite(k_value) and math.isfinite(threshold) and k_value > 0 and threshold > 0):
            raise KitError(f"{path}: line {number} needs a positive K and |V_T|: {line.strip()!r}")
        if (corner, device) in table:
            raise KitError(f"{path}: {corner} {device} is given twice")
        table[(corner, device)] = Parameters(k_value, threshold)
    if not table:
        raise KitError(f"{path}: no parameters")
    return table


# command line

def comparison(found):
    """Lines setting the tangent beside the fits, with the |V_GS| error of each over CHECK_OVERDRIVES."""
    lines = [f"{'corner':8} {'device':6} {'method':18} {'K uA/V2':>8} {'|V_T| V':>8} {'V_GS error mV':>14}"]
    for (corner, device), sweep in found.items():
        readings = [("tangent", extract(sweep.rows, sweep.aspect, sweep.run))]
        for low, high in FIT_WINDOWS:
            readings.append((f"fit {low:g} to {high:g} V", fit(sweep.rows, sweep.aspect, low, high, sweep.run)))
        for method, values in readings:
            errors = [round(error * 1e3, 1) + 0.0 for error in gate_errors(sweep.rows, values, sweep.aspect,
                                                                           run=sweep.run)]
            lines.append(f"{corner:8} {device:6} {method:18} {values.k * 1e6:8.2f} {values.vt:8.4f} "
                         f"{min(errors):+6.1f} {max(errors):+6.1f}")
    lines.append(f"V_GS error: swept minus square-law |V_GS|, least and greatest over "
                 f"{CHECK_OVERDRIVES[0]:g} to {CHECK_OVERDRIVES[-1]:g} V of overdrive")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arete.kit")
    parser.add_argument("--limits", default="signoff/r2v.limits.toml")
    parser.add_argument("--out", default="build/kit/parameters.csv")
    parser.add_argument("--runs", default="build/kit/runs", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--compare", nargs="+", metavar="CORNER",
                        help="print the tangent beside the overdrive fits at these corners; no table is written")
    arguments = parser.parse_args(argv)
    # the output and run folders stay out of the record, so that a committed copy equals a fresh build
    command = shlex.join(["python", "-m", "arete.kit", "--limits", arguments.limits])

    out = Path(arguments.out)
    try:
        if arguments.compare:
            found = sweeps(arguments.limits, CONVEYOR_DEVICES, arguments.runs, arguments.jobs,
                           only=arguments.compare)
            print("\n".join(comparison(found)))
            return 0
        table = parameters(arguments.limits, CONVEYOR_DEVICES, arguments.runs, arguments.jobs)
        write_table(table, out, command)
    except (KitError, OSError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':8} {'K_N uA/V2':>10} {'V_TN V':>7} {'K_P uA/V2':>10} {'|V_TP| V':>9}")
    for corner in dict.fromkeys(name for name, _ in table):
        nfet, pfet = table[(corner, "nfet")], table[(corner, "pfet")]
        print(f"{corner:8} {nfet.k * 1e6:10.2f} {nfet.vt:7.4f} {pfet.k * 1e6:10.2f} {pfet.vt:9.4f}")
    print(f"kit: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
