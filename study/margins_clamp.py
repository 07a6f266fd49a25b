#!/usr/bin/env python3
"""Excursion of the clamp at the end of the 500 ohm window, at the hot corners, on the schematic.

The decks are signoff's own, written by ``signoff sim signoff/r2v.toml BENCH --schematic``. Every
variant edits their cells.spice and reruns them with ngspice under build/study/margins_clamp/, with the
wire of N1, N2, N3, N4 and MTJ of the extracted r2v added as capacitors to VSS. The report is written
to study/margins_clamp/report.txt.

python3 study/margins_clamp.py --extracted build/extracted/r2v.spice
"""

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402
from arete import parasitics  # noqa: E402

GROUP = "margins_clamp"
OUTPUT = ngspice_jobs.BUILD / GROUP
REPORT = HERE / GROUP / "report.txt"
PROCESSES = 2
SAMPLES = 20
HOT = ("ff_hot", "ss_hot")
COLD = "ss_cold"
LOW_SUPPLY = 2.9

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
INSTANCE_WIDTH_MAX = 100.0
COLUMN = 0.29
END_CAPS = 0.9
RING = 0.37 + 0.29
WELL_ENCLOSURE = 0.33

# extracted net, then the subcircuit and node that stand for it in the schematic decks
WIRE_NODES = {net: place for net, place in ngspice_jobs.WIRE_NETS.items() if net != "x2_p7"}
CONVEYOR_WIRE = {"mtj": ("r2v_conveyor", "MTJ")}

# conveyor nodes brought out to r2v, so that devices added after x3 keep the mismatch draws of the others
EXPOSED = ("NGATE", "N3", "N6")

READ_FIGURES = ("vmtj_500_min_mv", "vmtj_500_max_mv", "vmtj_1k_min_mv", "vmtj_1k_max_mv", "tp_rise2fall_ns",
                "tp_fall2rise_ns", "power_mw", "mclk_edge_misses", "vmtj_500_steady_mv", "vmtj_1k_steady_mv")
STARTUP_FIGURES = ("startup_settle_us", "startup_vmtj_min_mv", "startup_vmtj_max_mv")
SUPPLY_FIGURES = ("edge_shift_ns", "mclk_edge_misses")

# steady V_mtj just before the R_mtj rise at 150 ns and the fall at 100 ns, each the end of a window
STEADY = ("meas tran vmtj_500_steady find v(mtj) at=149.5n\n"
          "meas tran vmtj_1k_steady find v(mtj) at=99.5n\n"
          "let vmtj_500_steady_mv = vmtj_500_steady * 1000\n"
          "let vmtj_1k_steady_mv = vmtj_1k_steady * 1000\n"
          "print vmtj_500_steady_mv\n"
          "print vmtj_1k_steady_mv\n")
