#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import sys
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402
from arete import netlist  # noqa: E402
from arete.devices import ParameterError  # noqa: E402

NETLISTS = ngspice_jobs.REPOSITORY / "build" / "netlist"
CONVEYOR = NETLISTS / "r2v_conveyor.spice"
COMPARATOR = NETLISTS / "r2v_comparator.spice"
BUFFER = NETLISTS / "r2v_buffer.spice"
GROUP = "r2v"
OUTPUT = ngspice_jobs.BUILD / GROUP
JOBS = 3

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
PORTS = {"r2v_comparator": ["VDD", "VSS", "PGATE", "PCASC", "ITH", "N1"],
         "r2v_buffer": ["VDD", "VSS", "N1", "MCLK"]}
COMPARATOR_DEVICES = ("M7", "M8", "M9", "M10", "M15", "M16")
# added to the paper's comparator: the swing limiters of N1 (Read circuit, N1 edge at the hot corners)
COMPARATOR_LIMITERS = ("M31", "M32")
BUFFER_DEVICES = ("M11", "M12", "M13", "M14")
FIRST_ADDED_STAGE = 26
DUMMY = re.compile(r"MD\d+")
LENGTH_MIN = 0.5
FINGER_MIN = 0.42
INSTANCE_WIDTH_MAX = 100.0
COLUMN = 0.29

VBIAS = 0.1
RESISTANCES = (500, 1000)
THRESHOLD_CURRENT = VBIAS * (1 / RESISTANCES[0] + 1 / RESISTANCES[1]) / 2
TOGGLE_FREQUENCY = 10e6
TOGGLE_EDGE = 1e-9
READ_STOP = 290e-9
POWER_PERIODS = 2
LOAD = 600e-15
WIRE_N1 = 10e-15
TIME_STEP = 20e-12

READ_CORNERS = ("tt", "ss_cold", "sf_cold", "ff_hot")
STEP_CORNER = "ss_cold"
STEP = 0.1
STEP_RAMP = 0.5e-9
STEP_OFFSETS = (0.0, 2e-9, 5e-9)
STEP_TOGGLES = {"rise": 150e-9, "fall": 200e-9}
MISMATCH_SEEDS = range(1, 21)
MISMATCH_CORNERS = (("tt", "tt_mm"), ("ff_hot", "ff_mm"))
SWEEP = (10e6, 30e6, 50e6, 60e6, 70e6, 80e6, 90e6, 100e6, 115e6, 130e6, 150e6, 200e6)
REFINE_POINTS = 3
WIDE_INPUT = {"M11": (5.0, 2), "M12": (1.0, 2), "M26": (8.0, 2), "M27": (3.0, 2)}
SWEEP_SETTLE = 100e-9
SWEEP_PERIODS = 3

BUDGET_N1 = 60e-15
UNITS = {"ns": 1e-9, "mW": 1e-3, "MHz": 1e6}
FIGURES = ("read.tp_rise2fall_ns", "read.tp_fall2rise_ns", "read.mclk_rise_ns", "read.mclk_fall_ns",
           "read.power_mw", "supply.edge_shift_ns", "freq.f3db_mhz")


class MeasurementError(RuntimeError):
    pass


def read_limits(path):
    """The bound of every figure the study judges, in SI units, from the specification rows."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read limits {path}: {error}") from None
    found = {}
    for figure in FIGURES:
        rows = [row for row in table.get("spec", []) if row.get("figure") == figure]
        if len(rows) != 1:
            raise SystemExit(f"{path}: {len(rows)} rows for {figure}")
        row = rows[0]
        bounds = [key for key in ("max", "min") if key in row]
        if len(bounds) != 1 or row.get("unit") not in UNITS:
            raise SystemExit(f"{path}: row {row.get('name')} needs one of min and max and a unit in "
                             f"{', '.join(UNITS)}")
        found[figure] = float(row[bounds[0]]) * UNITS[row["unit"]]
    return found


LIMIT = read_limits(ngspice_jobs.LIMITS)
DELAY_MAX = min(LIMIT["read.tp_rise2fall_ns"], LIMIT["read.tp_fall2rise_ns"])
EDGE_MAX = min(LIMIT["read.mclk_rise_ns"], LIMIT["read.mclk_fall_ns"])
POWER_MAX = LIMIT["read.power_mw"]
SHIFT_MAX = LIMIT["supply.edge_shift_ns"]
F3DB_GOAL = LIMIT["freq.f3db_mhz"]


# waveform measurements

def _check_waveform(times, values):
    if len(times) != len(values):
        raise MeasurementError(f"{len(times)} time points against {len(values)} values")
    if len(times) < 2:
        raise MeasurementError("fewer than two points")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise MeasurementError(f"non-finite sample {value}")
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise MeasurementError(f"time does not increase at {later:g} s")


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) where the waveform passes level, linearly interpolated."""
    _check_waveform(times, values)
    found = []
    above = values[0] > level
    for index in range(1, len(values)):
        now = values[index] > level
        if now != above:
            before, after = values[index - 1], values[index]
            fraction = (level - before) / (after - before)
            moment = times[index - 1] + fraction * (times[index] - times[index - 1])
            found.append((moment, 1 if now else -1))
            above = now
    return found


