#!/usr/bin/env python3
import argparse
import dataclasses
import pathlib
import re
import sys
import time

import kit_provisional
import ngspice_jobs

HERE = pathlib.Path(__file__).resolve().parent
SUBCIRCUIT = HERE / "conveyor" / "r2v_conveyor.spice"
OUTPUT = ngspice_jobs.BUILD / "conveyor"

VBIAS = 0.1
RESISTANCES = (500, 1000)
SUPPLY_STEPS = (-0.1, 0.0, 0.1)
TARGET = (90.0, 110.0)
WINDOW = (75.0, 125.0)
MARGIN = 1.25
SIZING_SUPPLY = 2.9
MAX_INSTANCE_WIDTH = 100.0
MISMATCH_SEEDS = range(1, 21)
TOGGLE_PERIOD = 100e-9
TOGGLE_EDGE = 1e-9
SETTLE_BANDS = (1.0, 5.0)
START_TARGET = (0.090, 0.110)
LONG_NMOS = 1.0
SHORT_NMOS = 0.5
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
START_UP_LABEL = "start-up"


@dataclasses.dataclass
class Instance:
    name: str
    nodes: tuple
    kind: str
    length: float
    width: float
    fingers: int
    group: str

    @property
    def device(self):
        return re.sub(r"[A-Z]$", "", self.name[1:])