READ_TRAN = re.compile(r"^tran 0\.2n 350n\s*$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)

# R_mtj rises from 500 to 1000 ohm at 49.5 to 50.5 ns; the step run looks at 40 to 100 ns
STEP_EDGE = (49.5e-9, 50.5e-9)
STEP_BEFORE = (40e-9, 49.5e-9)
STEP_FINAL = (90e-9, 99.5e-9)
STEP_BAND = 0.02
RISE_MIN = 1e-5

STATE_RESISTANCE = 500.0
EDGE_RESISTANCE = 750.0
EDGE_CHANGE = 250.0
HALF_EDGE = 0.5e-9

HOLD = 1.0
AC_START, AC_STOP, AC_POINTS = 1e5, 1e11, 40
CAPACITANCE_FREQUENCY = 1e6
BIAS = 0.1


StudyError = ngspice_jobs.DeckError


# limits of the specification

def read_limits(path=ngspice_jobs.LIMITS):
    rows = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    figures = {row["figure"]: row for row in rows}
    wanted = ("read.vmtj_500_max_mv", "read.vmtj_1k_min_mv", "read.tp_rise2fall_ns", "read.tp_fall2rise_ns",
              "read.power_mw")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise StudyError(f"{path}: no row for {', '.join(missing)}")
    return {
        "vmtj_max": figures["read.vmtj_500_max_mv"]["max"],
        "vmtj_min": figures["read.vmtj_1k_min_mv"]["min"],
        "delay": min(figures["read.tp_rise2fall_ns"]["max"], figures["read.tp_fall2rise_ns"]["max"]),
        "power": figures["read.power_mw"]["max"],
    }


# wire of the extracted r2v

def wire_values(netlist, nets=tuple(WIRE_NODES)):
    """Wire of each net in fF, summed as python -m arete.parasitics sums it."""
    caps = parasitics.capacitors(netlist, "r2v")
    return {net: parasitics.wire(caps, net) for net in nets}


# editing signoff's cells.spice

subcircuit_span = ngspice_jobs.subcircuit_span


def add_to(cells_text, cell, new_lines):
    """The cells text with the lines placed last in the cell, before its .ends."""
    lines = cells_text.splitlines()
    _, end = subcircuit_span(lines, cell)
    return "\n".join(lines[:end] + list(new_lines) + lines[end:]) + "\n"


def with_wire(cells_text, wires, nodes=WIRE_NODES):
    return ngspice_jobs.with_wire(cells_text, wires, nodes)


def exposed(cells_text, nodes=EXPOSED):
    """r2v_conveyor with its nodes brought out as ports, joined to nets X1_<node> of r2v."""
    lines = cells_text.splitlines()
    start, _ = subcircuit_span(lines, "r2v_conveyor")
    if any(node in lines[start].split()[2:] for node in nodes):
        raise StudyError("r2v_conveyor already has one of the nodes as a port")
    lines[start] += " " + " ".join(nodes)
    outer, outer_end = subcircuit_span(lines, "r2v")
    calls = [index for index in range(outer + 1, outer_end)
             if lines[index].split() and lines[index].split()[0].lower() == "x1"
             and lines[index].split()[-1] == "r2v_conveyor"]
    if len(calls) != 1:
        raise StudyError("r2v has no single instance x1 of r2v_conveyor")
    words = lines[calls[0]].split()
    lines[calls[0]] = " ".join(words[:-1] + [f"X1_{node}" for node in nodes] + words[-1:])
    return "\n".join(lines) + "\n"


def instance(cells_text, cell, name):
    """Words of the instance line of the cell, and its parameters."""
    lines = cells_text.splitlines()
    start, end = subcircuit_span(lines, cell)
    found = [line for line in lines[start + 1:end] if line.split() and line.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise StudyError(f"{cell} has {len(found)} instances {name}")
    words = found[0].split()
    parameters = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise StudyError(f"{name}: {word!r} is not NAME=VALUE")
        parameters[key.lower()] = value
    if len(words) < 6 or not parameters:
        raise StudyError(f"{name}: instance line {found[0]!r} is cut short")
    return words[:6], parameters


def repeated(cells_text, factor, devices=("XM3", "XM6")):
    """Lines for r2v that repeat each device factor - 1 times, on the exposed nodes of the conveyor."""
    if factor != int(factor) or factor < 1:
        raise StudyError(f"a width factor of {factor} is not a whole number of instances")
    result = []
    for device in devices:
        words, parameters = instance(cells_text, "r2v_conveyor", device)
        if float(parameters["w"]) > INSTANCE_WIDTH_MAX:
            raise StudyError(f"{device} is wider than {INSTANCE_WIDTH_MAX:g} um")
        nodes = [node if node in ("MTJ", "VBIAS", "VSS") else f"X1_{node}" for node in words[1:5]]
        for copy in range(1, int(factor)):
            name = f"{words[0]}{chr(ord('A') + copy)}"
            result.append(" ".join([name, *nodes, words[5]] + [f"{key}={value}"
                                                              for key, value in parameters.items()]))
    return result


def resized(cells_text, cell, device, width, fingers):
    """The cells text with the device of the cell at a new width and finger count."""
    words, parameters = instance(cells_text, cell, device)
    if "w" not in parameters or "nf" not in parameters:
        raise StudyError(f"{device} has no w and nf")
    if width > INSTANCE_WIDTH_MAX:
        raise StudyError(f"{device} at {width:g} um is wider than {INSTANCE_WIDTH_MAX:g} um")
    parameters.update(w=f"{width:g}", nf=str(fingers))
    lines = cells_text.splitlines()
    start, end = subcircuit_span(lines, cell)
    for index in range(start + 1, end):
        if lines[index].split() and lines[index].split()[0].upper() == device.upper():
            lines[index] = " ".join(words + [f"{key}={value}" for key, value in parameters.items()])
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Capacitor:
    farads: float = 0.0
    model: str = ""
    width: float = 0.0
    length: float = 0.0
    fingers: int = 0
    instances: int = 1

    def lines(self, node="MTJ"):
        if self.model == "":
            return [f"C31 {node} VSS {self.farads:.4g}"]
        names = ["XM31"] + [f"XM{31 + index}" for index in range(1, self.instances)]
        return [f"{name} VSS {node} VSS VSS {self.model} l={self.length:g} w={self.width:g} nf={self.fingers} m=1"
                for name in names]


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    label: str
    width_factor: int = 1
    capacitor: Capacitor = None
    resize: tuple = ()

    def resized(self, cells_text):
        for device, width, fingers in self.resize:
            cells_text = resized(cells_text, "r2v_conveyor", device, width, fingers)
        return cells_text

    def r2v_cells(self, cells_text, wires):
        text = exposed(with_wire(self.resized(cells_text), wires))
        lines = repeated(cells_text, self.width_factor) if self.width_factor > 1 else []
        if self.capacitor:
            lines += self.capacitor.lines()
        return add_to(text, "r2v", lines) if lines else text

    def conveyor_cells(self, cells_text, wires):
        text = with_wire(self.resized(cells_text), {"mtj": wires["mtj"]}, CONVEYOR_WIRE)
        lines = [line.replace("X1_", "") for line in repeated(text, self.width_factor)] \
            if self.width_factor > 1 else []
        if self.capacitor:
            lines += self.capacitor.lines()
        return add_to(text, "r2v_conveyor", lines) if lines else text

    def m3_instances(self):
        return ["x1.xm3"] + [f"xm3{chr(ord('a') + copy)}" for copy in range(1, self.width_factor)]


# near 1 pF at ff_hot with the gate at 0.1 V, where neither device has a channel
NMOS_CAPACITOR = Capacitor(model=NFET, width=80, length=4, fingers=8, instances=2)
PMOS_CAPACITOR = Capacitor(model=PFET, width=96, length=4, fingers=8, instances=2)
NMOS_CAPACITOR_2P = Capacitor(model=NFET, width=80, length=4, fingers=8, instances=4)

# M25 four times as wide, because the lower NGATE of wider M3 and M6 leaves the start-up pull-down M23 on
START_DETECTOR = (("XM25", 8, 2),)

VARIANTS = (
    Variant("a", "baseline"),
    Variant("b2", "M3 and M6 twice as wide (2 x 100 / 1 um each), M25 8 / 1 um", width_factor=2,
            resize=START_DETECTOR),
    Variant("b4", "M3 and M6 four times as wide (4 x 100 / 1 um each), M25 8 / 1 um", width_factor=4,
            resize=START_DETECTOR),
    Variant("b4m25", "b4 with M25 as drawn (2 / 1 um)", width_factor=4),
    Variant("c0.5", "0.5 pF ideal, MTJ to VSS", capacitor=Capacitor(0.5e-12)),
    Variant("c1", "1 pF ideal, MTJ to VSS", capacitor=Capacitor(1e-12)),
    Variant("c2", "2 pF ideal, MTJ to VSS", capacitor=Capacitor(2e-12)),
    Variant("cn", "nfet_g5v0d10v5 2 x 80 / 4 um, 16 fingers, gate on MTJ", capacitor=NMOS_CAPACITOR),
    Variant("cp", "pfet_g5v0d10v5 2 x 96 / 4 um, 16 fingers, gate on MTJ, n-well on VSS",
            capacitor=PMOS_CAPACITOR),
    Variant("cn2", "nfet_g5v0d10v5 4 x 80 / 4 um, 32 fingers, gate on MTJ", capacitor=NMOS_CAPACITOR_2P),
    Variant("b2cn", "b2 and cn together", width_factor=2, capacitor=NMOS_CAPACITOR, resize=START_DETECTOR),
)
CHECKED = ("a", "b2", "b4", "cn", "b2cn")


# control blocks

def with_steady(deck):
    if len(READ_TRAN.findall(deck)) != 1:
        raise StudyError("the read deck has no single line 'tran 0.2n 350n'")
    return READ_TRAN.sub(lambda match: match.group(0) + "\n" + STEADY.rstrip("\n"), deck, count=1)


def with_control(deck, block):
    if len(CONTROL.findall(deck)) != 1:
        raise StudyError("the deck has no single .control block")
    return CONTROL.sub(lambda _: block, deck, count=1)


def step_control():
    return ("\n".join([
        ".control",
        "tran 0.01n 100n 40n 0.02n",
        "linearize v(mtj) v(xr2v.x1_ngate) v(xr2v.pgate)",
        "set wr_singlescale",
        "wrdata step.txt v(mtj) v(xr2v.x1_ngate) v(xr2v.pgate)",
        "echo step written",
        ".endc"]))


def device_names(variant):
    return [f"@m.xr2v.{name}.msky130_fd_pr__nfet_g5v0d10v5" for name in variant.m3_instances()]


def operating_lines(variant):
    """op figures of M3 (all its instances), and the saturation margins of the clamp pair and cascodes."""
    names = device_names(variant)
    lines = ["op"]
    for quantity in ("gm", "gmbs", "id"):
        lines.append(f"let m3_{quantity} = " + " + ".join(f"{name}[{quantity}]" for name in names))
        lines.append(f"print m3_{quantity}")
    for device in ("xm3", "xm6", "xm19", "xm20"):
        name = f"@m.xr2v.x1.{device}.msky130_fd_pr__nfet_g5v0d10v5"
        lines.append(f"let {device[1:]}_margin = {name}[vds] - {name}[vdsat]")
        lines.append(f"print {device[1:]}_margin")
    lines.append("let m23_id = @m.xr2v.x1.xm23.msky130_fd_pr__nfet_g5v0d10v5[id]")
    lines.append("print m23_id")
    return lines


def held_state(deck, state):
    """The read deck with R_mtj held in one state (STATE 0 for 500 ohm, 1 for 1 kohm)."""
    line = re.compile(r"^Vstate STATE GND pwl\(.*?\)\s*$", re.MULTILINE | re.DOTALL)
    if len(line.findall(deck)) != 1:
        raise StudyError("the read deck has no single 'Vstate STATE GND pwl(...)' source")
    return line.sub(f"Vstate STATE GND {state:g}", deck, count=1)


def ac_control(node):
    lines = [".control",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "set wr_singlescale",
        f"wrdata ac.txt vm({node})",
        "echo ac written",
        ".endc"]
    return "\n".join(lines)


def ac_probe(held, probed):
    """Lines for r2v: the held node tied to VSS by a large capacitor, and a 1 A AC current into the probed one."""
    return [f"Chold {held} VSS {HOLD:g}", f"Iprobe VSS {probed} dc 0 ac 1"]


# measurement

def steady_excursion(figures):
    """Rise of V_mtj at the end of the 500 ohm window over its steady value, and the dip of the 1 kohm one, mV."""
    return (figures["vmtj_500_max_mv"] - figures["vmtj_500_steady_mv"],
            figures["vmtj_1k_steady_mv"] - figures["vmtj_1k_min_mv"])


def sample_summary(results, limits):
    """Worst figures over the samples of one corner, with the sample that gave each and the count past it."""
    if not results:
        raise StudyError("no samples")
    high = max(results, key=lambda name: (results[name]["vmtj_500_max_mv"], name))
    low = min(results, key=lambda name: (results[name]["vmtj_1k_min_mv"], name))
    slow_rise = max(results, key=lambda name: (results[name]["tp_rise2fall_ns"], name))
    slow_fall = max(results, key=lambda name: (results[name]["tp_fall2rise_ns"], name))
    misses = sum(results[name]["mclk_edge_misses"] for name in results)
    return {
        "vmtj_500_max": (results[high]["vmtj_500_max_mv"], high,
                         sum(row["vmtj_500_max_mv"] > limits["vmtj_max"] for row in results.values())),
        "vmtj_1k_min": (results[low]["vmtj_1k_min_mv"], low,
                        sum(row["vmtj_1k_min_mv"] < limits["vmtj_min"] for row in results.values())),
        "tp_rise2fall": (results[slow_rise]["tp_rise2fall_ns"], slow_rise,
                         sum(row["tp_rise2fall_ns"] > limits["delay"] for row in results.values())),
        "tp_fall2rise": (results[slow_fall]["tp_fall2rise_ns"], slow_fall,
                         sum(row["tp_fall2rise_ns"] > limits["delay"] for row in results.values())),
        "misses": misses,
    }


def headroom_holds(figures, limits):
    """The clamp stays inside the specification window in both states and every MCLK edge is there."""
    lowest = min(figures["vmtj_500_min_mv"], figures["vmtj_1k_min_mv"])
    highest = max(figures["vmtj_500_max_mv"], figures["vmtj_1k_max_mv"])
    return lowest >= limits["vmtj_min"] and highest <= limits["vmtj_max"] and figures["mclk_edge_misses"] == 0


def mean_between(rows, column, start, stop):
    chosen = [row[column] for row in rows if start <= row[0] <= stop]
    if not chosen:
        raise StudyError(f"no time point between {start * 1e9:g} and {stop * 1e9:g} ns")
    return sum(chosen) / len(chosen)


def band_crossings(values, final, band):
    """Times the waveform goes from more than band above the final value to more than band below, or back."""
    side, count = 0, 0
    for value in values:
        now = 1 if value > final + band else -1 if value < final - band else 0
        if now and side and now != side:
            count += 1
        side = now or side
    return count


def step_response(rows, column):
    """Step of a node after the R_mtj rise: start and final value, peak past the final value in the
    direction of the step as a percentage of the step, and crossings of a band of 2 % of the step."""
    before = mean_between(rows, column, *STEP_BEFORE)
    final = mean_between(rows, column, *STEP_FINAL)
    after = [row[column] for row in rows if STEP_EDGE[0] <= row[0] <= STEP_FINAL[1]]
    step = final - before
    if step == 0 or len(after) < 10:
        raise StudyError("no step to judge")
    sign = 1 if step > 0 else -1
    overshoot = max(0.0, max(sign * (value - final) for value in after)) / abs(step) * 100
    return {"before": before, "final": final, "overshoot_pct": overshoot,
            "crossings": band_crossings(after, final, STEP_BAND * abs(step))}


def excursion_response(rows, column=1):
    """V_mtj after the R_mtj rise: peak over the final value, largest dip below it after the peak (in % of
    the peak), crossings of a band of 2 % of the peak, and the time after the edge to settle within 1 mV."""
    final = mean_between(rows, column, *STEP_FINAL)
    after = [(row[0], row[column]) for row in rows if STEP_EDGE[0] <= row[0] <= STEP_FINAL[1]]
    if len(after) < 10:
        raise StudyError("no step to judge")
    peak_index = max(range(len(after)), key=lambda index: after[index][1])
    peak = after[peak_index][1] - final
    if peak < RISE_MIN:
        raise StudyError("V_mtj does not rise after the R_mtj rise")
    dip = max(0.0, max(final - value for _, value in after[peak_index:]))
    outside = [moment for moment, value in after if abs(value - final) > 1e-3]
    settle = (outside[-1] - STEP_EDGE[1]) if outside else 0.0
    return {"peak_mv": peak * 1e3, "dip_pct": dip / peak * 100,
            "crossings": band_crossings([value for _, value in after[peak_index:]], final, STEP_BAND * peak),
            "settle_ns": max(settle, 0.0) * 1e9}


def corner_frequency(rows):
    """Frequency at which |Z| first falls to 1/sqrt(2) of its value at the lowest frequency, interpolated
    on log scales, with that low-frequency value."""
    if len(rows) < 3:
        raise StudyError("too few AC points")
    if any(row[0] <= 0 or row[1] <= 0 for row in rows):
        raise StudyError("AC point with a frequency or magnitude that is not positive")
    reference = rows[0][1]
    target = reference / math.sqrt(2)
    for (f0, z0), (f1, z1) in zip(rows, rows[1:]):
        if z0 >= target > z1:
            fraction = (math.log(z0) - math.log(target)) / (math.log(z0) - math.log(z1))
            return math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0))), reference
    raise StudyError(f"|Z| never falls 3 dB below {reference:.4g} ohm up to {rows[-1][0]:.3g} Hz")


