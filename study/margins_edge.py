#!/usr/bin/env python3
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
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import ngspice_jobs  # noqa: E402
from r2v_read import MeasurementError, crossings, value_at  # noqa: E402
from arete import devices, parasitics, rules  # noqa: E402

GROUP = "margins_edge"
OUTPUT = ngspice_jobs.BUILD / GROUP
REPORT = HERE / "margins_edge" / "report.txt"
CONFIG = "signoff/r2v.toml"
PROCESSES = 2

# the model check stays on, so that a size the kit's models refuse stops its run
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# signoff's read decks on the schematic, by folder, with the options of signoff sim
DECK_SETS = {
    "hot": ("--corner", "ss_hot,ff_hot", "--samples", "20"),
    "corners": ("--samples", "0"),
    "low": ("--corner", "ss_cold", "--at", "vdd=2.9", "--samples", "0"),
    "others": ("--corner", "tt,ss_cold,ff_cold,sf_cold,fs_cold", "--samples", "20"),
}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_cold")
HOT = ("ss_hot", "ff_hot")
OTHERS = ("tt", "ss_cold", "ff_cold", "sf_cold", "fs_cold")
SAMPLES = range(1, 21)
LOW = "ss_cold_vdd_2.9"

WIRE_NETS = ngspice_jobs.WIRE_NETS
STUDY_NETS = ("n1", "x3_n2", "x3_n3", "x3_n4", "mtj")
BUDGET_NETS = ("n1", "x3_n2", "x3_n3", "x3_n4")
BUDGET = 15.0
INSTANCES = {"r2v_conveyor": "x1", "r2v_comparator": "x2", "r2v_buffer": "x3"}

FIGURES = ("vmtj_500_min_mv", "vmtj_500_max_mv", "vmtj_1k_min_mv", "vmtj_1k_max_mv", "mclk_rise_ns",
           "mclk_fall_ns", "tp_rise2fall_ns", "tp_fall2rise_ns", "power_mw", "mclk_edge_misses")
COPY = f"@m.xr2v.x2.xm7.m{devices.MODELS['p']}[id]"
PROBES = ("v(xr2v.n1)", "v(xr2v.x3.n2)", "v(state)", "v(vdd)", "v(xr2v.x2.p7)", "v(xr2v.x2.n9)", "v(xr2v.x2.n15)",
          COPY)
WAVEFORMS = "edge.txt"
TOGGLES = 6
STATE_EDGE = 1e-9
DEPARTURE = 0.05
LEVELS = 6
DELAY_TARGET = 9.0
THRESHOLD_CURRENT = 0.1 * (1 / 500 + 1 / 1000) / 2
HALF_SCALE = 0.5

COLUMN = rules.DIFF_WIDTH.um
ROW_END = 0.9
ROW_DUMMIES = 2
KINDS = {model: kind for kind, model in devices.MODELS.items()}


DeckError = ngspice_jobs.DeckError



def spec_limit(figure, path=None):
    """The single bound that the specification's rows give a figure."""
    path = path or ngspice_jobs.LIMITS
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"cannot read the rows of {path}: {error}") from None
    bounds = {row.get("max", row.get("min")) for row in rows if row.get("figure") == figure}
    if len(bounds) != 1 or None in bounds:
        raise DeckError(f"{path}: {len(bounds)} bounds for {figure}")
    return float(bounds.pop())


# cells file

@dataclasses.dataclass
class Transistor:
    name: str
    nodes: list
    model: str
    parameters: dict

    @property
    def kind(self):
        if self.model.lower() not in KINDS:
            raise DeckError(f"{self.name}: {self.model} is not a thick-oxide transistor")
        return KINDS[self.model.lower()]

    def size(self, key):
        if key not in self.parameters:
            raise DeckError(f"{self.name} has no {key}=")
        try:
            value = float(self.parameters[key])
        except ValueError:
            raise DeckError(f"{self.name}: {key}={self.parameters[key]} is not a number") from None
        if not value > 0 or not math.isfinite(value):
            raise DeckError(f"{self.name}: {key}={self.parameters[key]}")
        return value

    def junction(self, key):
        """A junction area or perimeter, which may be zero at the end of a row."""
        try:
            value = float(self.parameters[key])
        except ValueError:
            raise DeckError(f"{self.name}: {key}={self.parameters[key]} is not a number") from None
        if not value >= 0 or not math.isfinite(value):
            raise DeckError(f"{self.name}: {key}={self.parameters[key]}")
        return value

    def line(self):
        return " ".join([self.name, *self.nodes, self.model]
                        + [f"{key}={value}" for key, value in self.parameters.items()])


def is_transistor(line):
    words = line.split()
    return len(words) > 5 and words[0][:1] in "Xx" and words[5].lower() in KINDS


def parse_transistor(line):
    words = line.split()
    if not is_transistor(line):
        raise DeckError(f"{line.strip()!r} is not a thick-oxide transistor")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DeckError(f"{words[0]}: {word!r} is not KEY=VALUE")
        parameters[key.lower()] = value
    return Transistor(words[0], words[1:5], words[5], parameters)


subcircuit_span = ngspice_jobs.subcircuit_span
nets_of = ngspice_jobs.nets_of


def transistors(text, subcircuit):
    lines = text.splitlines()
    start, end = subcircuit_span(lines, subcircuit)
    return [parse_transistor(line) for line in lines[start + 1:end] if is_transistor(line)]


def with_lines(text, subcircuit, added):
    """The cells text with lines added at the end of a subcircuit, under names it does not use yet."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines, subcircuit)
    taken = {line.split()[0].upper() for line in lines[start + 1:end] if line.split()}
    for line in added:
        name = line.split()[0].upper()
        if name in taken:
            raise DeckError(f"{subcircuit} has {line.split()[0]} already")
        taken.add(name)
    return "\n".join(lines[:end] + list(added) + lines[end:]) + "\n"


with_wire = ngspice_jobs.with_wire


def junctions(width, fingers):
    """Drain and source areas and perimeters by the formula of the schematic's device symbols."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drains * finger * COLUMN, "as": sources * finger * COLUMN,
            "pd": 2 * drains * (finger + COLUMN), "ps": 2 * sources * (finger + COLUMN)}


def with_junctions(text):
    """Every transistor with the junction areas of its symbol, which the netlister leaves out."""
    lines = text.splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if not is_transistor(line):
            continue
        device = parse_transistor(line)
        if any(key in device.parameters for key in ("ad", "as", "pd", "ps")):
            raise DeckError(f"{device.name} has junction areas already")
        for key, value in junctions(device.size("w"), round(device.size("nf"))).items():
            device.parameters[key] = f"{value:.6g}"
        lines[index] = device.line()
        changed += 1
    if not changed:
        raise DeckError("no transistor in the cells file")
    return "\n".join(lines) + "\n"


def check_size(name, width, length, fingers):
    if length < rules.GATE_LENGTH_MIN.um - 1e-9 or width / fingers < devices.FINGER_WIDTH_MIN_UM - 1e-9 \
            or width > devices.INSTANCE_WIDTH_MAX_UM + 1e-9:
        raise DeckError(f"{name}: W={width:g} L={length:g} nf={fingers} breaks the device rules")