def value_at(times, values, moment):
    _check_waveform(times, values)
    if not times[0] <= moment <= times[-1]:
        raise MeasurementError(f"{moment:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = (moment - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


@dataclasses.dataclass
class EdgeCount:
    edges: int
    toggles: int
    misses: list

    @property
    def ok(self):
        return not self.misses and self.edges == self.toggles


def count_edges(toggles, edges, stop):
    """Every R_mtj toggle must give exactly one MCLK edge, falling after a rise of R_mtj and rising after a fall."""
    if not toggles:
        raise MeasurementError("no R_mtj toggle in the run")
    misses = []
    early = [moment for moment, _ in edges if moment < toggles[0][0]]
    if early:
        misses.append(f"{len(early)} edge(s) before the first toggle at {toggles[0][0] * 1e9:.2f} ns")
    for index, (moment, direction) in enumerate(toggles):
        end = toggles[index + 1][0] if index + 1 < len(toggles) else stop
        inside = [edge for edge in edges if moment <= edge[0] < end]
        expected = -direction
        if len(inside) != 1 or inside[0][1] != expected:
            kinds = "".join("r" if edge[1] > 0 else "f" for edge in inside) or "none"
            misses.append(f"toggle at {moment * 1e9:.2f} ns gave {kinds}")
    return EdgeCount(len(edges), len(toggles), misses)


def chain(toggles, stages):
    """For every toggle, the intervals to the first crossing of each stage in turn, each opposite in
    direction to the toggle and no earlier than the crossing before it."""
    rows = []
    for moment, direction in toggles:
        marks = [moment]
        for number, events in enumerate(stages):
            later = [event[0] for event in events if event[0] >= marks[-1] and event[1] == -direction]
            if not later:
                raise MeasurementError(f"no crossing of stage {number + 1} after the toggle at {moment * 1e9:.2f} ns")
            marks.append(later[0])
        rows.append((direction, [after - before for before, after in zip(marks, marks[1:])]))
    return rows


def delays(toggles, edges):
    """Toggle midpoint to the first MCLK edge of the opposite direction after it, in two lists."""
    found = {"rise2fall": [], "fall2rise": []}
    for direction, (interval,) in chain(toggles, [edges]):
        found["rise2fall" if direction > 0 else "fall2rise"].append(interval)
    return found


def worst_chain(rows, direction):
    """The intervals of the toggle of the given direction whose total is the largest."""
    chosen = [intervals for sign, intervals in rows if sign == direction]
    if not chosen:
        raise MeasurementError(f"no toggle of direction {direction}")
    return max(chosen, key=sum)


def transition_times(times, values, low, high):
    """10 to 90 % rise times and 90 to 10 % fall times of every full transition between low and high."""
    if not low < high:
        raise MeasurementError(f"low level {low:g} is not under high level {high:g}")
    events = sorted([(moment, direction, "low") for moment, direction in crossings(times, values, low)]
                    + [(moment, direction, "high") for moment, direction in crossings(times, values, high)])
    rises, falls = [], []
    for first, second in zip(events, events[1:]):
        if first[1] > 0 and second[1] > 0 and first[2] == "low" and second[2] == "high":
            rises.append(second[0] - first[0])
        if first[1] < 0 and second[1] < 0 and first[2] == "high" and second[2] == "low":
            falls.append(second[0] - first[0])
    return rises, falls


def average(times, values, start, stop):
    """Trapezoidal mean over [start, stop], which must lie inside the run."""
    _check_waveform(times, values)
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run "
                               f"({times[0]:g} to {times[-1]:g} s)")
    points = [(start, value_at(times, values, start))]
    points += [(moment, value) for moment, value in zip(times, values) if start < moment < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def average_power(times, voltage, current, start, period, periods):
    """Mean of voltage times current over a whole number of periods from start."""
    if periods < 1 or periods != int(periods):
        raise MeasurementError(f"{periods} is not a whole number of periods")
    product = [volts * amps for volts, amps in zip(voltage, current)]
    if len(voltage) != len(current):
        raise MeasurementError(f"{len(voltage)} voltage samples against {len(current)} current samples")
    return average(times, product, start, start + periods * period)


def rest_levels(times, values, toggles, edge):
    """N1 at the end of each state (the start of the next R_mtj edge): levels of the 500 ohm and 1 kohm states."""
    high, low = [], []
    for moment, direction in toggles:
        level = value_at(times, values, moment - edge / 2)
        (high if direction > 0 else low).append(level)
    if not high or not low:
        raise MeasurementError("the run does not end both states")
    return high, low


def swing(times, values, start, stop):
    inside = [value for moment, value in zip(times, values) if start <= moment <= stop]
    _check_waveform(times, values)
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start:g} to {stop:g} s")
    return max(inside) - min(inside)


def three_db(points, reference):
    """Frequency where the swing first falls under reference / sqrt(2), interpolated on log frequency."""
    if not reference > 0 or not math.isfinite(reference):
        raise MeasurementError(f"reference swing {reference!r} is not a positive number")
    ordered = sorted(points)
    if len(ordered) < 2:
        raise MeasurementError("fewer than two sweep points")
    for (frequency, value), (later, _) in zip(ordered, ordered[1:]):
        if frequency == later:
            raise MeasurementError(f"frequency {frequency:g} Hz appears twice")
    for frequency, value in ordered:
        if not frequency > 0 or not math.isfinite(value) or value < 0:
            raise MeasurementError(f"sweep point ({frequency!r}, {value!r}) is not a frequency and a swing")
    target = reference / math.sqrt(2)
    if ordered[0][1] < target:
        raise MeasurementError(f"the swing is already 3 dB down at the first point, {ordered[0][0] / 1e6:g} MHz")
    for (low_f, low_v), (high_f, high_v) in zip(ordered, ordered[1:]):
        if high_v < target:
            fraction = (low_v - target) / (low_v - high_v)
            return math.exp(math.log(low_f) + fraction * (math.log(high_f) - math.log(low_f)))
    raise MeasurementError(f"the swing does not fall 3 dB up to {ordered[-1][0] / 1e6:g} MHz")


def bracket(points, reference):
    """The two sweep points around the 3 dB frequency."""
    found = three_db(points, reference)
    ordered = sorted(points)
    for (low_f, _), (high_f, _) in zip(ordered, ordered[1:]):
        if low_f <= found <= high_f:
            return low_f, high_f
    raise MeasurementError("no bracket around the 3 dB frequency")


def refine(low, high, count):
    """count frequencies spaced evenly on a log scale strictly between low and high."""
    if not 0 < low < high or count < 1:
        raise MeasurementError(f"cannot refine between {low!r} and {high!r}")
    ratio = (high / low) ** (1 / (count + 1))
    return [low * ratio ** step for step in range(1, count + 1)]