# calculation

def follower_excursion(current, conductance, resistance=EDGE_RESISTANCE, change=EDGE_CHANGE):
    """Rise of a source follower's output with its gate held, V = I dR / (1 + g R), in V."""
    if current <= 0 or conductance <= 0:
        raise StudyError("the follower needs a current and a conductance above zero")
    return current * change / (1 + conductance * resistance)


def ramp_lag(tau, moment=HALF_EDGE):
    """Fraction of a ramp that a first-order lag passes at the moment, (t - tau (1 - exp(-t / tau))) / t."""
    if tau < 0 or moment <= 0:
        raise StudyError("the lag needs a time constant of at least zero and a moment after the start")
    if tau == 0:
        return 1.0
    return (moment - tau * (1 - math.exp(-moment / tau))) / moment


def node_resistance(conductance, resistance=EDGE_RESISTANCE):
    return 1 / (1 / resistance + conductance)


# area by the rules

def row_area(fingers, finger_width, length, rows=1, well=False):
    """Rows of fingers with two dummies each (pitch L + 0.29 um, finger width plus 0.9 um), and the same with
    a ring of tap around them, and for a well of their own its enclosure, in um2."""
    if fingers < 1 or finger_width <= 0 or length <= 0 or rows < 1:
        raise StudyError("a row needs fingers of some width and length")
    per_row = math.ceil(fingers / rows)
    width = (per_row + 2) * (length + COLUMN) + COLUMN
    height = rows * (finger_width + END_CAPS)
    grow = 2 * RING + (2 * WELL_ENCLOSURE if well else 0)
    return width * height, (width + grow) * (height + grow)