def resized(text, subcircuit, name, sizes):
    """The cells text with one transistor at new sizes (keys w, l, nf)."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines, subcircuit)
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [name]]
    if len(found) != 1:
        raise DeckError(f"{len(found)} devices {name} in {subcircuit}")
    device = parse_transistor(lines[found[0]])
    for key, value in sizes.items():
        if key not in ("w", "l", "nf"):
            raise DeckError(f"{name}: {key} is not a size")
        device.size(key)
        if not value > 0:
            raise DeckError(f"{name}: {key} = {value!r}")
        device.parameters[key] = f"{value:g}"
    check_size(name, device.size("w"), device.size("l"), round(device.size("nf")))
    lines[found[0]] = device.line()
    return "\n".join(lines) + "\n"


# read deck

def replaced_once(text, pattern, replacement, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"the read deck has {len(found)} {what}")
    return re.sub(pattern, lambda _: replacement, text, count=1, flags=re.MULTILINE)


def with_cells(deck, path):
    return replaced_once(deck, r"^\.include cells\.spice\s*$", f".include {path}", "lines '.include cells.spice'")


def with_threshold_current(deck, amps):
    if not amps > 0:
        raise DeckError(f"I_th of {amps!r} A")
    return replaced_once(deck, r"^Ith VDD ITH \S+\s*$", f"Ith VDD ITH {amps * 1e6:.6g}u", "I_th sources")


def with_waveforms(deck):
    """The read deck that also keeps the current of M7 and writes the PROBES to edge.txt after its own figures."""
    deck = replaced_once(deck, r"^\.control\s*$", f".control\nsave all {COPY}", ".control lines")
    lines = ["set wr_singlescale", f"wrdata {WAVEFORMS} {' '.join(PROBES)}", ".endc"]
    return replaced_once(deck, r"^\.endc\s*$", "\n".join(lines), ".endc lines")


def bench_part(deck):
    """The deck up to its cells include, and from the .endc of its control block on."""
    include = re.search(r"^\.include cells\.spice\s*$", deck, flags=re.MULTILINE)
    end = re.search(r"^\.endc\s*$", deck, flags=re.MULTILINE)
    if not include or not end or end.start() < include.end():
        raise DeckError("the read deck has no cells include ahead of its control block")
    return deck[:include.end()], deck[end.start():]


def threshold_deck(deck, vdd):
    """The buffer alone with N1 swept, under the read deck's models, corner and cells."""
    head, tail = bench_part(deck)
    lines = ["Vdd VDD GND {vdd}", "Vprobe PROBE GND 0", "xprobe VDD GND PROBE PROBE_OUT r2v_buffer",
             ".control", f"dc vprobe 0 {vdd:g} 0.001", f"meas dc threshold when v(xprobe.n2)={vdd / 2:g}",
             'echo "threshold = $&threshold"']
    return head + "\n" + "\n".join(lines) + "\n" + tail


def capacitance_terms(text, node):
    """ngspice expressions of the self-capacitance of every transistor terminal on a node of the comparator
    or the buffer, by device; a device with all four terminals on the node holds no charge against it."""
    terms = {}
    for subcircuit in ("r2v_comparator", "r2v_buffer"):
        for device in transistors(text, subcircuit):
            if len(set(device.nodes)) == 1:
                continue
            vector = f"@m.xr2v.{INSTANCES[subcircuit]}.{device.name.lower()}.m{device.model.lower()}"
            drain, gate, source = device.nodes[:3]
            parts = []
            if drain == node:
                parts += [f"{vector}[cdd]", f"{vector}[cgdo]", f"{vector}[capbd]"]
            if gate == node:
                parts += [f"{vector}[cgg]", f"{vector}[cgso]", f"{vector}[cgdo]", f"{vector}[cgbo]"]
            if source == node:
                parts += [f"{vector}[css]", f"{vector}[cgso]", f"{vector}[capbs]"]
            if parts:
                terms[device.name] = " + ".join(parts)
    if not terms:
        raise DeckError(f"no transistor on {node}")
    return terms


def operating_deck(deck, cells_text, state, levels):
    """Operating points with R_mtj held in one state (0 is 500 ohm) and N1 held at each level in turn:
    the device capacitances on N1, P7 and N9, and the mirror currents."""
    head, tail = bench_part(deck)
    body = replaced_once(deck[len(head):len(deck) - len(tail)], r"^Vstate STATE GND pwl\(.*\)\s*$",
                         f"Vstate STATE GND dc {state}", "STATE sources")
    body = body[:body.index(".control")]
    vector = "@m.xr2v.x2.{}.m{}[id]"
    copy = vector.format("xm7", devices.MODELS["p"])
    sink = vector.format("xm9", devices.MODELS["n"])
    lines = [".control"]
    for index, level in enumerate(levels):
        lines += [f"alter v.xr2v.vhold dc = {level:.6g}", "op"]
        for node in ("N1", "P7", "N9"):
            lines += [f"let value = {' + '.join(capacitance_terms(cells_text, node).values())}",
                      f'echo "c{node.lower()}_{index} = $&value"']
        lines += [
                  f"let value = abs({copy})", f'echo "icopy_{index} = $&value"',
                  f"let value = abs({sink})", f'echo "isink_{index} = $&value"']
    return head + body + "\n".join(lines) + "\n" + tail


def held_cells(text):
    return with_lines(text, "r2v", ["Vhold N1 VSS dc 0"])


# extracted netlist

def flat_net(cells_text, subcircuit, net):
    """The net of r2v that a net of one of its cells is, named as Magic names it (x2_p7, n1, ...)."""
    if subcircuit == "r2v":
        return net.lower()
    lines = cells_text.splitlines()
    start, _ = subcircuit_span(lines, subcircuit)
    ports = lines[start].split()[2:]
    if net not in ports:
        return f"{INSTANCES[subcircuit]}_{net}".lower()
    top, end = subcircuit_span(lines, "r2v")
    calls = [line.split() for line in lines[top + 1:end]
             if line.split()[:1] == [INSTANCES[subcircuit]] and line.split()[-1] == subcircuit]
    if len(calls) != 1 or len(calls[0]) != len(ports) + 2:
        raise DeckError(f"r2v does not place {subcircuit} once as {INSTANCES[subcircuit]}")
    return calls[0][1 + ports.index(net)].lower()


def extracted_node(lines, start, end, net):
    """A node of the extracted subcircuit on the net (Magic names the pieces NET__...)."""
    ports = lines[start].split()[2:]
    for port in ports:
        if port.lower() == net:
            return port
    for line in lines[start + 1:end]:
        for word in line.split()[1:5]:
            if "=" not in word and parasitics.base(word) == net:
                return word
    raise DeckError(f"the extracted r2v has no net {net}")