def edge_shift(stepped, steady, after):
    """Largest |time difference| of matching MCLK edges from time after on; both lists must agree edge by edge."""
    if len(stepped) != len(steady):
        raise MeasurementError(f"{len(stepped)} edges with the step against {len(steady)} without")
    largest = None
    for (moment, direction), (reference, reference_direction) in zip(stepped, steady):
        if direction != reference_direction:
            raise MeasurementError(f"edge at {moment * 1e9:.2f} ns has the opposite direction to the unstepped one")
        if max(moment, reference) >= after:
            shift = abs(moment - reference)
            largest = shift if largest is None else max(largest, shift)
    if largest is None:
        raise MeasurementError(f"no MCLK edge after {after * 1e9:.2f} ns")
    return largest


def spread(values, what):
    if not values:
        raise MeasurementError(f"no samples of {what}")
    if max(values) == min(values):
        raise MeasurementError(f"every sample of {what} is the same, so mismatch was not applied")
    return min(values), max(values)


# design

@dataclasses.dataclass
class Design:
    scale: float
    comparator: netlist.Subcircuit
    buffer: netlist.Subcircuit
    wire: float = WIRE_N1

    @property
    def threshold_current(self):
        return THRESHOLD_CURRENT * self.scale


def base_name(instance_name):
    return instance_name.rstrip("ABCDEFGH") if instance_name[-1].isalpha() else instance_name


def grouped(subcircuit):
    result = {}
    for instance in subcircuit.instances.values():
        result.setdefault(base_name(instance.name), []).append(instance)
    return result