def added_area(variant):
    """Area of the devices that a variant adds, without and with their ring, or None for an ideal capacitor."""
    parts = []
    if variant.width_factor > 1:
        parts.append(row_area(16 * 2 * (variant.width_factor - 1), 6.25, 1.0, rows=2 * (variant.width_factor - 1)))
    if variant.capacitor and variant.capacitor.model:
        cap = variant.capacitor
        fingers = cap.fingers * cap.instances
        parts.append(row_area(fingers, cap.width / cap.fingers, cap.length, rows=2, well=cap.model == PFET))
    if variant.capacitor and not variant.capacitor.model:
        return None
    return (sum(part[0] for part in parts), sum(part[1] for part in parts)) if parts else (0.0, 0.0)


# decks and runs

def signoff_decks(name, arguments, jobs=PROCESSES):
    """signoff's decks of a bench, from ``signoff sim`` on the schematic, in build/study/margins_clamp/decks/."""
    out = OUTPUT / "decks" / name
    command = ["signoff", "sim", "signoff/r2v.toml", *arguments, "--schematic", "-j", str(jobs), "--out", str(out)]
    started = time.monotonic()
    completed = subprocess.run(command, cwd=ngspice_jobs.REPOSITORY, capture_output=True, text=True)
    # signoff exits non-zero when a row is missed, which the baseline does, so the decks decide
    (OUTPUT / "decks" / f"{name}.out").write_text(completed.stdout + completed.stderr)
    if not (out / "spec").is_dir():
        raise StudyError(f"signoff sim {' '.join(arguments)} wrote no runs:\n{completed.stderr[-2000:]}")
    return out / "spec", time.monotonic() - started