def extracted_cells(text, schematic_text, candidate):
    """The extracted r2v with a candidate's changes: every finger of a resized device at the new length
    and its width scaled with the device's, and the added devices at the end of r2v."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines, "r2v")
    for subcircuit, name, sizes in candidate.sizes:
        device = [item for item in transistors(schematic_text, subcircuit) if item.name == name]
        if len(device) != 1:
            raise DeckError(f"{len(device)} devices {name} in {subcircuit}")
        device = device[0]
        drain, gate, source = (flat_net(schematic_text, subcircuit, net) for net in device.nodes[:3])
        sizes = dict(sizes)
        factor = sizes.get("w", device.size("w")) / device.size("w")
        fingers = 0
        for index in range(start + 1, end):
            if not is_transistor(lines[index]):
                continue
            finger = parse_transistor(lines[index])
            nets = [parasitics.base(node) for node in finger.nodes[:3]]
            if finger.kind != device.kind or nets[1] != gate or {nets[0], nets[2]} != {drain, source}:
                continue
            width = finger.size("w")
            finger.parameters["w"] = f"{width * factor:.6g}"
            finger.parameters["l"] = f"{sizes.get('l', finger.size('l')):g}"
            for key in ("ad", "as", "pd", "ps"):
                if key in finger.parameters and finger.junction(key) > 0:
                    value = finger.junction(key)
                    grown = value * factor if key in ("ad", "as") else value + width * (factor - 1)
                    finger.parameters[key] = f"{grown:.6g}"
            lines[index] = finger.line()
            fingers += 1
        if not fingers:
            raise DeckError(f"no finger of {name} ({gate} between {drain} and {source}) in the extracted r2v")
    added = []
    for subcircuit, line in candidate.added:
        device = parse_transistor(line)
        nodes = [extracted_node(lines, start, end, flat_net(schematic_text, subcircuit, net)) for net in device.nodes]
        for key, value in junctions(device.size("w"), round(device.size("nf"))).items():
            device.parameters[key] = f"{value:.6g}"
        added.append(" ".join([device.name, *nodes, device.model]
                              + [f"{key}={value}" for key, value in device.parameters.items()]))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# waveforms

def toggles_of(times, state):
    """The R_mtj toggles, which must alternate and start with a rise (500 ohm to 1 kohm)."""
    found = crossings(times, state, 0.5)
    if len(found) != TOGGLES:
        raise MeasurementError(f"{len(found)} R_mtj toggles, not {TOGGLES}")
    for index, (_, direction) in enumerate(found):
        if direction != (1 if index % 2 == 0 else -1):
            raise MeasurementError(f"toggle {index + 1} runs the wrong way")
    return found


def rest_levels(times, n1, toggles):
    """N1 at the start of each R_mtj edge: the high rests (before a rise of R_mtj) and the low rests."""
    high, low = [], []
    for moment, direction in toggles:
        (high if direction > 0 else low).append(value_at(times, n1, moment - STATE_EDGE / 2))
    return high, low


def stage_levels(times, n1, n2, vdd, toggles):
    """N1 where N2 first crosses VDD/2 after each toggle."""
    levels = []
    edges = crossings(times, n2, vdd / 2)
    for moment, direction in toggles:
        later = [edge for edge in edges if edge[0] >= moment and edge[1] == direction]
        if not later:
            raise MeasurementError(f"N2 does not cross {vdd / 2:g} V after the toggle at {moment * 1e9:.1f} ns")
        levels.append(value_at(times, n1, later[0][0]))
    return levels


def slew_times(times, n1, followers, toggles, threshold, departure=DEPARTURE):
    """N1 from leaving its rest by departure to crossing the threshold, for the slowest edge of each
    direction of N1, with each follower node (by name) at its rest and at that crossing."""
    found = {}
    for moment, direction in toggles:
        before = moment - STATE_EDGE / 2
        rest = value_at(times, n1, before)
        sense = -direction
        if (threshold - rest) * sense <= departure:
            raise MeasurementError(f"N1 rests at {rest:.3f} V, within {departure:g} V of the threshold "
                                   f"{threshold:.3f} V, before the toggle at {moment * 1e9:.1f} ns")
        start = [edge[0] for edge in crossings(times, n1, rest + sense * departure)
                 if edge[0] >= before and edge[1] == sense]
        if not start:
            raise MeasurementError(f"N1 does not leave its rest after the toggle at {moment * 1e9:.1f} ns")
        end = [edge[0] for edge in crossings(times, n1, threshold) if edge[0] >= start[0] and edge[1] == sense]
        if not end:
            raise MeasurementError(f"N1 does not reach {threshold:.3f} V after the toggle at {moment * 1e9:.1f} ns")
        key = "fall" if sense < 0 else "rise"
        edge = (end[0] - start[0], {name: (value_at(times, values, before), value_at(times, values, end[0]))
                                    for name, values in followers.items()})
        if key not in found or edge[0] > found[key][0]:
            found[key] = edge
    return found


def copy_settling(times, current, toggles, fraction=0.9):
    """Time from each toggle until the copy of I_mtj has gone fraction of the way to its extreme in the state
    that follows (its highest after an R_mtj fall, its lowest after a rise), largest for each direction.
    The extreme is taken, not the end value, because M7 falls into triode once N1 reaches its high rest."""
    found = {}
    for index, (moment, direction) in enumerate(toggles):
        start = value_at(times, current, moment - STATE_EDGE / 2)
        end_time = toggles[index + 1][0] - STATE_EDGE / 2 if index + 1 < len(toggles) else times[-1]
        window = [(when, value) for when, value in zip(times, current) if moment <= when <= end_time]
        extreme = (max if direction < 0 else min)(value for _, value in window)
        step = extreme - start
        if not abs(step) > 0:
            raise MeasurementError(f"the copy of I_mtj moves by {step * 1e6:.3f} uA after the toggle at "
                                   f"{moment * 1e9:.1f} ns")
        reached = next(when for when, value in window if (value - start) / step >= fraction)
        key = "up" if direction < 0 else "down"
        found[key] = max(found.get(key, 0.0), reached - moment)
    return found


def edge_figures(path, threshold=None):
    rows = ngspice_jobs.table_file(path, len(PROBES) + 1)
    times, n1, n2, state, vdd, p7, n9, n15, copy = ([row[index] for row in rows] for index in range(len(PROBES) + 1))
    toggles = toggles_of(times, state)
    high, low = rest_levels(times, n1, toggles)
    levels = stage_levels(times, n1, n2, vdd[0], toggles)
    figures = {"n1_high": min(high), "n1_low": max(low), "stage_low": min(levels), "stage_high": max(levels),
               "n15": n15[0]}
    settling = copy_settling(times, [abs(value) for value in copy], toggles)
    figures["copy_up_ns"], figures["copy_down_ns"] = settling["up"] * 1e9, settling["down"] * 1e9
    if threshold is not None:
        for key, (duration, moves) in slew_times(times, n1, {"p7": p7, "n9": n9}, toggles, threshold).items():
            figures[f"slew_{key}_ns"] = duration * 1e9
            figures.update({f"{node}_{key}": crossing - rest for node, (rest, crossing) in moves.items()})
            if key == "rise":
                figures["m7_headroom"] = vdd[0] - moves["p7"][1]
    return figures


# figures over runs

def worst(results, figure, greatest=True):
    """The run with the greatest (or least) figure, and the figure; the first such run in order on a tie."""
    if not results:
        raise MeasurementError(f"no run gives {figure}")
    chosen = None
    for name, found in results.items():
        value = found[figure]
        if chosen is None or (value > chosen[1] if greatest else value < chosen[1]):
            chosen = (name, value)
    return chosen


def past(results, figure, limit):
    """How many runs put the figure above the limit."""
    return sum(found[figure] > limit for found in results.values())


def centre(high, low, threshold):
    """Where the threshold lies against the middle of the N1 swing, in % of the swing."""
    if not high > low:
        raise MeasurementError(f"N1 swing from {low:.3f} to {high:.3f} V")
    return (threshold - (high + low) / 2) / (high - low) * 100


# calculation

def calculation_levels(rest, threshold, count=LEVELS, departure=DEPARTURE):
    """count N1 levels evenly from departure past the rest to the threshold."""
    if count < 2:
        raise MeasurementError("fewer than two levels")
    sense = 1 if threshold > rest else -1
    start = rest + sense * departure
    if (threshold - start) * sense <= 0:
        raise MeasurementError(f"rest {rest:.3f} V lies within {departure:g} V of the threshold {threshold:.3f} V")
    return [start + (threshold - start) * index / (count - 1) for index in range(count)]


def slew_calculation(levels, capacitances, swings, copies, sinks, wire):
    """t = (C_N1 dV + C_P7 dV_P7 + C_N9 dV_N9) / I_slew. C_N1 is the mean device capacitance on N1 over the
    levels plus the wire, dV the levels' span. P7 and N9, the sources of the cascodes M8 and M9, follow N1
    while their cascode is in triode and give up or take their charge through it; their capacitances
    (capacitances["p7"], capacitances["n9"]) are taken with their moves in the transient (swings). I_slew is
    the mean difference of the copy of I_mtj (M7) and the copy of I_th (M9)."""
    count = len(levels)
    columns = [capacitances.get(name, ()) for name in ("n1", "p7", "n9")] + [copies, sinks]
    if count < 2 or any(len(column) != count for column in columns):
        raise MeasurementError("levels, capacitances and currents differ in number")
    if set(swings) != {"p7", "n9"}:
        raise MeasurementError(f"moves of {', '.join(sorted(swings))}, not of P7 and N9")
    sense = 1 if levels[-1] > levels[0] else -1
    for copy, sink in zip(copies, sinks):
        if not (copy - sink) * sense > 0:
            raise MeasurementError(f"M7 at {copy * 1e6:.2f} uA against M9 at {sink * 1e6:.2f} uA does not drive "
                                   "N1 towards the threshold")
    mean = {}
    for name in ("n1", "p7", "n9"):
        if not all(value > 0 for value in capacitances[name]):
            raise MeasurementError(f"a capacitance on {name} is not positive")
        mean[name] = sum(capacitances[name]) / count
    mean["n1"] += wire
    current = abs(sum(copy - sink for copy, sink in zip(copies, sinks)) / count)
    swing = abs(levels[-1] - levels[0])
    charge = mean["n1"] * swing + sum(mean[name] * abs(swings[name]) for name in ("p7", "n9"))
    return {"c_n1_ff": mean["n1"] * 1e15, "c_p7_ff": mean["p7"] * 1e15, "c_n9_ff": mean["n9"] * 1e15,
            "dv": swing, "dv_p7": abs(swings["p7"]), "dv_n9": abs(swings["n9"]), "i_ua": current * 1e6,
            "t_ns": charge / current * 1e9}


# area

def row_area(width, length, fingers):
    """Finger row of a device with its two dummies, in um2."""
    return (fingers + ROW_DUMMIES) * (length + COLUMN) * (width / fingers + ROW_END)


def area_change(base_text, text):
    """Rows of every changed or added transistor of the comparator and buffer less their old rows."""
    total = 0.0
    for subcircuit in ("r2v_comparator", "r2v_buffer"):
        before = {device.name: device for device in transistors(base_text, subcircuit)}
        for device in transistors(text, subcircuit):
            sizes = (device.size("w"), device.size("l"), round(device.size("nf")))
            old = before.get(device.name)
            old_sizes = (old.size("w"), old.size("l"), round(old.size("nf"))) if old else None
            if sizes != old_sizes:
                total += row_area(*sizes) - (row_area(*old_sizes) if old else 0.0)
    return total


# candidates

@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    text: str
    sizes: tuple = ()
    added: tuple = ()
    scale: float = HALF_SCALE

    def cells(self, text):
        for subcircuit, name, sizes in self.sizes:
            text = resized(text, subcircuit, name, dict(sizes))
        for subcircuit, line in self.added:
            device = parse_transistor(line)
            check_size(device.name, device.size("w"), device.size("l"), round(device.size("nf")))
            text = with_lines(text, subcircuit, [line])
        return text

    @property
    def threshold_current(self):
        return THRESHOLD_CURRENT * self.scale


def sized(subcircuit, name, **sizes):
    return (subcircuit, name, tuple(sizes.items()))


def comparator(*names, **sizes):
    return tuple(sized("r2v_comparator", name, **sizes) for name in names)


def first_stage(p_width, p_fingers):
    return (sized("r2v_buffer", "XM11", w=p_width, nf=p_fingers),)


def scaled(scale):
    """M7, M8 and the I_th mirror at a comparator scale (M7 against M1's 114 um); an instance of M7 or M8
    keeps to its 57 um, so the rest is repeated as M31 and M32."""
    fingers, sink = 16 * scale, 4 * scale
    if abs(fingers - round(fingers)) > 1e-9 or abs(sink - round(sink)) > 1e-9:
        raise DeckError(f"scale {scale:g} gives no whole number of fingers")
    fingers, sink = round(fingers), round(sink)
    kept = min(fingers, 8)
    sizes = comparator("XM7", "XM8", w=7.125 * kept, nf=kept)
    sizes += comparator("XM9", "XM10", "XM15", "XM16", w=2.5 * sink, nf=sink)
    extra = fingers - kept
    added = ()
    if extra:
        model = devices.MODELS["p"]
        added = (("r2v_comparator", f"XM31 P7 PGATE VDD VDD {model} l=0.5 w={7.125 * extra:g} nf={extra} m=1"),
                 ("r2v_comparator", f"XM32 N1 PCASC P7 P7 {model} l=0.5 w={7.125 * extra:g} nf={extra} m=1"))
    return {"sizes": sizes, "added": added, "scale": scale}


HIGH_CLAMP = ("r2v_comparator", f"XM31 VSS PCASC N1 VDD {devices.MODELS['p']} l=0.5 w=7.125 nf=1 m=1")
LOW_CLAMP = ("r2v_comparator", f"XM32 VDD ITH N1 VSS {devices.MODELS['n']} l=0.5 w=1 nf=1 m=1")
BALANCED = first_stage(5, 2)
NARROW_M8 = comparator("XM8", w=42.75, nf=6)

CANDIDATES = (
    Candidate("a", "as drawn"),
    Candidate("b1", "M10, M16 at 10 / 1 um in 2 fingers", comparator("XM10", "XM16", w=10, l=1, nf=2)),
    Candidate("b2", "M10, M16 at 20 / 2 um in 4 fingers", comparator("XM10", "XM16", w=20, l=2, nf=4)),
    Candidate("b3", "M9, M15 at 10 / 1 um in 2 fingers", comparator("XM9", "XM15", w=10, l=1, nf=2)),
    Candidate("b4", "M9, M15 at 20 / 2 um in 4 fingers", comparator("XM9", "XM15", w=20, l=2, nf=4)),
    Candidate("c1", "M11 at 1.5 / 0.5 um, threshold at the middle of the swing at ff_hot", first_stage(1.5, 1)),
    Candidate("c2", "M11 at 7.5 / 0.5 um in 3 fingers, delays balanced at ff_hot", first_stage(7.5, 3)),
    Candidate("d1", "M8 at 42.75 / 0.5 um in 6 fingers", NARROW_M8),
    Candidate("d2", "M8 at 28.5 / 0.5 um in 4 fingers", comparator("XM8", w=28.5, nf=4)),
    Candidate("d3", "M8 at 14.25 / 0.5 um in 2 fingers", comparator("XM8", w=14.25, nf=2)),
    Candidate("e1", "comparator at 3/4 scale", **scaled(0.75)),
    Candidate("e2", "comparator at full scale", **scaled(1.0)),
    Candidate("f1", "high clamp M31 (p, 7.125 / 0.5 um, gate PCASC, source N1, drain VSS)", added=(HIGH_CLAMP,)),
    Candidate("f2", "low clamp M32 (n, 1 / 0.5 um, gate ITH, source N1, drain VDD)", added=(LOW_CLAMP,)),
    Candidate("f3", "both clamps", added=(HIGH_CLAMP, LOW_CLAMP)),
    Candidate("g1", "both clamps, M11 at 5 / 0.5 um in 2 fingers", BALANCED, (HIGH_CLAMP, LOW_CLAMP)),
    Candidate("g2", "both clamps, M11 at 5 / 0.5 um in 2 fingers, M8 at 42.75 / 0.5 um in 6 fingers",
              BALANCED + NARROW_M8, (HIGH_CLAMP, LOW_CLAMP)),
    Candidate("g3", "M11 at 7.5 / 0.5 um in 3 fingers, M10, M16 at 10 / 1 um in 2 fingers",
              first_stage(7.5, 3) + comparator("XM10", "XM16", w=10, l=1, nf=2)),
)
CHOSEN = ("a", "c2", "f1", "g2")
CALCULATED = ("a", "g2")
# the chosen candidate on every run of signoff's read bench, the others at the hot corners
CONFIRMED = {"c2": HOT, "f1": HOT, "g2": ("tt", "ss_hot", "ff_hot", "ff_cold")}
REPRODUCED = ("ff_hot", "ff_hot_sample_14", "ss_hot_sample_14")


# runs

def signoff_decks(jobs):
    for name, options in DECK_SETS.items():
        out = OUTPUT / f"decks_{name}"
        command = ["signoff", "sim", CONFIG, "read", "--schematic", *options, "-j", str(jobs), "--out", str(out)]
        done = subprocess.run(command, cwd=ngspice_jobs.REPOSITORY, capture_output=True, text=True)
        # signoff sim exits 1 when a row misses, as the schematic does over the hot samples
        lines = done.stdout.strip().splitlines()
        if done.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
            raise ngspice_jobs.SimulationError(f"{' '.join(command)} exited with {done.returncode}:\n"
                                               + done.stdout[-2000:] + done.stderr[-2000:])


def deck_folders():
    runs = {name: OUTPUT / f"decks_{name}" / "spec" / "read" for name in DECK_SETS}
    folders = {}
    for corner in HOT:
        folders[corner] = runs["hot"] / corner
        folders.update({f"{corner}_sample_{sample}": runs["hot"] / f"{corner}_sample_{sample}"
                        for sample in SAMPLES})
    for corner in CORNERS:
        folders.setdefault(corner, runs["corners"] / corner)
    folders[LOW] = runs["low"] / LOW
    for corner in OTHERS:
        folders.update({f"{corner}_sample_{sample}": runs["others"] / f"{corner}_sample_{sample}"
                        for sample in SAMPLES})
    for folder in folders.values():
        if not (folder / "run.sp").is_file() or not (folder / "cells.spice").is_file():
            raise ngspice_jobs.SimulationError(f"{folder} has no run.sp and cells.spice; run with --decks first")
    return folders


def study_cases():
    return ([corner for corner in HOT] + [f"{corner}_sample_{sample}" for corner in HOT for sample in SAMPLES]
            + [corner for corner in CORNERS if corner not in HOT] + [LOW])


def full_cases(corners=HOT):
    return list(CORNERS) + [f"{corner}_sample_{sample}" for corner in corners for sample in SAMPLES]


def other_samples():
    return [f"{corner}_sample_{sample}" for corner in OTHERS for sample in SAMPLES]


def wire_sets(path):
    caps = parasitics.capacitors(path, "r2v")
    extracted = {net: parasitics.wire(caps, net) for net in WIRE_NETS}
    study = {net: extracted[net] for net in STUDY_NETS}
    return {"extracted": study,
            "budget": {**study, **{net: BUDGET for net in BUDGET_NETS}},
            "with_p7": {**study, "x2_p7": extracted["x2_p7"]}}


def run(decks):
    return ngspice_jobs.run_decks(decks, f"{GROUP}/runs", processes=PROCESSES, spiceinit=SPICEINIT)


def candidate_decks(candidate, wire_name, wire, folders, cases):
    supplies = {name: vdd for name, _, vdd, _ in ngspice_jobs.corners()}
    decks = {}
    for deck_name in cases:
        folder = folders[deck_name]
        cells = OUTPUT / "cells" / candidate.name / wire_name / f"{deck_name}.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(with_wire(with_junctions(candidate.cells(folder.joinpath("cells.spice").read_text())), wire))
        deck = folder.joinpath("run.sp").read_text()
        bench = with_threshold_current(with_cells(deck, cells), candidate.threshold_current)
        decks[f"{candidate.name}/{wire_name}/{deck_name}"] = with_waveforms(bench)
        if deck_name in CORNERS:
            decks[f"{candidate.name}/{wire_name}/threshold_{deck_name}"] = with_cells(
                threshold_deck(deck, supplies[deck_name]), cells)
    return decks


def measure(logs):
    """Bench figures, the first-stage thresholds and the N1 figures of every run, by (candidate, wire, deck)."""
    thresholds, results, problems = {}, {}, []
    for key, log in logs.items():
        candidate, wire_name, deck_name = key.split("/")
        if deck_name.startswith("threshold_"):
            corner = deck_name[len("threshold_"):]
            thresholds[(candidate, wire_name, corner)] = ngspice_jobs.values(log, ["threshold"], key)["threshold"]
    for key, log in logs.items():
        candidate, wire_name, deck_name = key.split("/")
        if deck_name.startswith("threshold_"):
            continue
        threshold = thresholds.get((candidate, wire_name, deck_name))
        try:
            found = ngspice_jobs.values(log, FIGURES, key)
            found.update(edge_figures(OUTPUT / "runs" / key / WAVEFORMS, threshold))
        except (MeasurementError, ngspice_jobs.SimulationError) as error:
            problems.append(f"{key}: {error}")
            continue
        if threshold is not None:
            found["threshold"] = threshold
        results[(candidate, wire_name, deck_name)] = found
    return results, problems


# report

def summary_lines(results, candidates, base_cells, limit):
    lines = [f"{'':4} {HOT[0] + ' samples':>22} {HOT[1] + ' samples':>22} {'corners':>11} {'power':>6} "
             f"{'2.9 V, ss_cold':>16} {'misses':>6} {'area':>6}",
             f"{'':4} {'rise2fall  fall2rise':>22} {'rise2fall  fall2rise':>22} {'r2f   f2r':>11} {'mW':>6} "
             f"{'r2f   f2r':>16} {'':>6} {'um2':>6}"]
    for candidate in candidates:
        name = candidate.name
        try:
            cells = []
            misses = 0
            for corner in HOT:
                runs = {sample: results[(name, "extracted", f"{corner}_sample_{sample}")] for sample in SAMPLES}
                misses += sum(found["mclk_edge_misses"] for found in runs.values())
                cells.append(" ".join(f"{worst(runs, figure)[1]:5.2f} ({past(runs, figure, DELAY_TARGET):2d})"
                                      for figure in ("tp_rise2fall_ns", "tp_fall2rise_ns")))
            nominal = {corner: results[(name, "extracted", corner)] for corner in CORNERS}
            low = results[(name, "extracted", LOW)]
            misses += sum(found["mclk_edge_misses"] for found in nominal.values()) + low["mclk_edge_misses"]
            area = area_change(base_cells, candidate.cells(base_cells))
            lines.append(f"{name:4} {cells[0]:>22} {cells[1]:>22} "
                         f"{worst(nominal, 'tp_rise2fall_ns')[1]:5.2f} {worst(nominal, 'tp_fall2rise_ns')[1]:5.2f} "
                         f"{nominal['ff_hot']['power_mw']:6.3f} {low['tp_rise2fall_ns']:8.2f} "
                         f"{low['tp_fall2rise_ns']:5.2f} {misses:6g} {area:+6.1f}")
        except KeyError as error:
            lines.append(f"{name:4} no figure {error}")
    lines.append(f"  worst of 20 samples with the count above {DELAY_TARGET:g} ns in parentheses; corners: slowest "
                 f"without mismatch over the seven; misses: MCLK edge misses over all these runs; area: device rows")
    return lines


def hot_lines(results, candidate, wire_name, limit):
    lines = []
    for corner in HOT:
        runs = {sample: results[(candidate, wire_name, f"{corner}_sample_{sample}")] for sample in SAMPLES}
        parts = []
        for figure, label in (("tp_rise2fall_ns", "rise2fall"), ("tp_fall2rise_ns", "fall2rise")):
            sample, value = worst(runs, figure)
            parts.append(f"{label} {value:.2f} ns (sample {sample}, {past(runs, figure, limit)} above {limit:g}, "
                         f"{past(runs, figure, DELAY_TARGET)} above {DELAY_TARGET:g})")
        rise, fall = worst(runs, "mclk_rise_ns")[1], worst(runs, "mclk_fall_ns")[1]
        misses = sum(found["mclk_edge_misses"] for found in runs.values())
        vmtj = (f"V_mtj {worst(runs, 'vmtj_500_min_mv', False)[1]:.2f} to {worst(runs, 'vmtj_500_max_mv')[1]:.2f} / "
                f"{worst(runs, 'vmtj_1k_min_mv', False)[1]:.2f} to {worst(runs, 'vmtj_1k_max_mv')[1]:.2f} mV")
        levels = (f"N1 high rest down to {worst(runs, 'n1_high', False)[1]:.3f} V, low rest up to "
                  f"{worst(runs, 'n1_low')[1]:.3f} V")
        lines.append(f"  {corner} samples: " + "; ".join(parts) + f"; MCLK rise {rise:.3f}, fall {fall:.3f} ns; "
                     f"edge misses {misses:g}; {vmtj}; {levels}")
    return lines


def nominal_lines(results, candidate, wire_name):
    lines = [f"  {'corner':8} {'rise2fall':>9} {'fall2rise':>9} {'misses':>6} {'N1 high':>7} {'N1 low':>6} "
             f"{'stage 1':>7} {'centre %':>8} {'slew fall':>9} {'slew rise':>9} {'M7 V_SD':>7} {'N15':>5} "
             f"{'copy up':>7} {'copy dn':>7} {'power':>6}"]
    for corner in CORNERS:
        found = results[(candidate, wire_name, corner)]
        lines.append(f"  {corner:8} {found['tp_rise2fall_ns']:9.2f} {found['tp_fall2rise_ns']:9.2f} "
                     f"{found['mclk_edge_misses']:6g} {found['n1_high']:7.3f} {found['n1_low']:6.3f} "
                     f"{found['threshold']:7.3f} {centre(found['n1_high'], found['n1_low'], found['threshold']):8.1f} "
                     f"{found['slew_fall_ns']:9.2f} {found['slew_rise_ns']:9.2f} {found['m7_headroom']:7.3f} "
                     f"{found['n15']:5.3f} {found['copy_up_ns']:7.2f} {found['copy_down_ns']:7.2f} "
                     f"{found['power_mw']:6.3f}")
    nominal = {corner: results[(candidate, wire_name, corner)] for corner in CORNERS}
    slow_fall, slow_rise = worst(nominal, "tp_rise2fall_ns"), worst(nominal, "tp_fall2rise_ns")
    low = results[(candidate, wire_name, LOW)]
    lines.append("  (centre: first-stage threshold from the middle of the N1 swing; M7 V_SD where N1 crosses the "
                 "threshold on its rise; N15: the gate of M10 and M16; copy up and down: toggle to 90 % of the way "
                 "to the extreme of the current of M7 after an R_mtj fall and rise)")
    lines.append(f"  slowest over the corners: rise2fall {slow_fall[1]:.2f} ns ({slow_fall[0]}), fall2rise "
                 f"{slow_rise[1]:.2f} ns ({slow_rise[0]}); at 2.9 V (ss_cold): rise2fall "
                 f"{low['tp_rise2fall_ns']:.2f}, fall2rise {low['tp_fall2rise_ns']:.2f} ns, MCLK rise "
                 f"{low['mclk_rise_ns']:.3f} ns, edge misses {low['mclk_edge_misses']:g}")
    return lines


def sample_lines(results, candidate, wire_name, corners, limit):
    lines = []
    for corner in corners:
        runs = {sample: results[(candidate, wire_name, f"{corner}_sample_{sample}")] for sample in SAMPLES}
        fall, rise = worst(runs, "tp_rise2fall_ns"), worst(runs, "tp_fall2rise_ns")
        misses = sum(found["mclk_edge_misses"] for found in runs.values())
        lines.append(f"  {corner} samples: rise2fall {fall[1]:.2f} ns (sample {fall[0]}), fall2rise {rise[1]:.2f} ns "
                     f"(sample {rise[0]}), {past(runs, 'tp_rise2fall_ns', DELAY_TARGET)} and "
                     f"{past(runs, 'tp_fall2rise_ns', DELAY_TARGET)} above {DELAY_TARGET:g} ns, "
                     f"{past(runs, 'tp_rise2fall_ns', limit) + past(runs, 'tp_fall2rise_ns', limit)} above {limit:g}; "
                     f"edge misses {misses:g}; N1 high rest down to {worst(runs, 'n1_high', False)[1]:.3f} V, "
                     f"low rest up to {worst(runs, 'n1_low')[1]:.3f} V")
    return lines


def calculation(results, candidate, folders, wire):
    """The slew calculation at the hot corners for both directions of N1, beside the transient's figure."""
    decks, plans = {}, {}
    for corner in HOT:
        found = results[(candidate.name, "extracted", corner)]
        folder = folders[corner]
        cells_text = with_junctions(candidate.cells(folder.joinpath("cells.spice").read_text()))
        cells = OUTPUT / "cells" / candidate.name / "held" / f"{corner}.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(held_cells(with_wire(cells_text, wire)))
        deck = with_threshold_current(folder.joinpath("run.sp").read_text(), candidate.threshold_current)
        for direction, state, rest in (("fall", 1, found["n1_high"]), ("rise", 0, found["n1_low"])):
            levels = calculation_levels(rest, found["threshold"])
            key = f"{candidate.name}/held/{corner}_{direction}"
            decks[key] = with_cells(operating_deck(deck, cells_text, state, levels), cells)
            swings = {node: found[f"{node}_{direction}"] for node in ("p7", "n9")}
            plans[key] = (corner, direction, levels, found[f"slew_{direction}_ns"], swings)
    logs = run(decks)
    lines = []
    kinds = ("cn1", "cp7", "cn9", "icopy", "isink")
    for key, (corner, direction, levels, measured, swings) in plans.items():
        names = [f"{kind}_{index}" for index in range(len(levels)) for kind in kinds]
        found = ngspice_jobs.values(logs[key], names, key)
        column = {kind: [found[f"{kind}_{index}"] for index in range(len(levels))] for kind in kinds}
        result = slew_calculation(levels, {node: column[f"c{node}"] for node in ("n1", "p7", "n9")}, swings,
                                  column["icopy"], column["isink"], wire["n1"] * 1e-15)
        mean = {kind: sum(values) / len(values) for kind, values in column.items()}
        lines.append(f"  {candidate.name} {corner} N1 {direction}: C_N1 {result['c_n1_ff']:.1f} fF ({wire['n1']:.2f} "
                     f"of wire) over {result['dv']:.3f} V ({levels[0]:.3f} to {levels[-1]:.3f} V), C_P7 "
                     f"{result['c_p7_ff']:.1f} fF over {result['dv_p7']:.3f} V, C_N9 {result['c_n9_ff']:.1f} fF over "
                     f"{result['dv_n9']:.3f} V, I_slew {result['i_ua']:.2f} uA (M7 {mean['icopy'] * 1e6:.2f}, M9 "
                     f"{mean['isink'] * 1e6:.2f} uA): t = {result['t_ns']:.2f} ns against {measured:.2f} ns in the "
                     f"transient ({(result['t_ns'] / measured - 1) * 100:+.1f} %)")
    return lines, len(decks)


def confirmation(runs_folder, plans, schematic_text, limit):
    """Candidates' changes on signoff's read decks of the extracted r2v, beside those decks' own logs.
    plans maps a candidate to the decks that it runs."""
    runs_folder = pathlib.Path(runs_folder)
    decks, own, cells_files = {}, {}, {}
    for candidate, cases in plans:
        for deck_name in cases:
            folder = runs_folder / deck_name
            deck = ngspice_jobs.signoff_deck(runs_folder, deck_name)
            log = folder / "run.log"
            if not log.is_file():
                raise ngspice_jobs.SimulationError(f"{log} is missing")
            own[deck_name] = ngspice_jobs.values(log.read_text(errors="replace"), FIGURES, str(log))
            original = f".include {folder.resolve()}/cells.spice"
            if deck.count(original) != 1:
                raise DeckError(f"{folder}/run.sp does not include its cells.spice once")
            text = folder.joinpath("cells.spice").read_text()
            key = (candidate.name, text)
            if key not in cells_files:
                cells = OUTPUT / "cells" / candidate.name / f"on_extracted_{len(cells_files)}.spice"
                cells.parent.mkdir(parents=True, exist_ok=True)
                cells.write_text(extracted_cells(text, schematic_text, candidate))
                cells_files[key] = cells
            deck = deck.replace(original, f".include {cells_files[key]}")
            decks[f"{candidate.name}/on_extracted/{deck_name}"] = with_threshold_current(
                deck, candidate.threshold_current)
    logs = run(decks)
    lines, tables = [], []
    for candidate, cases in plans:
        found = {name: ngspice_jobs.values(logs[f"{candidate.name}/on_extracted/{name}"], FIGURES, name)
                 for name in cases}
        if not set(full_cases()) <= set(cases):
            for name in cases:
                lines.append(f"  {candidate.name} on {name}: rise2fall {found[name]['tp_rise2fall_ns']:.3f} ns, "
                             f"fall2rise {found[name]['tp_fall2rise_ns']:.3f} ns, highest V_mtj 500 ohm "
                             f"{found[name]['vmtj_500_max_mv']:.2f} mV against the log's "
                             f"{own[name]['tp_rise2fall_ns']:.3f}, {own[name]['tp_fall2rise_ns']:.3f} ns and "
                             f"{own[name]['vmtj_500_max_mv']:.2f} mV")
            continue
        if not tables:
            tables.append(("as extracted (the decks' own logs)", own))
        tables.append((f"with {candidate.name}", found))
    for label, table in tables:
        for corner in CORNERS:
            runs = {name: table[name] for name in table if name.startswith(f"{corner}_sample_")}
            if not runs:
                continue
            fall, rise = worst(runs, "tp_rise2fall_ns"), worst(runs, "tp_fall2rise_ns")
            lines.append(f"  {label}, {corner} samples: rise2fall {fall[1]:.2f} ns ({fall[0]}, "
                         f"{past(runs, 'tp_rise2fall_ns', limit)} above {limit:g}, "
                         f"{past(runs, 'tp_rise2fall_ns', DELAY_TARGET)} above {DELAY_TARGET:g}), fall2rise "
                         f"{rise[1]:.2f} ns ({rise[0]}, {past(runs, 'tp_fall2rise_ns', limit)} above {limit:g}, "
                         f"{past(runs, 'tp_fall2rise_ns', DELAY_TARGET)} above {DELAY_TARGET:g}), edge misses "
                         f"{sum(item['mclk_edge_misses'] for item in runs.values()):g}, V_mtj 500 ohm up to "
                         f"{worst(runs, 'vmtj_500_max_mv')[1]:.2f} mV, 1 kohm down to "
                         f"{worst(runs, 'vmtj_1k_min_mv', False)[1]:.2f} mV")
        nominal = {name: table[name] for name in table if name in CORNERS}
        fall, rise = worst(nominal, "tp_rise2fall_ns"), worst(nominal, "tp_fall2rise_ns")
        lines.append(f"  {label}, corners: rise2fall {fall[1]:.2f} ns ({fall[0]}), fall2rise {rise[1]:.2f} ns "
                     f"({rise[0]}), edge misses {sum(item['mclk_edge_misses'] for item in nominal.values()):g}, "
                     f"power at ff_hot {nominal['ff_hot']['power_mw']:.3f} mW; over every run MCLK rise up to "
                     f"{worst(table, 'mclk_rise_ns')[1]:.3f} ns, fall up to {worst(table, 'mclk_fall_ns')[1]:.3f} ns")
    return lines, len(decks)


def shown(path):
    """A path as the report gives it: from its build folder on, so that no machine path is written."""
    parts = pathlib.Path(path).parts
    if "build" in parts:
        index = len(parts) - 1 - parts[::-1].index("build")
        return str(pathlib.Path(*parts[index:]))
    return pathlib.Path(path).name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/margins_edge.py")
    parser.add_argument("--extracted", default="build/extracted/r2v.spice",
                        help="extracted r2v whose wire the decks take (make parasitics writes it)")
    parser.add_argument("--extracted-runs", help="signoff's read runs on the extracted r2v, for the chosen "
                                                 "candidate's changes on the extracted netlist")
    parser.add_argument("--decks", action="store_true", help="write signoff's read decks on the schematic first")
    parser.add_argument("--only", nargs="+", help="these candidates, with the report in build/study/margins_edge")
    parser.add_argument("--source", default="this checkout", help="where the extracted files come from, for the report")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    if arguments.decks:
        signoff_decks(PROCESSES)
    folders = deck_folders()
    wires = wire_sets(arguments.extracted)
    limit = spec_limit("read.tp_rise2fall_ns")
    if spec_limit("read.tp_fall2rise_ns") != limit:
        raise DeckError("the two delay rows have different bounds")
    base_cells = folders["tt"].joinpath("cells.spice").read_text()

    runs, problems = 0, []
    results = {}
    candidates = [candidate for candidate in CANDIDATES if not arguments.only or candidate.name in arguments.only]
    for candidate in candidates:
        plan = [("extracted", study_cases())]
        if candidate.name in CHOSEN:
            plan += [("budget", study_cases()), ("with_p7", study_cases()), ("extracted", other_samples())]
        for wire_name, cases in plan:
            decks = candidate_decks(candidate, wire_name, wires[wire_name], folders, cases)
            try:
                logs = run(decks)
            except ngspice_jobs.SimulationError as error:
                problems.append(f"{candidate.name} ({wire_name}): {error}")
                continue
            runs += len(decks)
            found, trouble = measure(logs)
            results.update(found)
            problems += trouble

    command = ["--extracted", shown(arguments.extracted)]
    if arguments.extracted_runs:
        command += ["--extracted-runs", shown(arguments.extracted_runs)]
    lines = [" ".join(["generated by python3 study/margins_edge.py", *command]), ngspice_jobs.model_check(SPICEINIT),
             ""]
    lines.append(f"extracted files from {arguments.source}")
    lines.append("wire added to VSS (fF): " + ", ".join(f"{net} {value:.2f}" for net, value in
                                                        wires["extracted"].items())
                 + f"; budget set: {', '.join(BUDGET_NETS)} at {BUDGET:g}; with_p7 set: x2_p7 "
                 f"{wires['with_p7']['x2_p7']:.2f} as well")
    lines.append(f"delay limit {limit:g} ns (specification), design target {DELAY_TARGET:g} ns")
    lines.append("")
    lines += summary_lines(results, candidates, base_cells, limit) + [""]
    for candidate in candidates:
        cells = candidate.cells(base_cells)
        lines.append(f"{candidate.name}: {candidate.text}; I_th {candidate.threshold_current * 1e6:.1f} uA; "
                     f"device rows {area_change(base_cells, cells):+.1f} um2")
        for wire_name in ("extracted", "budget", "with_p7"):
            if (candidate.name, wire_name, "ff_hot") not in results:
                continue
            lines.append(f" wire {wire_name}:")
            try:
                lines += hot_lines(results, candidate.name, wire_name, limit)
                lines += nominal_lines(results, candidate.name, wire_name)
                if wire_name == "extracted" and candidate.name in CHOSEN:
                    lines += sample_lines(results, candidate.name, wire_name, OTHERS, limit)
            except (KeyError, MeasurementError) as error:
                problems.append(f"{candidate.name} ({wire_name}): no figure {error}")
        lines.append("")

    lines.append("slew of N1 by calculation beside the transient (N1 from 50 mV off its rest to the first-stage "
                 "threshold, nominal, extracted wire set)")
    by_name = {candidate.name: candidate for candidate in CANDIDATES}
    for name in CALCULATED:
        if name not in [candidate.name for candidate in candidates]:
            continue
        try:
            found, count = calculation(results, by_name[name], folders, wires["extracted"])
        except (KeyError, MeasurementError, ngspice_jobs.SimulationError) as error:
            problems.append(f"calculation of {name}: {error}")
            continue
        lines += found
        runs += count
    lines.append("")

    if arguments.extracted_runs and not arguments.only:
        lines.append(f"on signoff's read decks of the extracted r2v ({shown(arguments.extracted_runs)}): the decks "
                     f"unchanged under this study's runner, then {', '.join(CONFIRMED)} with each finger of a changed "
                     "device scaled and the added devices at the end of r2v")
        plans = [(by_name["a"], REPRODUCED)] + [(by_name[name], full_cases(CONFIRMED[name])) for name in CONFIRMED]
        found, count = confirmation(arguments.extracted_runs, plans, base_cells, limit)
        lines += found + [""]
        runs += count

    lines += [f"problem: {problem}" for problem in problems]
    lines.append(f"{runs} ngspice runs in {time.monotonic() - started:.0f} s, at most {PROCESSES} at once")
    report = OUTPUT / "report.txt" if arguments.only else REPORT
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, MeasurementError, ngspice_jobs.SimulationError, parasitics.ParasiticError) as error:
        print(f"margins_edge: {error}", file=sys.stderr)
        sys.exit(1)