def read_subcircuit(path=SUBCIRCUIT):
    """Instances of r2v_conveyor in file order, each tagged with the comment label above it."""
    text = path.read_text()
    match = re.search(r"^\.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC\s*$(.*?)^\.ends",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit(f"{path}: no subcircuit r2v_conveyor with the expected ports")
    instances = []
    group = ""
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("*"):
            group = line.lstrip("* ").strip()
            continue
        fields = line.split()
        parameters = dict(field.split("=", 1) for field in fields[6:])
        kind = next((kind for kind, model in MODELS.items() if model == fields[5]), None)
        if not fields[0].startswith("XM") or kind is None or set(parameters) != {"L", "W", "nf"}:
            raise SystemExit(f"{path}: cannot read instance line: {line}")
        instances.append(Instance(fields[0], tuple(fields[1:5]), kind, float(parameters["L"]),
                                  float(parameters["W"]), int(parameters["nf"]), group))
    if not instances:
        raise SystemExit(f"{path}: no instances")
    return instances


def devices(instances):
    result = {}
    for instance in instances:
        result.setdefault(instance.device, []).append(instance)
    return result


def check_layout_rules(instances):
    problems = []
    by_device = devices(instances)
    for instance in instances:
        finger = instance.width / instance.fingers
        if instance.length < 0.5 or finger < 0.42 or instance.width > MAX_INSTANCE_WIDTH:
            problems.append(f"{instance.name}: L={instance.length} W={instance.width} "
                            f"nf={instance.fingers} breaks the device rules")
    for name in ("M3", "M6"):
        if any(instance.fingers % 2 for instance in by_device[name]):
            problems.append(f"{name} needs an even finger count")
    for group in (("M1", "M2", "M4", "M5"), ("M3", "M6")):
        fingers = {round(item.width / item.fingers, 4) for name in group for item in by_device[name]}
        if len(fingers) != 1:
            problems.append(f"{', '.join(group)} have finger widths {sorted(fingers)}")
    if problems:
        raise SystemExit("\n".join(problems))


def aspect(device_instances):
    return sum(item.width for item in device_instances) / device_instances[0].length


# sizing from equations (1) and (2)

def sizing(kit, corner_list, nmos_length, pmos_length):
    rows = []
    for name, _, vdd, _ in corner_list:
        k_n, v_n = kit[(name, "nfet", nmos_length)]
        k_p, v_p = kit[(name, "pfet", pmos_length)]
        for supply in (vdd, SIZING_SUPPLY):
            rows.append((name, supply, kit_provisional.headroom(supply, v_n, v_p, VBIAS),
                         kit_provisional.minimum_aspect(k_n, supply, v_n, v_p, VBIAS, min(RESISTANCES)),
                         kit_provisional.minimum_aspect(k_p, supply, v_n, v_p, VBIAS, min(RESISTANCES))))
    return rows


def check_sizes(instances, rows):
    by_device = devices(instances)
    need_n = MARGIN * max(row[3] for row in rows)
    need_p = MARGIN * max(row[4] for row in rows)
    problems = [f"{name}: W/L {aspect(by_device[name]):.1f} below {need:.1f}"
                for names, need in ((("M3", "M6"), need_n), (("M1", "M2", "M4", "M5"), need_p))
                for name in names if aspect(by_device[name]) < need]
    if problems:
        raise SystemExit("sizes below equations (1) and (2) with margin:\n" + "\n".join(problems))
    return need_n / MARGIN, need_p / MARGIN


# variants

def render(instance, nodes, length=None):
    length = length or instance.length
    scale = length / instance.length
    fingers = round(instance.fingers * scale)
    width = instance.width * scale
    return (f"{instance.name} {' '.join(nodes)} {MODELS[instance.kind]} "
            f"L={length:g} W={width:g} nf={fingers}")


def variant_netlist(instances, connections, clamp_length):
    """Connections name a device's drain, gate, source and body, with an own size where given."""
    by_device = devices(instances)
    lines = [".subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC"]
    for device, entry in connections.items():
        if isinstance(entry, tuple):
            nodes, (kind, length, width, fingers) = entry
            copies = [Instance(f"X{device}", (), kind, length, width, fingers, "study")]
        else:
            nodes, copies = entry, by_device[device]
        for instance in copies:
            length = clamp_length if device in ("M3", "M6") else None
            lines.append(render(instance, nodes.split(), length))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


DIODE_CASCODE = {
    "M1": "PGATE PGATE VDD VDD",
    "M2": "PCASC PCASC PGATE {well2}",
    "M3": "PCASC NGATE MTJ VSS",
    "M4": "P4 PGATE VDD VDD",
    "M5": "NGATE PCASC P4 {well5}",
    "M6": "NGATE NGATE VBIAS VSS",
}

WIDE_SWING = {
    "M1": "P1 PGATE VDD VDD",
    "M2": "PGATE PCASC P1 P1",
    "M3": "PGATE NGATE MTJ VSS",
    "M4": "P4 PGATE VDD VDD",
    "M5": "NGATE PCASC P4 P4",
    "M6": "NGATE NGATE VBIAS VSS",
    "M17": ("PCASC PCASC VDD VDD", ("pfet", 1.0, 2.8, 1)),
    "M18": ("PCASC NGATE VSS VSS", ("nfet", 1.0, 4.0, 1)),
}

STACKED_DIODE = dict(WIDE_SWING, **{
    "M3": "N3 NGATE MTJ VSS",
    "M5": "NTOP PCASC P4 P4",
    "M19": "PGATE NTOP N3 VSS",
    "M20": "NTOP NTOP NGATE VSS",
})

VARIANTS = {
    "a": "diode-connected cascode, M2 and M5 body at VDD",
    "b": "diode-connected cascode, M2 and M5 in own wells",
    "c": "wide-swing cascode, M2 and M5 in own wells, bias M17 with M18 driven from the M3, M6 gate",
    "d": "chosen topology without start-up: c with NMOS drain cascodes M19, M20 and bias M21, M22, "
         "M18 mirrored from M21",
    "e": "c with a cascode M19 over M3 driven from a diode M20 stacked on M6",
}


def variant_connections(instances):
    chosen = {}
    for instance in instances:
        if instance.group != START_UP_LABEL:
            chosen.setdefault(instance.device, " ".join(instance.nodes))
    return {
        "a": {name: nodes.format(well2="VDD", well5="VDD") for name, nodes in DIODE_CASCODE.items()},
        "b": {name: nodes.format(well2="PGATE", well5="P4") for name, nodes in DIODE_CASCODE.items()},
        "c": WIDE_SWING,
        "d": chosen,
        "e": STACKED_DIODE,
    }


def variant_set(instances):
    """(key, netlist) for every row of the topology table."""
    result = []
    for key, connections in variant_connections(instances).items():
        for clamp_length in (SHORT_NMOS, LONG_NMOS):
            result.append((f"{key}_l{clamp_length:g}", variant_netlist(instances, connections, clamp_length)))
    result.append(("chosen", SUBCIRCUIT.read_text()))
    return result


def without_start_up(instances):
    kept = [instance for instance in instances if instance.group != START_UP_LABEL]
    lines = [".subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC"]
    lines += [render(instance, instance.nodes) for instance in kept]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# decks

def header(title, process, temperature, netlist):
    return (f"* {title}\n"
            f".lib {ngspice_jobs.model_library()} {process}\n"
            f".temp {temperature}\n"
            f"{netlist}"
            "xconveyor VDD 0 VBIAS MTJ PGATE PCASC r2v_conveyor\n")


def supply_label(step):
    return {-0.1: "low", 0.0: "nominal", 0.1: "high"}[step]


def operating_deck(title, process, temperature, vdd, netlist, nodeset=True):
    lines = [header(title, process, temperature, netlist),
             f"vdd VDD 0 {vdd}", f"vbias VBIAS 0 {VBIAS}", f"rmtj MTJ 0 {RESISTANCES[0]}"]
    if nodeset:
        lines.append(".nodeset v(xconveyor.ngate)=1.1")
    lines.append(".control")
    for step in SUPPLY_STEPS:
        for resistance in RESISTANCES:
            label = f"{supply_label(step)}_{resistance}"
            lines += [f"alter vdd dc = {vdd + step:.3f}",
                      f"alter rmtj resistance = {resistance}",
                      "op",
                      "let value = v(mtj) * 1000",
                      f'echo "vmtj_{label} = $&value"',
                      "let value = -i(vdd) * 1e6",
                      f'echo "isupply_{label} = $&value"',
                      "let value = i(vbias) * 1e6",
                      f'echo "ireplica_{label} = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_names():
    names = []
    for step in SUPPLY_STEPS:
        for resistance in RESISTANCES:
            label = f"{supply_label(step)}_{resistance}"
            names += [f"vmtj_{label}", f"isupply_{label}", f"ireplica_{label}"]
    return names


def toggle_deck(title, process, temperature, vdd, netlist):
    stop = 3 * TOGGLE_PERIOD
    half = TOGGLE_PERIOD / 2
    low, high = RESISTANCES
    return "\n".join([
        header(title, process, temperature, netlist),
        f"vdd VDD 0 {vdd}",
        f"vbias VBIAS 0 {VBIAS}",
        f"vtoggle toggle 0 pulse(0 1 {half - TOGGLE_EDGE / 2:g} {TOGGLE_EDGE:g} {TOGGLE_EDGE:g} "
        f"{half - TOGGLE_EDGE:g} {TOGGLE_PERIOD:g})",
        f"bmtj MTJ 0 i = v(MTJ) / ({low} + {high - low} * v(toggle))",
        ".nodeset v(xconveyor.ngate)=1.1",
        ".control",
        f"tran 0.05n {stop:g}",
        "wrdata toggle.txt v(mtj) v(toggle)",
        ".endc",
        ".end",
        "",
    ])


def start_up_deck(title, process, temperature, vdd, netlist, ramp, order, resistance):
    if order == "before":
        bias = f"vbias VBIAS 0 {VBIAS}"
    else:
        bias = f"vbias VBIAS 0 pwl(0 0 {ramp:g} 0 {2 * ramp:g} {VBIAS})"
    stop = 3 * ramp + 2e-6
    return "\n".join([
        header(title, process, temperature, netlist),
        f"vdd VDD 0 pwl(0 0 {ramp:g} {vdd})",
        bias,
        f"rmtj MTJ 0 {resistance}",
        ".control",
        f"tran {min(ramp / 100, 0.1e-9 if ramp < 1e-6 else 100e-9):g} {stop:g} uic",
        "wrdata start.txt v(mtj)",
        ".endc",
        ".end",
        "",
    ])


def running_deck(title, process, temperature, vdd, with_start_up, without):
    lines = [f"* {title}",
             f".lib {ngspice_jobs.model_library()} {process}",
             f".temp {temperature}",
             with_start_up,
             without.replace("r2v_conveyor", "r2v_conveyor_bare"),
             "xconveyor VDD 0 VBIAS MTJ PGATE PCASC r2v_conveyor",
             "xbare VDD 0 VBIAS BARE BAREG BAREC r2v_conveyor_bare",
             f"vdd VDD 0 {vdd}", f"vbias VBIAS 0 {VBIAS}",
             f"rmtj MTJ 0 {RESISTANCES[0]}", f"rbare BARE 0 {RESISTANCES[0]}",
             ".nodeset v(xbare.ngate)=1.1",
             ".control"]
    for resistance in RESISTANCES:
        lines += [f"alter rmtj resistance = {resistance}",
                  f"alter rbare resistance = {resistance}",
                  "op",
                  "let value = (v(mtj) - v(bare)) * 1e6",
                  f'echo "shift_{resistance} = $&value"',
                  "let value = v(mtj) * 1000",
                  f'echo "vmtj_{resistance} = $&value"']
        for label, device, kind in (("branch", "xm3", "nfet"), ("replica", "xm6", "nfet"),
                                    ("pbias", "xm17", "pfet"), ("nbias", "xm21", "nfet"),
                                    ("startup", "xm24", "pfet"), ("pulldown", "xm23", "nfet")):
            lines += [f"let value = abs(@m.xconveyor.{device}.m{MODELS[kind]}[id]) * 1e6",
                      f'echo "{label}_{resistance} = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# measurements

def window_limits(rows):
    """V_mtj min/max per state from 10 ns after each toggle to the next, and settling times."""
    half = TOGGLE_PERIOD / 2
    states = {RESISTANCES[0]: [], RESISTANCES[1]: []}
    settle = {band: 0.0 for band in SETTLE_BANDS}
    for index in range(2, round(rows[-1][0] / half)):
        start, end = index * half, (index + 1) * half - TOGGLE_EDGE / 2
        resistance = RESISTANCES[index % 2]
        inside = [(time_point, value) for time_point, value, _ in rows if start <= time_point <= end]
        if len(inside) < 10:
            raise ngspice_jobs.SimulationError("too few transient points in a toggle window")
        states[resistance] += [value for time_point, value in inside if time_point >= start + 10e-9]
        final = inside[-1][1]
        for band in SETTLE_BANDS:
            last_out = start
            for time_point, value in inside:
                if abs(value - final) * 1000 > band:
                    last_out = time_point
            settle[band] = max(settle[band], last_out - start)
    for resistance, values in states.items():
        if not values:
            raise ngspice_jobs.SimulationError(f"no window samples for {resistance} ohm")
    return ({resistance: (min(values) * 1000, max(values) * 1000) for resistance, values in states.items()},
            settle)


def settle_time(rows, low, high):
    """Time from 0 to V_mtj entering [low, high] for good, or None when it ends outside."""
    if not low <= rows[-1][1] <= high:
        return None
    last_out = 0.0
    for time_point, value in rows:
        if not low <= value <= high:
            last_out = time_point
    return last_out


def read_toggle(key, corner):
    rows = ngspice_jobs.table_file(OUTPUT / f"toggle_{key}_{corner}" / "toggle.txt", 4)
    return window_limits([(row[0], row[1], row[3]) for row in rows])


def read_start(folder):
    rows = ngspice_jobs.table_file(OUTPUT / folder / "start.txt", 2)
    return settle_time(rows, *START_TARGET), rows[-1][1]


def kit_report(kit, corner_list, nmos_length, pmos_length):
    lines = [f"kit parameters (K in uA/V2, V_T in V), NMOS at L = {nmos_length:g} and {SHORT_NMOS:g} um, "
             f"PMOS at L = {pmos_length:g} um",
             f"{'corner':8} {'K_N':>6} {'V_TN':>6} {'K_N0.5':>7} {'V_TN0.5':>7} {'K_P':>6} {'V_TP':>7}"]
    for name, *_ in corner_list:
        k_n, v_n = kit[(name, "nfet", nmos_length)]
        k_s, v_s = kit[(name, "nfet", SHORT_NMOS)]
        k_p, v_p = kit[(name, "pfet", pmos_length)]
        lines.append(f"{name:8} {k_n * 1e6:6.1f} {v_n:6.3f} {k_s * 1e6:7.1f} {v_s:7.3f} "
                     f"{k_p * 1e6:6.1f} {-v_p:7.3f}")
    return lines


def sizing_report(rows, instances):
    by_device = devices(instances)
    lines = [f"{'corner':8} {'VDD':>4} {'D':>6} {'W/L 3,6':>8} {'W/L 1,2,4,5':>11}"]
    for name, supply, room, need_n, need_p in rows:
        lines.append(f"{name:8} {supply:4.1f} {room:6.3f} {need_n:8.1f} {need_p:11.1f}")
    need_n, need_p = check_sizes(instances, rows)
    lines.append(f"largest W/L: M3, M6 {need_n:.1f}, PMOS {need_p:.1f}; with margin {MARGIN}: "
                 f"{need_n * MARGIN:.1f}, {need_p * MARGIN:.1f}; drawn M3 {aspect(by_device['M3']):.1f}, "
                 f"M1 {aspect(by_device['M1']):.1f}")
    return lines


def build_decks(corner_list, instances, variants):
    decks = {}
    for key, netlist in variants:
        for name, process, vdd, temperature in corner_list:
            decks[f"op_{key}_{name}"] = operating_deck(
                f"conveyor clamp, variant {key} at {name}", process, temperature, vdd, netlist,
                nodeset=key != "chosen")
            if name in ("tt", "ss_cold"):
                decks[f"toggle_{key}_{name}"] = toggle_deck(
                    f"conveyor toggle, variant {key} at {name}", process, temperature, vdd, netlist)

    chosen = SUBCIRCUIT.read_text()
    name, process, vdd, temperature = next(corner for corner in ngspice_jobs.corners() if corner[0] == "tt")
    for seed in MISMATCH_SEEDS:
        deck = operating_deck(f"conveyor clamp, tt mismatch seed {seed}", "tt_mm", temperature, vdd,
                              chosen, nodeset=False)
        decks[f"mismatch_{seed}"] = deck.replace("\n.lib ", f"\n.option seed={seed}\n.lib ", 1)

    bare = without_start_up(instances)
    for name, process, vdd, temperature in corner_list:
        decks[f"running_{name}"] = running_deck(f"start-up running current at {name}", process,
                                                temperature, vdd, chosen, bare)
        for ramp_name, ramp in RAMPS.items():
            for order in ORDERS:
                for circuit, resistance in START_CASES:
                    netlist = chosen if circuit == "startup" else bare
                    decks[f"start_{circuit}_{name}_{ramp_name}_{order}_{resistance}"] = start_up_deck(
                        f"conveyor start-up, {circuit} at {name}, {ramp_name} ramp, VBIAS {order}",
                        process, temperature, vdd, netlist, ramp, order, resistance)
    return decks


RAMPS = {"fast": 10e-9, "slow": 100e-6}
ORDERS = ("before", "after")
START_CASES = (("startup", 500), ("startup", 1000), ("bare", 500), ("bare", 1000))


def topology_report(logs, corner_list, variants):
    names = [corner[0] for corner in corner_list]
    lines = [f"V_mtj in mV over {', '.join(names)} at VDD - 0.1, VDD and VDD + 0.1 V, R_mtj 500 and 1000 ohm",
             f"{'variant':8} {'min':>6} {'max':>6}  {'worst case':30} {'target':6} {'spec':4} "
             f"{'toggle min':>10} {'toggle max':>10} {'settle ns':>9}",
             f"  (toggle: V_mtj window min and max at tt and ss_cold, settle: to {SETTLE_BANDS[0]:g} mV)"]
    verdicts = {}
    for key, _ in variants:
        readings = []
        for name, _, vdd, _ in corner_list:
            found = ngspice_jobs.values(logs[f"op_{key}_{name}"], operating_names(), f"op_{key}_{name}")
            for step in SUPPLY_STEPS:
                for resistance in RESISTANCES:
                    readings.append((found[f"vmtj_{supply_label(step)}_{resistance}"],
                                     f"{name} {vdd + step:.1f} V {resistance} ohm"))
        low = min(readings)[0]
        high = max(readings)[0]
        worst = max(readings, key=lambda reading: abs(reading[0] - VBIAS * 1000))
        target = "pass" if TARGET[0] <= low and high <= TARGET[1] else "miss"
        spec = "pass" if WINDOW[0] <= low and high <= WINDOW[1] else "miss"
        verdicts[key] = target
        window_values = []
        settle = 0.0
        for name in ("tt", "ss_cold"):
            if name in names:
                limits, settled = read_toggle(key, name)
                window_values += [value for pair in limits.values() for value in pair]
                settle = max(settle, settled[SETTLE_BANDS[0]])
        lines.append(f"{key:8} {low:6.1f} {high:6.1f}  {worst[1] + f' {worst[0]:.1f}':30} {target:6} "
                     f"{spec:4} {min(window_values):10.1f} {max(window_values):10.1f} {settle * 1e9:9.1f}")
    for key, description in VARIANTS.items():
        lines.append(f"  {key}: {description}")
    return lines, verdicts


def chosen_report(logs, corner_list):
    columns = [(step, resistance) for step in SUPPLY_STEPS for resistance in RESISTANCES]
    lines = ["chosen topology, V_mtj in mV at VDD - 0.1, VDD, VDD + 0.1 V (500 and 1000 ohm each), "
             "supply current in uA at VDD and 500 ohm",
             f"{'corner':8} " + " ".join(f"{supply_label(step)[:3]} {resistance:>4}" for step, resistance in columns)
             + f" {'I_VDD':>7}"]
    for name, *_ in corner_list:
        found = ngspice_jobs.values(logs[f"op_chosen_{name}"], operating_names(), f"op_chosen_{name}")
        lines.append(f"{name:8} " + " ".join(f"{found[f'vmtj_{supply_label(step)}_{resistance}']:8.2f}"
                                              for step, resistance in columns)
                     + f" {found['isupply_nominal_500']:7.1f}")
    lines += ["", "chosen topology, 10 MHz toggle: V_mtj from 10 ns after each toggle to the next (mV), "
              f"settling to {' and '.join(f'{band:g}' for band in SETTLE_BANDS)} mV"]
    for name in ("tt", "ss_cold"):
        if name in [corner[0] for corner in corner_list]:
            limits, settled = read_toggle("chosen", name)
            lines.append(f"{name:8} 500 ohm {limits[500][0]:.2f} to {limits[500][1]:.2f}, "
                         f"1 kohm {limits[1000][0]:.2f} to {limits[1000][1]:.2f}, settle " + ", ".join(f"{settled[band] * 1e9:.1f}" for band in SETTLE_BANDS) + " ns")
    return lines


def mismatch_report(logs):
    columns = [(step, resistance) for step in SUPPLY_STEPS for resistance in RESISTANCES]
    samples = []
    for seed in MISMATCH_SEEDS:
        found = ngspice_jobs.values(logs[f"mismatch_{seed}"], operating_names(), f"mismatch_{seed}")
        samples.append({column: found[f"vmtj_{supply_label(column[0])}_{column[1]}"] for column in columns})
    lines = [f"mismatch at tt (tt_mm), seeds {MISMATCH_SEEDS.start} to {MISMATCH_SEEDS.stop - 1}, V_mtj in mV"]
    for step, resistance in columns:
        values = [sample[(step, resistance)] for sample in samples]
        lines.append(f"  {supply_label(step):8} {resistance:5} ohm  min {min(values):7.2f}  max {max(values):7.2f}")
    flat = [value for sample in samples for value in sample.values()]
    return lines, (min(flat), max(flat))


def start_up_report(logs, corner_list):
    lines = ["start-up from discharged nodes, time from the start of the VDD ramp to V_mtj inside "
             f"{START_TARGET[0] * 1000:.0f} to {START_TARGET[1] * 1000:.0f} mV for good (us), "
             "or the final V_mtj when it never gets there",
             f"{'corner':8} {'ramp':5} {'VBIAS':6} " + " ".join(
                 f"{circuit + ' ' + str(resistance):>14}" for circuit, resistance in START_CASES)]
    started = {}
    for name, *_ in corner_list:
        for ramp_name in RAMPS:
            for order in ORDERS:
                cells = []
                for circuit, resistance in START_CASES:
                    key = f"start_{circuit}_{name}_{ramp_name}_{order}_{resistance}"
                    settled, final = read_start(key)
                    started[key] = settled is not None
                    cells.append(f"off {final * 1000:.3f} mV" if settled is None else f"{settled * 1e6:.3f}")
                lines.append(f"{name:8} {ramp_name:5} {order:6} " + " ".join(f"{cell:>14}" for cell in cells))

    labels = ("shift", "vmtj", "branch", "replica", "pbias", "nbias", "startup", "pulldown")
    lines += ["", "running state at VDD: V_mtj shift by the start-up (uV), V_mtj (mV), drain currents (uA) of "
              "M3, M6, M17, M21, M24, M23",
              f"{'corner':8} {'R':>5} " + " ".join(f"{label:>9}" for label in labels)]
    for name, *_ in corner_list:
        found = ngspice_jobs.values(logs[f"running_{name}"],
                                    [f"{label}_{resistance}" for label in labels for resistance in RESISTANCES],
                                    f"running_{name}")
        for resistance in RESISTANCES:
            lines.append(f"{name:8} {resistance:5} " + " ".join(
                f"{found[f'{label}_{resistance}']:9.4g}" for label in labels))
    return lines, started


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--quick", action="store_true", help="tt and ss_cold only")
    parser.add_argument("--reuse", action="store_true", help="report from the runs already in build/")
    arguments = parser.parse_args()

    started = time.monotonic()
    corner_list = ngspice_jobs.corners()
    if arguments.quick:
        corner_list = [corner for corner in corner_list if corner[0] in ("tt", "ss_cold")]
    instances = read_subcircuit()
    check_layout_rules(instances)
    by_device = devices(instances)
    pmos_length = by_device["M1"][0].length
    nmos_length = by_device["M3"][0].length

    lengths = sorted({("nfet", nmos_length), ("nfet", SHORT_NMOS), ("pfet", pmos_length)})
    kit = kit_provisional.kit_table(lengths, [corner[0] for corner in corner_list])
    report = [f"generated by python3 study/conveyor_topology.py{' --quick' if arguments.quick else ''}",
              ngspice_jobs.model_check(), ""]
    report += kit_report(kit, corner_list, nmos_length, pmos_length) + [""]
    report += sizing_report(sizing(kit, corner_list, nmos_length, pmos_length), instances) + [""]

    variants = variant_set(instances)
    decks = build_decks(corner_list, instances, variants)
    if arguments.reuse:
        logs = {name: (OUTPUT / name / "log.txt").read_text() for name in decks}
    else:
        logs = ngspice_jobs.run_decks(decks, "conveyor")

    lines, verdicts = topology_report(logs, corner_list, variants)
    report += lines + [""]
    report += chosen_report(logs, corner_list) + [""]
    lines, (mismatch_low, mismatch_high) = mismatch_report(logs)
    report += lines + [""]
    lines, started_cases = start_up_report(logs, corner_list)
    report += lines + [""]
    report.append(f"{len(decks) + 3 * len(corner_list)} ngspice runs in {time.monotonic() - started:.0f} s")

    text = "\n".join(report) + "\n"
    (OUTPUT / "topology.txt").write_text(text)
    print(text)

    problems = []
    if verdicts["chosen"] != "pass":
        problems.append("the chosen topology misses the V_mtj design target")
    if not TARGET[0] <= mismatch_low and mismatch_high <= TARGET[1]:
        problems.append("a mismatch sample misses the V_mtj design target")
    problems += [f"{key} did not start" for key, done in started_cases.items()
                 if key.startswith("start_startup") and not done]
    for problem in problems:
        print(f"FAIL: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