def deck_pair(runs, name):
    folder = pathlib.Path(runs) / name
    deck_path, cells_path = folder / "run.sp", folder / "cells.spice"
    if not deck_path.is_file() or not cells_path.is_file():
        raise StudyError(f"{folder} has no run.sp and cells.spice")
    deck = deck_path.read_text()
    if deck.count(".include cells.spice") != 1:
        raise StudyError(f"{deck_path} does not include cells.spice once")
    return deck, cells_path.read_text()


def place(deck, cells_text, key):
    """The deck with its cells written to build/study/margins_clamp/cells/KEY.spice and included from there."""
    path = OUTPUT / "cells" / f"{key}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cells_text)
    return deck.replace(".include cells.spice", f".include {path}")


def read_figures(log, where, names=READ_FIGURES):
    found = ngspice_jobs.values(log, names, where)
    for name, value in found.items():
        if not math.isfinite(value):
            raise ngspice_jobs.SimulationError(f"{where}: {name} = {value}")
    return found


def rows_of(path, columns):
    if not pathlib.Path(path).is_file():
        raise StudyError(f"{path} was not written")
    return ngspice_jobs.table_file(path, columns)


def sample_names(corner):
    return [f"{corner}_sample_{seed}" for seed in range(1, SAMPLES + 1)]


def build_decks(sources, variants, wires):
    decks, kinds = {}, {}

    def add(key, deck, kind):
        decks[key], kinds[key] = deck, kind

    hot, cold, low = sources["read_hot"], sources["read_cold"], sources["read_low"]
    for variant in variants:
        for corner in HOT:
            for name in [corner] + sample_names(corner):
                deck, cells = deck_pair(hot / "read", name)
                add(f"{variant.name}__{name}", place(with_steady(deck), variant.r2v_cells(cells, wires),
                                                     f"{variant.name}__{name}"), "read")
        deck, cells = deck_pair(cold / "read", COLD)
        add(f"{variant.name}__{COLD}", place(with_steady(deck), variant.r2v_cells(cells, wires),
                                             f"{variant.name}__{COLD}"), "read")
        low_name = f"{COLD}_vdd_{LOW_SUPPLY:g}"
        deck, cells = deck_pair(low / "read", low_name)
        add(f"{variant.name}__{low_name}", place(with_steady(deck), variant.r2v_cells(cells, wires),
                                                 f"{variant.name}__{low_name}"), "read")

        deck, cells = deck_pair(hot / "read", "ff_hot")
        cells = variant.r2v_cells(cells, wires)
        add(f"{variant.name}__step", place(with_control(deck, step_control()), cells, f"{variant.name}__step"),
            "step")
        for node, held, probed, probe_vector in (("pgate", "X1_NGATE", "PGATE", "xr2v.pgate"),
                                                 ("ngate", "PGATE", "X1_NGATE", "xr2v.x1_ngate")):
            probe = add_to(cells, "r2v", ac_probe(held, probed))
            key = f"{variant.name}__ac_{node}"
            add(key, place(with_control(deck, ac_control(probe_vector)), probe, key), "ac")
        for corner, runs in (("ff_hot", hot), (COLD, cold), (f"{COLD}_vdd_{LOW_SUPPLY:g}", low)):
            deck, cells = deck_pair(runs / "read", corner)
            block = "\n".join([".control"] + operating_lines(variant) + [".endc"])
            for state, label in ((0, "500"), (1, "1k")):
                key = f"{variant.name}__op_{corner}_{label}"
                add(key, place(with_control(held_state(deck, state), block), variant.r2v_cells(cells, wires), key),
                    "op")
    return decks, kinds