def read_subcircuit(path, name):
    """The devices of a netlisted cell, without its dummy instances (MD1 and on)."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make netlists first")
    try:
        found = netlist.read_all(path)
    except ParameterError as error:
        raise SystemExit(str(error)) from None
    if name not in found:
        raise SystemExit(f"{path}: no subcircuit {name}")
    subcircuit = found[name]
    if subcircuit.ports != PORTS[name]:
        raise SystemExit(f"{path}: {name} has ports {' '.join(subcircuit.ports)}, not {' '.join(PORTS[name])}")
    if subcircuit.children:
        raise SystemExit(f"{path}: {name} holds subcircuits {', '.join(subcircuit.children)}")
    devices = {key: item for key, item in subcircuit.instances.items() if not DUMMY.fullmatch(key)}
    return netlist.Subcircuit(subcircuit.name, subcircuit.ports, devices)


def check_rules(subcircuit, conveyor):
    problems = []
    for instance in subcircuit.instances.values():
        if (instance.l_um < LENGTH_MIN or instance.finger_um < FINGER_MIN - 1e-9
                or instance.w_um > INSTANCE_WIDTH_MAX + 1e-9):
            problems.append(f"{instance.name}: W={instance.w_um:g} L={instance.l_um:g} nf={instance.nf} "
                            "breaks the device rules")
    devices = grouped(subcircuit)
    if subcircuit.name == "r2v_comparator":
        missing = [name for name in COMPARATOR_DEVICES if name not in devices]
        extra = [name for name in devices if name not in COMPARATOR_DEVICES + COMPARATOR_LIMITERS]
        pmos_finger = grouped(conveyor)["M1"][0].finger_um
        fingers = {round(item.finger_um, 4) for name in ("M7", "M8") for item in devices.get(name, [])}
        if fingers != {round(pmos_finger, 4)}:
            problems.append(f"M7, M8 finger widths {sorted(fingers)} differ from the conveyor's {pmos_finger:g} um")
        fingers = {round(item.finger_um, 4) for name in ("M9", "M10", "M15", "M16")
                   for item in devices.get(name, [])}
        if len(fingers) > 1:
            problems.append(f"M9, M10, M15, M16 have finger widths {sorted(fingers)}")
    else:
        missing = [name for name in BUFFER_DEVICES if name not in devices]
        extra = [name for name in devices if name not in BUFFER_DEVICES
                 and not (name[1:].isdigit() and int(name[1:]) >= FIRST_ADDED_STAGE)]
        first = [instance for instance in subcircuit.instances.values() if instance.g == "N1"]
        if {instance.d for instance in first} != {"N2"}:
            problems.append("the first stage (gate N1) must drive N2")
    if missing:
        problems.append(f"{subcircuit.name} lacks {', '.join(missing)}")
    if extra:
        problems.append(f"{subcircuit.name} has devices {', '.join(extra)} outside the paper's and M26 on")
    if problems:
        raise SystemExit("\n".join(problems))


def scale_of(comparator, conveyor):
    copy = sum(item.w_um for item in grouped(comparator)["M7"])
    sense = sum(item.w_um for item in grouped(conveyor)["M1"])
    return copy / sense


def scaled_comparator(comparator, factor):
    """Every comparator device with its finger count times factor, split into instances of at most 100 um."""
    instances = {}
    for name, items in grouped(comparator).items():
        first = items[0]
        total = sum(item.nf for item in items) * factor
        if abs(total - round(total)) > 1e-9 or round(total) < 1:
            raise SystemExit(f"{name}: {sum(item.nf for item in items)} fingers cannot be scaled by {factor:g}")
        total = round(total)
        count = math.ceil(total * first.finger_um / INSTANCE_WIDTH_MAX - 1e-9)
        while total % count:
            count += 1
        letters = "ABCDEFGH" if count > 1 else ""
        for index in range(count):
            label = name + (letters[index] if letters else "")
            instances[label] = dataclasses.replace(first, name=label, nf=total // count,
                                                   w_um=first.finger_um * (total // count))
    return netlist.Subcircuit(comparator.name, comparator.ports, instances)


def resized(subcircuit, sizes):
    """A copy with the named instances at new (W, nf)."""
    missing = [name for name in sizes if name not in subcircuit.instances]
    if missing:
        raise SystemExit(f"{subcircuit.name} has no {', '.join(missing)}")
    instances = {name: dataclasses.replace(item, w_um=sizes[name][0], nf=sizes[name][1]) if name in sizes else item
                 for name, item in subcircuit.instances.items()}
    return netlist.Subcircuit(subcircuit.name, subcircuit.ports, instances)


def render(subcircuit):
    """Subcircuit text with the drain and source areas of finger rows, which the kit defaults to zero."""
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for item in subcircuit.instances.values():
        finger = item.finger_um
        drains, sources = (item.nf + 1) // 2, (item.nf + 2) // 2
        lines.append(f"X{item.name} {item.d} {item.g} {item.s} {item.b} {MODELS[item.kind]} "
                     f"L={item.l_um:g} W={item.w_um:g} nf={item.nf} "
                     f"ad={drains * finger * COLUMN:.4g} as={sources * finger * COLUMN:.4g} "
                     f"pd={2 * drains * (finger + COLUMN):.4g} ps={2 * sources * (finger + COLUMN):.4g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_subcircuit_conveyor():
    try:
        return netlist.read(CONVEYOR, "r2v_conveyor")
    except ParameterError as error:
        raise SystemExit(str(error)) from None


def load_design(comparator_path=COMPARATOR, buffer_path=BUFFER):
    if not CONVEYOR.is_file():
        raise SystemExit(f"{CONVEYOR} is missing; run make netlists first")
    conveyor = read_subcircuit_conveyor()
    comparator = read_subcircuit(comparator_path, "r2v_comparator")
    buffer = read_subcircuit(buffer_path, "r2v_buffer")
    check_rules(comparator, conveyor)
    check_rules(buffer, conveyor)
    scale = scale_of(comparator, conveyor)
    if scale not in (0.5, 1.0):
        raise SystemExit(f"comparator scale {scale:g}; M7 must be half or all of M1's width")
    chosen = Design(scale, comparator, buffer)
    other_scale = 1.0 if scale == 0.5 else 0.5
    other = Design(other_scale, scaled_comparator(comparator, other_scale / scale), buffer)
    return chosen, other


# decks

def corner_table():
    table = {corner[0]: corner for corner in ngspice_jobs.corners()}
    missing = [name for name in READ_CORNERS if name not in table]
    if missing:
        raise SystemExit(f"corners {', '.join(missing)} are not in {ngspice_jobs.LIMITS}")
    return table


def header(title, process, temperature, design, seed=None):
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".lib {ngspice_jobs.model_library()} {process}",
              f".temp {temperature}",
              f".include {CONVEYOR}",
              render(design.comparator) + render(design.buffer)]
    return "\n".join(lines)


def read_path(design, supply, suffix="", mtj=None):
    nodes = {"s": suffix, "v": supply}
    lines = [line.format(**nodes) for line in (
        "xconveyor{s} {v} 0 VBIAS MTJ{s} PGATE{s} PCASC{s} r2v_conveyor",
        "xcomparator{s} {v}_C 0 PGATE{s} PCASC{s} ITH{s} N1{s} r2v_comparator",
        "xbuffer{s} {v}_B 0 N1{s} MCLK{s} r2v_buffer",
        "vcomparator{s} {v} {v}_C 0",
        "vbuffer{s} {v} {v}_B 0",
        "vthreshold{s} {v} {v}_T 0")]
    lines += [f"ith{suffix} {supply}_T ITH{suffix} {design.threshold_current:.6g}",
              mtj or (f"bmtj{suffix} MTJ{suffix} 0 i = v(MTJ{suffix}) / "
                      f"({RESISTANCES[0]} + {RESISTANCES[1] - RESISTANCES[0]} * v(toggle))"),
              f"cload{suffix} MCLK{suffix} 0 {LOAD:g}"]
    if design.wire:
        lines.append(f"cwire{suffix} N1{suffix} 0 {design.wire:g}")
    return lines


def toggle_source(frequency):
    period = 1 / frequency
    half = period / 2
    return (f"vtoggle toggle 0 pulse(0 1 {half - TOGGLE_EDGE / 2:.6g} {TOGGLE_EDGE:g} {TOGGLE_EDGE:g} "
            f"{half - TOGGLE_EDGE:.6g} {period:.6g})")


def read_deck(title, corner, design, seed=None, process=None):
    name, corner_process, vdd, temperature = corner
    lines = [header(title, process or corner_process, temperature, design, seed),
             f"vdd VDD 0 {vdd}", f"vbias VBIAS 0 {VBIAS}", toggle_source(TOGGLE_FREQUENCY)]
    lines += read_path(design, "VDD")
    lines += [".control", "set wr_singlescale",
              f"tran {TIME_STEP:g} {READ_STOP:g}",
              "wrdata read.txt v(toggle) v(n1) v(mclk) v(vdd) i(vdd) i(vcomparator) i(vbuffer) i(vthreshold)",
              ".endc", ".end", ""]
    return "\n".join(lines)


READ_COLUMNS = ("time", "toggle", "n1", "mclk", "vdd", "ivdd", "icomparator", "ibuffer", "ithreshold")


def sweep_stop(frequency):
    period = 1 / frequency
    return math.ceil((SWEEP_SETTLE + SWEEP_PERIODS * period) / period) * period


def sweep_deck(title, corner, design, frequency):
    name, process, vdd, temperature = corner
    stop = sweep_stop(frequency)
    lines = [header(title, process, temperature, design),
             f"vdd VDD 0 {vdd}", f"vbias VBIAS 0 {VBIAS}", toggle_source(frequency)]
    lines += read_path(design, "VDD")
    lines += [".control", "set wr_singlescale",
              f"tran {min(TIME_STEP, 1 / frequency / 200):.4g} {stop:.6g}",
              "wrdata sweep.txt v(n1) v(toggle)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(title, corner, design, moment, direction):
    name, process, vdd, temperature = corner
    stepped = vdd + direction * STEP
    lines = [header(title, process, temperature, design),
             f"vdd VDD 0 {vdd}",
             f"vdds VDDS 0 pwl(0 {vdd} {moment:.6g} {vdd} {moment + STEP_RAMP:.6g} {stepped:.6g})",
             f"vbias VBIAS 0 {VBIAS}", toggle_source(TOGGLE_FREQUENCY)]
    lines += read_path(design, "VDD")
    lines += read_path(design, "VDDS", "S")
    lines += [".control", "set wr_singlescale",
              f"tran {TIME_STEP:g} {READ_STOP:g}",
              "wrdata step.txt v(toggle) v(mclk) v(mclks) v(vdd) v(vdds)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def node_capacitance(design, node):
    """ngspice expressions, by device, of the self-capacitance of every own device terminal on node."""
    terms = {}
    for prefix, subcircuit in (("xcomparator", design.comparator), ("xbuffer", design.buffer)):
        for item in subcircuit.instances.values():
            device = f"@m.{prefix}.x{item.name.lower()}.m{MODELS[item.kind]}"
            parts = []
            if item.d == node:
                parts += [f"{device}[cdd]", f"{device}[cgdo]", f"{device}[capbd]"]
            if item.g == node:
                parts += [f"{device}[cgg]", f"{device}[cgso]", f"{device}[cgdo]", f"{device}[cgbo]"]
            if item.s == node:
                parts += [f"{device}[css]", f"{device}[cgso]", f"{device}[capbs]"]
            if parts:
                terms[item.name] = " + ".join(parts)
    if not terms:
        raise SystemExit(f"no own device on {node}")
    return terms


def device_current(prefix, item):
    return f"abs(@m.{prefix}.x{item.name.lower()}.m{MODELS[item.kind]}[id])"


def threshold_deck(title, corner, design):
    name, process, vdd, temperature = corner
    return "\n".join([header(title, process, temperature, design),
                      f"vdd VDD 0 {vdd}", "vprobe PROBE 0 0",
                      "xprobe VDD 0 PROBE PROBE_OUT r2v_buffer",
                      ".control",
                      f"dc vprobe 0 {vdd} 0.001",
                      f"meas dc threshold when v(xprobe.n2)={vdd / 2:g}",
                      'echo "threshold = $&threshold"',
                      ".endc", ".end", ""])


def operating_deck(title, corner, design, threshold):
    """Each state with N1 free, and held at the first-stage threshold."""
    name, process, vdd, temperature = corner
    mtj = f"rmtj MTJ 0 {RESISTANCES[0]}"
    first = [item for item in design.buffer.instances.values() if item.g == "N1"]
    lines = [header(title, process, temperature, design),
             f"vdd VDD 0 {vdd}", f"vbias VBIAS 0 {VBIAS}"]
    lines += read_path(design, "VDD", mtj=mtj)
    lines += ["rhold N1 N1H 1e12", f"vhold N1H 0 {threshold:.6g}", ".control"]
    capacitance = node_capacitance(design, "N1")
    for resistance in RESISTANCES:
        for hold, value in (("free", "1e12"), ("held", "1e-3")):
            label = f"{resistance}_{hold}"
            lines += [f"alter rmtj resistance = {resistance}",
                      f"alter rhold resistance = {value}",
                      "op",
                      f"let value = {' + '.join(capacitance.values())}",
                      f'echo "cn1_{label} = $&value"']
            if hold == "held":
                lines += ["let value = i(vhold)", f'echo "islew_{resistance} = $&value"']
                for device, expression in capacitance.items():
                    lines += [f"let value = {expression}", f'echo "cn1_{device}_{label} = $&value"']
            else:
                lines += ["let value = v(n1)", f'echo "n1_{resistance} = $&value"',
                          "let value = i(vbias)", f'echo "ireplica_{resistance} = $&value"',
                          f"let value = v(mtj) / {resistance}", f'echo "imtj_{resistance} = $&value"',
                          "let value = -i(vdd) - i(vcomparator) - i(vbuffer) - i(vthreshold)",
                          f'echo "iconveyor_{resistance} = $&value"',
                          "let value = " + " + ".join(device_current("xbuffer", item) for item in first
                                                      if item.kind == "p"),
                          f'echo "ifirst_{resistance} = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_names(design):
    return ([f"cn1_{resistance}_{hold}" for resistance in RESISTANCES for hold in ("free", "held")]
            + [f"cn1_{device}_{resistance}_held" for resistance in RESISTANCES
               for device in node_capacitance(design, "N1")]
            + [f"{what}_{resistance}" for resistance in RESISTANCES
               for what in ("islew", "n1", "ireplica", "imtj", "iconveyor", "ifirst")])


# runs

def run_all(decks):
    """Each deck through ngspice_jobs in its own folder, at most JOBS at once."""
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(ngspice_jobs.run_decks, {name: deck}, GROUP): name for name, deck in decks.items()}
        try:
            for future in concurrent.futures.as_completed(futures):
                logs.update(future.result())
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return logs


def columns(folder, filename, names):
    rows = ngspice_jobs.table_file(OUTPUT / folder / filename, len(names))
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


@dataclasses.dataclass
class Read:
    edges: EdgeCount
    rise2fall: float = None
    fall2rise: float = None
    rise: float = None
    fall: float = None
    high: float = None
    low: float = None
    power: float = None
    branches: dict = None
    parts: dict = None
    problem: str = ""


def measure_read(folder, threshold=None, conveyor_midpoint=None):
    data = columns(folder, "read.txt", READ_COLUMNS)
    times = data["time"]
    vdd = data["vdd"][0]
    toggles = crossings(times, data["toggle"], 0.5)
    edges = crossings(times, data["mclk"], vdd / 2)
    result = Read(count_edges(toggles, edges, times[-1]))
    if not result.edges.ok:
        result.problem = "; ".join(result.edges.misses) or f"{result.edges.edges} edges"
        return result
    found = delays(toggles, edges)
    result.rise2fall, result.fall2rise = max(found["rise2fall"]), max(found["fall2rise"])
    if threshold is not None:
        conveyor = [-total - comparator - buffer - reference for total, comparator, buffer, reference
                    in zip(data["ivdd"], data["icomparator"], data["ibuffer"], data["ithreshold"])]
        rows = chain(toggles, [crossings(times, conveyor, conveyor_midpoint),
                               crossings(times, data["n1"], threshold), edges])
        result.parts = {"rise2fall": worst_chain(rows, 1), "fall2rise": worst_chain(rows, -1)}
    rises, falls = transition_times(times, data["mclk"], 0.1 * vdd, 0.9 * vdd)
    if not rises or not falls:
        raise MeasurementError(f"{folder}: MCLK makes no full 10 to 90 % transition")
    result.rise, result.fall = max(rises), max(falls)
    high, low = rest_levels(times, data["n1"], toggles, TOGGLE_EDGE)
    result.high, result.low = min(high), max(low)
    start, period = toggles[0][0], 1 / TOGGLE_FREQUENCY
    supply = [-value for value in data["ivdd"]]
    result.power = average_power(times, data["vdd"], supply, start, period, POWER_PERIODS)
    result.branches = {part: vdd * average(times, data[f"i{part}"], start, start + POWER_PERIODS * period)
                       for part in ("comparator", "buffer", "threshold")}
    result.branches["conveyor"] = result.power - sum(result.branches.values())
    return result


def measure_step(folder, moment):
    data = columns(folder, "step.txt", ("time", "toggle", "mclk", "mclks", "vdd", "vdds"))
    times = data["time"]
    toggles = crossings(times, data["toggle"], 0.5)
    steady = crossings(times, [clock - supply / 2 for clock, supply in zip(data["mclk"], data["vdd"])], 0.0)
    stepped = crossings(times, [clock - supply / 2 for clock, supply in zip(data["mclks"], data["vdds"])], 0.0)
    counts = (count_edges(toggles, steady, times[-1]), count_edges(toggles, stepped, times[-1]))
    if not all(count.ok for count in counts):
        return None, counts
    return edge_shift(stepped, steady, moment), counts


def measure_sweep(folder, frequency):
    data = columns(folder, "sweep.txt", ("time", "n1", "toggle"))
    stop = data["time"][-1]
    return swing(data["time"], data["n1"], stop - SWEEP_PERIODS / frequency, stop)


def sweep(design, corner, label, frequencies, found):
    decks = {f"sweep_{label}_{frequency / 1e6:.2f}": sweep_deck(
        f"N1 swing, {label} scale, toggle at {frequency / 1e6:.2f} MHz", corner, design, frequency)
        for frequency in frequencies}
    run_all(decks)
    for frequency in frequencies:
        found[frequency] = measure_sweep(f"sweep_{label}_{frequency / 1e6:.2f}", frequency)
    return len(decks)


def f3db(design, corner, label):
    points = {}
    runs = sweep(design, corner, label, SWEEP, points)
    reference = points[TOGGLE_FREQUENCY]
    for _ in range(2):
        low, high = bracket(list(points.items()), reference)
        runs += sweep(design, corner, label, refine(low, high, REFINE_POINTS), points)
    return three_db(list(points.items()), reference), reference, points, runs


# report

def scale_label(scale):
    return {0.5: "half", 1.0: "full"}[scale]


def ns(value):
    return "-" if value is None else f"{value * 1e9:.2f}"


def verdict(value, limit, above=False):
    if value is None:
        return "miss"
    good = value >= limit if above else value <= limit
    return "pass" if good else "miss"


def design_report(design):
    lines = [f"comparator at {scale_label(design.scale)} scale, I_th = {design.threshold_current * 1e6:.1f} uA"]
    for subcircuit in (design.comparator, design.buffer):
        for item in subcircuit.instances.values():
            lines.append(f"  {item.name:5} {item.kind} W={item.w_um:g} L={item.l_um:g} nf={item.nf} "
                         f"(finger {item.finger_um:g})  d={item.d} g={item.g} s={item.s} b={item.b}")
    return lines


def read_report(reads, operating, corners, label):
    lines = [f"read transient, {label}: 10 MHz, R_mtj 500 ohm / 1 kohm with 1 ns edges, 600 fF on MCLK; "
             "times in ns, levels in V, currents in uA, power in mW",
             f"{'corner':8} {'edges':>7} {'rise2fall':>9} {'fall2rise':>9} {'MCLK rise':>9} {'MCLK fall':>9} "
             f"{'N1 high':>7} {'N1 low':>6} {'swing':>5} {'stage 1':>7} {'centre':>6} {'slew up':>7} "
             f"{'slew dn':>7} {'C_N1 fF':>7} {'power':>6}"]
    problems = []
    worst = {}
    for name in corners:
        result, found = reads[name], operating[name]
        edges = f"{result.edges.edges}/{result.edges.toggles}"
        if result.problem:
            problems.append(f"{label} {name}: MCLK edges {result.problem}")
            lines.append(f"{name:8} {edges:>7}  {result.problem}")
            continue
        swing_value = result.high - result.low
        centre = (found["threshold"] - (result.high + result.low) / 2) / swing_value
        capacitance = max(found[f"cn1_{resistance}_held"] for resistance in RESISTANCES) + WIRE_N1
        lines.append(
            f"{name:8} {edges:>7} {ns(result.rise2fall):>9} {ns(result.fall2rise):>9} {ns(result.rise):>9} "
            f"{ns(result.fall):>9} {result.high:7.3f} {result.low:6.3f} {swing_value:5.2f} "
            f"{found['threshold']:7.3f} {centre * 100:5.1f}% {found['islew_500'] * 1e6:7.1f} "
            f"{-found['islew_1000'] * 1e6:7.1f} {capacitance * 1e15:7.1f} {result.power * 1e3:6.3f}")
        for figure, value, limit in (("rise2fall delay", result.rise2fall, DELAY_MAX),
                                     ("fall2rise delay", result.fall2rise, DELAY_MAX),
                                     ("MCLK rise", result.rise, EDGE_MAX), ("MCLK fall", result.fall, EDGE_MAX),
                                     ("power", result.power, POWER_MAX)):
            if verdict(value, limit) != "pass":
                problems.append(f"{label} {name}: {figure} over its limit")
            if figure not in worst or value > worst[figure][0]:
                worst[figure] = (value, name, limit)
    lines.append("  (centre: first-stage threshold from the middle of the N1 swing, in % of the swing; "
                 f"C_N1: own device capacitances at the threshold plus {WIRE_N1 * 1e15:g} fF of wire)")
    lines.append("  largest against the limit: " + ", ".join(
        f"{figure} {value / limit * 100:.0f} % ({name})" for figure, (value, name, limit) in worst.items()))
    return lines, problems


def parts_report(reads, corners):
    lines = ["delay parts of the slowest toggle of each direction (ns): toggle to the conveyor supply current "
             "crossing the middle of its two rest values, then to N1 crossing the first-stage threshold, "
             "then to MCLK through VDD/2",
             f"{'corner':8} {'rise2fall':>26} {'fall2rise':>26}"]
    for name in corners:
        parts = reads[name].parts
        if parts is None:
            continue
        lines.append(f"{name:8} " + " ".join(
            f"{' + '.join(f'{value * 1e9:.2f}' for value in parts[figure]):>26}"
            for figure in ("rise2fall", "fall2rise")))
    return lines


def capacitance_report(operating, corners, design):
    devices = list(node_capacitance(design, "N1"))
    lines = ["N1 capacitance from the operating point (own devices, fF), free at each rest and held at the "
             f"first-stage threshold, against the budget of {BUDGET_N1 * 1e15:g} fF (wire allowance of "
             f"{WIRE_N1 * 1e15:g} fF not included), and by device when held in the 500 ohm state",
             f"{'corner':8} {'500 free':>8} {'500 held':>8} {'1k free':>8} {'1k held':>8}  "
             + " ".join(f"{device:>5}" for device in devices)]
    for name in corners:
        found = operating[name]
        lines.append(f"{name:8} " + " ".join(f"{found[f'cn1_{resistance}_{hold}'] * 1e15:8.1f}"
                                            for resistance in RESISTANCES for hold in ("free", "held"))
                     + "  " + " ".join(f"{found[f'cn1_{device}_{RESISTANCES[0]}_held'] * 1e15:5.1f}"
                                       for device in devices))
    return lines


def power_report(reads, operating, table, names):
    lines = ["supply power by branch (mW): transient averages over whole periods, and the conveyor split "
             "from the operating point (mean of both states)",
             f"{'corner':8} {'total':>6} {'conveyor':>8} {'sense':>6} {'replica':>7} {'bias':>5} "
             f"{'comparator':>10} {'I_th':>6} {'buffer':>6} {'stage 1 uW':>10}"]
    for name in names:
        result, found = reads[name], operating[name]
        if result.power is None:
            continue
        vdd = table[name][2]
        sense = vdd * sum(found[f"imtj_{resistance}"] for resistance in RESISTANCES) / 2
        replica = vdd * sum(found[f"ireplica_{resistance}"] for resistance in RESISTANCES) / 2
        conveyor = vdd * sum(found[f"iconveyor_{resistance}"] for resistance in RESISTANCES) / 2
        first = vdd * sum(found[f"ifirst_{resistance}"] for resistance in RESISTANCES) / 2
        branches = result.branches
        lines.append(f"{name:8} {result.power * 1e3:6.3f} {branches['conveyor'] * 1e3:8.3f} {sense * 1e3:6.3f} "
                     f"{replica * 1e3:7.3f} {(conveyor - sense - replica) * 1e3:5.3f} "
                     f"{branches['comparator'] * 1e3:10.3f} {branches['threshold'] * 1e3:6.3f} "
                     f"{branches['buffer'] * 1e3:6.3f} {first * 1e6:10.3f}")
    return lines


def step_report(steps):
    lines = [f"supply step at {STEP_CORNER}: {STEP * 1000:.0f} mV in {STEP_RAMP * 1e9:g} ns, largest MCLK "
             "edge shift against the unstepped copy (ns), edges of both copies against the toggles"]
    problems = []
    worst = None
    for key, (shift, counts) in steps.items():
        edges = " ".join(f"{count.edges}/{count.toggles}" for count in counts)
        if shift is None:
            misses = "; ".join(miss for count in counts for miss in count.misses)
            lines.append(f"  {key:16} edges {edges}  {misses}")
            problems.append(f"supply step {key}: MCLK edges {misses}")
            continue
        worst = shift if worst is None else max(worst, shift)
        lines.append(f"  {key:16} edges {edges}  shift {shift * 1e9:.3f}")
    if worst is not None:
        lines.append(f"  largest shift {worst * 1e9:.3f} ns against {SHIFT_MAX * 1e9:g} ns: "
                     f"{verdict(worst, SHIFT_MAX)}")
        if worst > SHIFT_MAX:
            problems.append("supply step shift over its limit")
    return lines, problems


def mismatch_report(samples, name, process):
    lines = [f"mismatch at {name} ({process}), seeds {MISMATCH_SEEDS.start} to {MISMATCH_SEEDS.stop - 1}"]
    problems = []
    good = [result for result in samples.values() if not result.problem]
    for seed, result in samples.items():
        if result.problem:
            problems.append(f"mismatch {name} seed {seed}: MCLK edges {result.problem}")
            lines.append(f"  seed {seed}: {result.problem}")
    edges = sorted({f"{result.edges.edges}/{result.edges.toggles}" for result in samples.values()})
    lines.append(f"  edges against toggles: {', '.join(edges)}")
    for figure in ("rise2fall", "fall2rise"):
        low, high = spread([getattr(result, figure) for result in good], figure)
        lines.append(f"  {figure}: {low * 1e9:.2f} to {high * 1e9:.2f} ns")
        if high > DELAY_MAX:
            problems.append(f"mismatch {name} {figure} over its limit")
    return lines, problems


def main():
    global JOBS
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=("read", "step", "sweep", "mismatch"), action="append",
                        help="run only these parts (repeatable)")
    parser.add_argument("--comparator", type=pathlib.Path, default=COMPARATOR, help="comparator subcircuit file")
    parser.add_argument("--buffer", type=pathlib.Path, default=BUFFER, help="buffer subcircuit file")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs needs at least one run")
    JOBS = arguments.jobs
    parts = set(arguments.only or ("read", "step", "sweep", "mismatch"))

    started = time.monotonic()
    chosen, other = load_design(arguments.comparator, arguments.buffer)
    table = corner_table()
    report = [" ".join(["generated by python3 study/r2v_read.py"] + sys.argv[1:]), ngspice_jobs.model_check(), ""]
    report += design_report(chosen) + [""]
    problems = []
    runs = 0

    if "read" in parts:
        every = [corner[0] for corner in ngspice_jobs.corners()]
        cases = [(chosen, every), (other, list(READ_CORNERS))]
        logs = run_all({f"threshold_{name}": threshold_deck(f"first-stage threshold, {name}", table[name], chosen)
                        for name in every})
        runs += len(logs)
        thresholds = {name: ngspice_jobs.values(logs[f"threshold_{name}"], ["threshold"],
                                                f"threshold_{name}")["threshold"] for name in every}
        decks = {}
        for design, names in cases:
            label = scale_label(design.scale)
            for name in names:
                decks[f"read_{label}_{name}"] = read_deck(f"read transient, {label} scale, {name}",
                                                          table[name], design)
                decks[f"op_{label}_{name}"] = operating_deck(f"operating point, {label} scale, {name}",
                                                             table[name], design, thresholds[name])
        logs = run_all(decks)
        runs += len(decks)
        for design, names in cases:
            label = scale_label(design.scale)
            operating, reads = {}, {}
            for name in names:
                operating[name] = ngspice_jobs.values(logs[f"op_{label}_{name}"], operating_names(design),
                                                      f"op_{label}_{name}")
                operating[name]["threshold"] = thresholds[name]
                midpoint = sum(operating[name][f"iconveyor_{resistance}"] for resistance in RESISTANCES) / 2
                reads[name] = measure_read(f"read_{label}_{name}", thresholds[name], midpoint)
            title = f"{label} scale" + (" (chosen)" if design is chosen else "")
            lines, found = read_report(reads, operating, names, title)
            report += lines + [""]
            report += parts_report(reads, names) + [""]
            report += capacitance_report(operating, names, design) + [""]
            report += power_report(reads, operating, table, names) + [""]
            if design is chosen:
                problems += found

    if "step" in parts:
        decks, moments = {}, {}
        for edge, toggle in STEP_TOGGLES.items():
            for offset in STEP_OFFSETS:
                for direction, word in ((-1, "down"), (1, "up")):
                    key = f"{word}_{edge}_{offset * 1e9:g}ns"
                    moments[key] = toggle + offset
                    decks[f"step_{key}"] = step_deck(f"supply step {key}, {STEP_CORNER}", table[STEP_CORNER],
                                                     chosen, toggle + offset, direction)
        run_all(decks)
        runs += len(decks)
        steps = {key: measure_step(f"step_{key}", moment) for key, moment in moments.items()}
        lines, found = step_report(steps)
        report += lines + [""]
        problems += found

    if "sweep" in parts:
        lines = ["3 dB frequency of the N1 swing at tt (swing from the last "
                 f"{SWEEP_PERIODS} periods, after at least {SWEEP_SETTLE * 1e9:g} ns)"]
        label = scale_label(chosen.scale)
        wide = dataclasses.replace(chosen, buffer=resized(chosen.buffer, WIDE_INPUT))
        check_rules(wide.buffer, read_subcircuit_conveyor())
        cases = ((chosen, label, "chosen"), (other, scale_label(other.scale), "other scale"),
                 (wide, f"{label}_wide", "first two stages at " + ", ".join(
                     f"{name} {width:g}/{fingers}" for name, (width, fingers) in WIDE_INPUT.items())),
                 (dataclasses.replace(chosen, wire=0.0), f"{label}_bare", "chosen without the wire allowance"))
        for design, folder, description in cases:
            frequency, reference, points, count = f3db(design, table["tt"], folder)
            runs += count
            wire = f"{design.wire * 1e15:g} fF of wire on N1"
            lines.append(f"  {description}, {scale_label(design.scale)} scale, {wire}: f3db {frequency / 1e6:.1f} MHz, "
                         f"10 MHz swing {reference:.3f} V; "
                         + ", ".join(f"{point / 1e6:.1f} {value:.3f}" for point, value in sorted(points.items())))
            if design is chosen:
                lines.append(f"  chosen against the {F3DB_GOAL / 1e6:g} MHz stretch goal: "
                             f"{verdict(frequency, F3DB_GOAL, above=True)}")
        report += lines + [""]

    if "mismatch" in parts:
        for name, process in MISMATCH_CORNERS:
            decks = {f"mismatch_{name}_{seed}": read_deck(f"read transient, {name} mismatch seed {seed}",
                                                          table[name], chosen, seed=seed, process=process)
                     for seed in MISMATCH_SEEDS}
            run_all(decks)
            runs += len(decks)
            samples = {seed: measure_read(f"mismatch_{name}_{seed}") for seed in MISMATCH_SEEDS}
            lines, found = mismatch_report(samples, name, process)
            report += lines + [""]
            problems += found

    report.append(f"{runs} ngspice runs in {time.monotonic() - started:.0f} s, at most {JOBS} at once")
    text = "\n".join(report) + "\n"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "report.txt").write_text(text)
    print(text)
    for problem in problems:
        print(f"FAIL: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ngspice_jobs.SimulationError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        sys.exit(1)