def check_decks(sources, variants, wires, corners):
    decks, kinds = {}, {}
    for variant in variants:
        for corner in corners:
            deck, cells = deck_pair(sources["startup"] / "conveyor_startup", corner)
            key = f"{variant.name}__startup_{corner}"
            decks[key], kinds[key] = place(deck, variant.conveyor_cells(cells, wires), key), "startup"
            deck, cells = deck_pair(sources["supply"] / "supply", corner)
            key = f"{variant.name}__supply_{corner}"
            decks[key], kinds[key] = place(deck, variant.r2v_cells(cells, wires), key), "supply"
    return decks, kinds


def capacitance_deck(header, capacitor):
    """A deck of the capacitor alone, gate at V_bias, whose AC current at 1 MHz gives its capacitance."""
    lines = [header.rstrip("\n"), f"Vgate MTJ 0 dc {BIAS:g} ac 1", "VVSS VSS 0 0", *capacitor.lines(),
             ".control", f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
             f"let capacitance_ff = -imag(i(vgate)) / (2 * pi * {CAPACITANCE_FREQUENCY:g}) * 1e15",
             "print capacitance_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_header(deck):
    """The lines of a signoff deck before its cells are included: corner, models, seed and temperature."""
    head, found, _ = deck.partition(".include cells.spice")
    if not found:
        raise StudyError("the deck does not include cells.spice")
    return head


# report

def relative(path):
    """The path from its build folder on, so that no machine path goes into the report."""
    parts = pathlib.Path(path).parts
    return str(pathlib.Path(*parts[len(parts) - 1 - parts[::-1].index("build"):])) if "build" in parts \
        else pathlib.Path(path).name


def fmt(value, digits=2):
    return f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/margins_clamp.py")
    parser.add_argument("--extracted", default="build/extracted/r2v.spice",
                        help="extracted r2v whose wire on N1 to N4 and MTJ is added to the schematic decks")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    limits = read_limits()
    wires = wire_values(arguments.extracted)
    variants = {variant.name: variant for variant in VARIANTS}

    sources, deck_seconds = {}, 0.0
    for name, bench in (("read_hot", ["read", "--corner", ",".join(HOT), "--samples", str(SAMPLES)]),
                        ("read_cold", ["read", "--corner", COLD, "--samples", "0"]),
                        ("read_low", ["read", "--corner", COLD, "--samples", "0", "--at", f"vdd={LOW_SUPPLY:g}"]),
                        ("startup", ["conveyor_startup"]),
                        ("supply", ["supply"])):
        sources[name], seconds = signoff_decks(name, bench)
        deck_seconds += seconds
    corners = [name for name, *_ in ngspice_jobs.corners()]

    # signoff's own baseline figure against a rerun of its deck here, without the added wire
    deck, cells = deck_pair(sources["read_hot"] / "read", "ff_hot")
    own = ngspice_jobs.values((sources["read_hot"] / "read" / "ff_hot" / "run.log").read_text(errors="replace"),
                              READ_FIGURES[:8], "signoff's ff_hot run")
    decks, kinds = build_decks(sources, VARIANTS, wires)
    decks["rerun__ff_hot"], kinds["rerun__ff_hot"] = place(deck, cells, "rerun__ff_hot"), "rerun"
    more, more_kinds = check_decks(sources, [variants[name] for name in CHECKED], wires, corners)
    decks.update(more)
    kinds.update(more_kinds)
    for corner in (*HOT, COLD):
        corner_header = model_header(deck_pair(sources["read_hot" if corner in HOT else "read_cold"] / "read",
                                               corner)[0])
        for variant in VARIANTS:
            if variant.capacitor and variant.capacitor.model:
                decks[f"{variant.name}__capacitance_{corner}"] = capacitance_deck(corner_header, variant.capacitor)
                kinds[f"{variant.name}__capacitance_{corner}"] = "capacitance"

    run_started = time.monotonic()
    logs = ngspice_jobs.run_decks(decks, GROUP, processes=PROCESSES)
    run_seconds = time.monotonic() - run_started

    lines = report_lines(logs, kinds, variants, wires, limits, own, arguments, corners)
    lines.append("")
    lines.append(f"Runs: {len(decks)} ngspice runs in {run_seconds:.0f} s, {PROCESSES} at once, one thread each; "
                 f"signoff sim wrote the decks (and ran its own baseline) in {deck_seconds:.0f} s; "
                 f"{time.monotonic() - started:.0f} s in all.")
    text = "\n".join(lines) + "\n"
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    ngspice_jobs.write_report(GROUP, lines)
    return 0


def report_lines(logs, kinds, variants, wires, limits, own, arguments, corners):
    figures = {key: read_figures(log, key) for key, log in logs.items() if kinds[key] == "read"}
    lines = ["Generated by study/margins_clamp.py; do not edit.", ngspice_jobs.model_check(), ""]
    lines.append("Decks: signoff sim signoff/r2v.toml read --schematic (ff_hot and ss_hot with 20 samples, "
                 "ss_cold, and ss_cold with --at vdd=2.9), conveyor_startup --schematic and supply --schematic, "
                 "every corner, each with -j 2; every variant edits their cells.spice and keeps the seeds.")
    lines.append("Wire added to every deck as capacitors to VSS, summed as python -m arete.parasitics sums it on "
                 f"the extracted r2v ({relative(arguments.extracted)} of a CI build of main): "
                 + ", ".join(f"{net} {value:.3f} fF" for net, value in wires.items()) + ".")
    rerun = ngspice_jobs.values(logs["rerun__ff_hot"], READ_FIGURES[:8], "rerun")
    worst_gap = max(abs(rerun[name] - own[name]) for name in own)
    lines.append(f"signoff's ff_hot deck rerun here without the added wire: largest difference from signoff's own "
                 f"figures {worst_gap:.2e} (vmtj_500_max {rerun['vmtj_500_max_mv']:.3f} against "
                 f"{own['vmtj_500_max_mv']:.3f} mV).")
    lines.append("")
    lines.append("Candidates (V_mtj in mV, delays in ns, power in mW, area in um2 of the added device rows "
                 "without / with their ring):")
    for variant in variants.values():
        area = added_area(variant)
        area_text = "ideal" if area is None else f"{area[0]:.0f} / {area[1]:.0f}"
        lines.append(f"  {variant.name}: {variant.label}; area {area_text}")
    lines.append("")

    lines.append("Nominal: steady V_mtj before the R_mtj rise, window-end excursion over it (highest V_mtj of the "
                 "500 ohm window less the steady value), and the same for the 1 kohm dip:")
    for variant in variants.values():
        parts = []
        for corner in ("ff_hot", COLD):
            row = figures[f"{variant.name}__{corner}"]
            rise, dip = steady_excursion(row)
            parts.append(f"{corner} steady {fmt(row['vmtj_500_steady_mv'])}, max {fmt(row['vmtj_500_max_mv'])}, "
                         f"excursion {fmt(rise)}, 1 kohm steady {fmt(row['vmtj_1k_steady_mv'])} "
                         f"dip {fmt(dip)}")
        power = figures[f"{variant.name}__ff_hot"]["power_mw"]
        lines.append(f"  {variant.name}: " + "; ".join(parts) + f"; power at ff_hot {power:.3f}")
    lines.append("")

    lines.append(f"Samples 1 to {SAMPLES} (worst value, its sample, samples past the limit; limits "
                 f"{limits['vmtj_max']:g} mV, {limits['vmtj_min']:g} mV, {limits['delay']:g} ns):")
    for variant in variants.values():
        for corner in HOT:
            results = {name: figures[f"{variant.name}__{name}"] for name in sample_names(corner)}
            summary = sample_summary(results, limits)
            text = ", ".join(f"{key} {fmt(value[0], 3)} ({value[1].split('_')[-1]}, {value[2]} past)"
                             for key, value in summary.items() if key != "misses")
            steady = [row["vmtj_500_steady_mv"] for row in results.values()]
            rises = [steady_excursion(row)[0] for row in results.values()]
            lines.append(f"  {variant.name} {corner}: {text}; edge misses {summary['misses']:g}; steady V_mtj "
                         f"{min(steady):.2f} to {max(steady):.2f}, highest V_mtj less steady {min(rises):.2f} to "
                         f"{max(rises):.2f}")
    lines.append("")

    low_name = f"{COLD}_vdd_{LOW_SUPPLY:g}"
    lines.append(f"Headroom, ss_cold deck at {LOW_SUPPLY:g} V (V_mtj 500 ohm / 1 kohm lowest to highest, "
                 f"edge misses, verdict):")
    for variant in variants.values():
        row = figures[f"{variant.name}__{low_name}"]
        verdict = "holds" if headroom_holds(row, limits) else "fails"
        lines.append(f"  {variant.name}: {fmt(row['vmtj_500_min_mv'])} to {fmt(row['vmtj_500_max_mv'])} / "
                     f"{fmt(row['vmtj_1k_min_mv'])} to {fmt(row['vmtj_1k_max_mv'])}, "
                     f"misses {row['mclk_edge_misses']:g}, {verdict}")
    lines.append("")

    lines.append("Operating point (M3 summed over its instances) at ff_hot, 500 ohm; smallest saturation margin "
                 "vds - vdsat in V of M3, M6, M19 and M20 over both states, and the largest current of the start-up "
                 "pull-down M23, at ff_hot, ss_cold and ss_cold at 2.9 V:")
    operating = {}
    names = ("m3_gm", "m3_gmbs", "m3_id", "m3_margin", "m6_margin", "m19_margin", "m20_margin", "m23_id")
    for variant in variants.values():
        parts = []
        for corner in ("ff_hot", COLD, low_name):
            found = [ngspice_jobs.values(logs[f"{variant.name}__op_{corner}_{state}"], names, variant.name)
                     for state in ("500", "1k")]
            if corner == "ff_hot":
                operating[variant.name] = found[0]
            margins = ", ".join(f"{device} {min(row[f'{device}_margin'] for row in found):.3f}"
                                for device in ("m3", "m6", "m19", "m20"))
            parts.append(f"{corner}: {margins}, M23 {max(row['m23_id'] for row in found) * 1e6:.3f} uA")
        row = operating[variant.name]
        lines.append(f"  {variant.name}: gm {row['m3_gm'] * 1e3:.3f} mS, gmbs {row['m3_gmbs'] * 1e3:.3f} mS, "
                     f"id {row['m3_id'] * 1e6:.1f} uA; " + "; ".join(parts))
    lines.append("")

    lines.append("Poles at ff_hot, from AC runs with the other node held by 1 F and 1 A AC into the node "
                 "(low-frequency |Z|, 3 dB frequency, time constant):")
    for variant in variants.values():
        parts = []
        for node in ("pgate", "ngate"):
            key = f"{variant.name}__ac_{node}"
            frequency, resistance = corner_frequency(rows_of(OUTPUT / key / "ac.txt", 2))
            parts.append(f"{node.upper()} {resistance:.0f} ohm, {frequency / 1e6:.0f} MHz, "
                         f"{1 / (2 * math.pi * frequency) * 1e12:.0f} ps")
        lines.append(f"  {variant.name}: " + "; ".join(parts))
    lines.append("")

    lines.append("Step run at ff_hot (R_mtj 500 to 1000 ohm at 49.5 to 50.5 ns): V_mtj peak over its final "
                 "value, dip below it after the peak in % of the peak, crossings of a 2 % band, settling to 1 mV; "
                 "NGATE and PGATE step, overshoot past the final value in % of the step, band crossings:")
    for variant in variants.values():
        rows = rows_of(OUTPUT / f"{variant.name}__step" / "step.txt", 4)
        mtj = excursion_response(rows, 1)
        ngate = step_response(rows, 2)
        pgate = step_response(rows, 3)
        lines.append(f"  {variant.name}: V_mtj peak {mtj['peak_mv']:.2f} mV, dip {mtj['dip_pct']:.1f} %, "
                     f"crossings {mtj['crossings']}, settles in {mtj['settle_ns']:.2f} ns; NGATE "
                     f"{(ngate['final'] - ngate['before']) * 1e3:+.1f} mV, overshoot {ngate['overshoot_pct']:.1f} %, "
                     f"crossings {ngate['crossings']}; PGATE {(pgate['final'] - pgate['before']) * 1e3:+.1f} mV, "
                     f"overshoot {pgate['overshoot_pct']:.1f} %, crossings {pgate['crossings']}")
    lines.append("")

    lines.append("Capacitance of the capacitor devices, gate at 0.1 V, AC at 1 MHz (fF):")
    capacitance = {}
    for variant in variants.values():
        if variant.capacitor and variant.capacitor.model:
            found = {corner: ngspice_jobs.values(logs[f"{variant.name}__capacitance_{corner}"],
                                                 ("capacitance_ff",), variant.name)["capacitance_ff"]
                     for corner in (*HOT, COLD)}
            capacitance[variant.name] = found["ff_hot"] * 1e-15
            lines.append(f"  {variant.name}: " + ", ".join(f"{corner} {value:.0f}" for corner, value in found.items()))
    lines.append("")

    lines.append("Calculation at ff_hot against the simulated window-end excursion (follower: I dR / (1 + g R) "
                 "with g = gm + gmbs of M3, I its drain current, dR 250 ohm, R 750 ohm; capacitor: the follower "
                 "figure times the first-order lag of a ramp at 0.5 ns, tau = C (R || 1/g)):")
    for variant in variants.values():
        row = operating[variant.name]
        conductance = row["m3_gm"] + row["m3_gmbs"]
        follower = follower_excursion(row["m3_id"], conductance) * 1e3
        gm_only = follower_excursion(row["m3_id"], row["m3_gm"]) * 1e3
        farads = 0.0
        if variant.capacitor:
            farads = capacitance.get(variant.name, variant.capacitor.farads)
        tau = farads * node_resistance(conductance)
        calculated = follower * ramp_lag(tau)
        simulated = steady_excursion(figures[f"{variant.name}__ff_hot"])[0]
        lines.append(f"  {variant.name}: calculated {calculated:.2f} mV (follower {follower:.2f} mV, with gm alone "
                     f"{gm_only:.2f} mV; tau {tau * 1e12:.0f} ps, lag {ramp_lag(tau):.3f}), simulated "
                     f"{simulated:.2f} mV, {(calculated / simulated - 1) * 100:+.1f} %")
    lines.append("")

    lines.append("Start-up (conveyor_startup bench, settle in us, final V_mtj lowest and highest in mV) and supply "
                 "step (supply bench, largest edge shift in ns, edge misses), every corner:")
    for key in sorted({key.split("__")[0] for key in logs if kinds[key] == "startup"}, key=list(variants).index):
        startup = {corner: ngspice_jobs.values(logs[f"{key}__startup_{corner}"], STARTUP_FIGURES, corner)
                   for corner in corners}
        supply = {corner: ngspice_jobs.values(logs[f"{key}__supply_{corner}"], SUPPLY_FIGURES, corner)
                  for corner in corners}
        slow = max(startup, key=lambda corner: startup[corner]["startup_settle_us"])
        shift = max(supply, key=lambda corner: supply[corner]["edge_shift_ns"])
        lines.append(f"  {key}: settle {startup[slow]['startup_settle_us']:.3f} us at most ({slow}), final V_mtj "
                     f"{min(row['startup_vmtj_min_mv'] for row in startup.values()):.2f} to "
                     f"{max(row['startup_vmtj_max_mv'] for row in startup.values()):.2f}; edge shift "
                     f"{supply[shift]['edge_shift_ns']:.3f} ns at most ({shift}), edge misses "
                     f"{sum(row['mclk_edge_misses'] for row in supply.values()):g}")
    lines.append("")
    lines.append("Not run: a local loop around M3 (candidate d). A flipped follower or a super source follower "
                 "holds the current of M3 and sends the change of I_mtj through a shunt device at MTJ, so the "
                 "current that M1 mirrors to the comparator is no longer I_mtj. An amplifier that drives the gate "
                 "of M3 from V_mtj less VBIAS keeps that current equal to I_mtj, but it parts the gates of M3 and "
                 "M6, so its own offset sets the clamp, and it must settle well inside the 0.5 ns half edge. "
                 "None that keeps the measured current equal to I_mtj was found.")
    lines.append("Not counted in the areas: M25 at 8 / 1 um in 2 fingers in place of 2 / 1 um in 1 finger "
                 "(b2, b4, b2cn). The device capacitors are modelled without the resistance of the substrate or "
                 "well under their gates.")
    return lines


if __name__ == "__main__":
    sys.exit(main())
