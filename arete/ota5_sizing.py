"""Sizes of the five-transistor OTA ota5 from the kit's square-law parameters, output conductance and mismatch.

python -m arete.ota5_sizing [--table doc/kit_parameters.csv] [--conductance doc/ota5_conductance.csv]
                            [--limits signoff/ota5.limits.toml] [--schematic xschem/ota5.sch] [--write]
python -m arete.ota5_sizing --characterise [--out build/kit/ota5_conductance.csv]
"""

import argparse
import concurrent.futures
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .devices import FINGER_WIDTH_MIN_UM, INSTANCE_WIDTH_MAX_UM
from .pdk import kit_file
from .sizing import INSTANCE, _set

# bench conditions of the specification
BIAS_A = 20e-6
INPUT_V = 2.0
LOAD_F = 1e-12

TAIL_RATIO = 1

# the pair carries the UGF row through gm = 2 I_D / V_ov, which the square law overstates in moderate
# inversion, and the output also holds the drains of M2 and M4 and sees the mirror's pole-zero pair
UGF_MARGIN = 2.0
GAIN_MARGIN = 2.0
OFFSET_MARGIN = 2.0
# a sigma taken over 20 samples lies within 1.3 times the true one in about 19 draws of 20
SIGMA_MARGIN = 1.6
SUPPLY_MARGIN = 1.2

# the tail's overdrive at tt, and what the follower leaves M5 at the worst corner beyond it; the square law
# has no body effect, which raises V_GS of M1 and M2 by 0.1 to 0.25 V at their source of about 0.8 V
TAIL_OVERDRIVE_V = 0.3
TAIL_SPARE_V = 0.3

LENGTH_STEP_UM = 0.5
FINGER_STEP_UM = 0.25

# the devices of the conductance sweep: L, finger width and fingers, biased at I_D with |V_DS| = 1 V
CONDUCTANCE_DEVICES = {"nfet": (4.0, 4.0, 8), "pfet": (4.0, 3.0, 4)}
CONDUCTANCE_VDS = 1.0
CONDUCTANCE_HEADER = "corner,device,length_um,lambda_per_v"

MISMATCH_FILE = "libs.tech/combined/continuous/models_global.spice"


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    offset_v: float
    sigma_v: float
    gain: float
    ugf_hz: float
    supply_a: float


@dataclass(frozen=True)
class Device:
    """One schematic device: its kind, fixed length or None, finger count, and the dummies drawn beside it."""
    name: str
    kind: str
    fingers: int
    dummies: tuple = ()


# the pair in two rows of ABBA over BAAB with 4 fingers of each device in a row, so that both ends of a row
# are TAIL; the mirrors interdigitated as AABBBBAA with their supply at the ends
DEVICES = {
    "pair": (Device("M1", "nfet", 8, (("MD1", 4),)), Device("M2", "nfet", 8)),
    "load": (Device("M3", "pfet", 4, (("MD2", 2),)), Device("M4", "pfet", 4)),
    "tail": (Device("M5", "nfet", 4, (("MD3", 2),)), Device("M6", "nfet", 4)),
}
TAIL_LENGTH_UM = 2.0


@dataclass(frozen=True)
class Size:
    group: str
    length_um: float
    finger_um: float
    fingers: int

    @property
    def width_um(self):
        return round(self.finger_um * self.fingers, 6)

    @property
    def aspect(self):
        return self.width_um / self.length_um

    @property
    def area_um2(self):
        return self.width_um * self.length_um


@dataclass(frozen=True)
class Design:
    sizes: dict
    lines: list


# inputs

def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such limits file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    try:
        offset = rows["offset"]
        if offset["min"] != -offset["max"]:
            raise SizingError(f"{path}: the offset row is not symmetric ({offset['min']} to {offset['max']} mV)")
        return Limits(offset["max"] * 1e-3, rows["offset_sigma"]["max"] * 1e-3, 10 ** (rows["dc_gain"]["min"] / 20),
                      rows["unity_gain_frequency"]["min"] * 1e6, rows["supply_current"]["max"] * 1e-6)
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: no row or bound {error} of the ota5 specification") from None


def mismatch(path=None):
    """A_VT of one device in V um for nfet and pfet, from the kit's matching constants."""
    path = Path(path) if path else kit_file(MISMATCH_FILE, SizingError, "matching constants")
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error}") from None
    found = {}
    for device in kit.DEVICE_TYPES:
        values = re.findall(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}_g5v0d10v5\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise SizingError(f"{path}: {len(values)} matching constants of {device}_g5v0d10v5, expected 1")
        try:
            found[device] = float(values[0])
        except ValueError:
            raise SizingError(f"{path}: the matching constant of {device} is {values[0]!r}") from None
        if not 0 < found[device] < 1:
            raise SizingError(f"{path}: the matching constant of {device} is {values[0]}, not a V um figure")
    return found


def read_conductance(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such conductance table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise SizingError(f"{path}: the first line does not say how the table was generated")
    if len(lines) < 2 or lines[1].strip() != CONDUCTANCE_HEADER:
        raise SizingError(f"{path}: the second line is not the header {CONDUCTANCE_HEADER}")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4 or fields[1] not in kit.DEVICE_TYPES:
            raise SizingError(f"{path}: line {number} is not corner, device, L and lambda: {line.strip()!r}")
        try:
            length, value = float(fields[2]), float(fields[3])
        except ValueError:
            raise SizingError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not (math.isfinite(length) and math.isfinite(value) and length > 0 and value > 0):
            raise SizingError(f"{path}: line {number} needs a positive L and lambda: {line.strip()!r}")
        if (fields[0], fields[1]) in table:
            raise SizingError(f"{path}: {fields[0]} {fields[1]} is given twice")
        table[(fields[0], fields[1])] = (length, value)
    if not table:
        raise SizingError(f"{path}: no conductances")
    return table


# conductance sweep

def conductance_deck(corner, library):
    lines = [f"* ota5 output conductance at {corner.name}", f".lib {library} {corner.process}",
             f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}"]
    bias = BIAS_A * TAIL_RATIO / 2
    for device, (length, finger, fingers) in CONDUCTANCE_DEVICES.items():
        model = kit.MODELS[device]
        size = f"L={length:g} W={finger * fingers:g} nf={fingers}"
        if device == "nfet":
            lines += [f"iref_{device} 0 g_{device} {bias:g}", f"xref_{device} g_{device} g_{device} 0 0 {model} {size}",
                      f"xdut_{device} d_{device} g_{device} 0 0 {model} {size}",
                      f"vds_{device} d_{device} 0 {CONDUCTANCE_VDS:g}"]
        else:
            lines += [f"iref_{device} g_{device} 0 {bias:g}",
                      f"xref_{device} g_{device} g_{device} vdd vdd {model} {size}",
                      f"xdut_{device} d_{device} g_{device} vdd vdd {model} {size}",
                      f"vds_{device} d_{device} 0 {corner.vdd - CONDUCTANCE_VDS:g}"]
    lines += [".control", "op"]
    for device in CONDUCTANCE_DEVICES:
        probe = f"@m.xdut_{device}.m{kit.MODELS[device]}"
        lines += [f"let lambda_{device} = {probe}[gds] / abs({probe}[id])", f"print lambda_{device}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_lambdas(text, run):
    found = {}
    for device in CONDUCTANCE_DEVICES:
        printed = re.findall(rf"^lambda_{device} = (\S+)$", text, re.MULTILINE)
        if len(printed) != 1:
            raise SizingError(f"{run}: lambda_{device} printed {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise SizingError(f"{run}: lambda_{device} = {printed[0]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{run}: lambda_{device} = {printed[0]!r} is not a positive number")
        found[device] = value
    return found


def characterise(limits_path, run_dir, jobs=2):
    corners = kit.read_corners(limits_path)
    library = kit.model_library()

    def one(corner):
        folder = Path(run_dir) / corner.name
        try:
            kit.run_deck(folder, conductance_deck(corner, library))
        except kit.KitError as error:
            raise SizingError(str(error)) from None
        return read_lambdas((folder / "ngspice.out").read_text(errors="replace"), folder)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, corners))
    table = {}
    for corner, found in zip(corners, results):
        for device, value in found.items():
            table[(corner.name, device)] = (CONDUCTANCE_DEVICES[device][0], value)
    return table


def write_conductance(table, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {command}", CONDUCTANCE_HEADER]
    for (corner, device), (length, value) in table.items():
        lines.append(f"{corner},{device},{length:g},{value:.5g}")
    path.write_text("\n".join(lines) + "\n")


# equations

def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def lambda_at(conductance, corner, device, length_um):
    """Channel-length modulation scaled as 1 / L from the swept length."""
    swept, value = conductance[(corner, device)]
    return value * swept / length_um


def size_of(group, aspect, area_um2, least_length_um=0.0):
    """The group's devices at this W/L with at least this area and length, on the length and finger steps."""
    fingers = DEVICES[group][0].fingers
    length = max(round_up(math.sqrt(area_um2 / aspect), LENGTH_STEP_UM), round_up(least_length_um, LENGTH_STEP_UM))
    finger = round_up(aspect * length / fingers, FINGER_STEP_UM)
    if finger < FINGER_WIDTH_MIN_UM:
        raise SizingError(f"{group}: a finger of {finger:g} um is under the {FINGER_WIDTH_MIN_UM} um of the model bins")
    if finger * fingers > INSTANCE_WIDTH_MAX_UM + 1e-9:
        raise SizingError(f"{group}: W = {finger * fingers:g} um is over {INSTANCE_WIDTH_MAX_UM} um; add fingers")
    return Size(group, length, finger, fingers)


def design(corners, table, conductance, limits, mismatch_v_um):
    """Sizes of the pair, the load and the tail, with the lines that show each step."""
    lines = []

    def parameters(corner):
        try:
            return table[(corner.name, "nfet")], table[(corner.name, "pfet")]
        except KeyError as missing:
            raise SizingError(f"the parameter table has no entry for {missing}") from None

    for corner in corners:
        parameters(corner)
        for device in kit.DEVICE_TYPES:
            if (corner.name, device) not in conductance:
                raise SizingError(f"the conductance table has no entry for ('{corner.name}', '{device}')")
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise SizingError("the limits file has no corner tt")

    # tail and supply
    tail = TAIL_RATIO * BIAS_A
    drain = tail / 2
    supply = BIAS_A + tail
    lines.append(f"supply: I_B + I_T = {BIAS_A * 1e6:g} + {tail * 1e6:g} uA = {supply * 1e6:g} uA, "
                 f"at most {limits.supply_a * 1e6:g} / {SUPPLY_MARGIN} = {limits.supply_a / SUPPLY_MARGIN * 1e6:.1f} uA")
    if supply > limits.supply_a / SUPPLY_MARGIN:
        raise SizingError(f"the bias and tail take {supply * 1e6:g} uA, over {limits.supply_a / SUPPLY_MARGIN * 1e6:.1f} uA")

    # pair: overdrive from the UGF row, W/L at the weakest K_N, area from the pair's share of the sigma
    overdrive = 2 * drain / (UGF_MARGIN * 2 * math.pi * limits.ugf_hz * LOAD_F)
    weakest = min(corners, key=lambda corner: parameters(corner)[0].k)
    k_n = parameters(weakest)[0].k
    pair_aspect = 2 * drain / (k_n * overdrive ** 2)
    share = limits.sigma_v / SIGMA_MARGIN / math.sqrt(2)
    pair_area = 2 * mismatch_v_um["nfet"] ** 2 / share ** 2
    pair = size_of("pair", pair_aspect, pair_area)
    lines.append(f"pair: V_ov1 = 2 I_D / ({UGF_MARGIN} 2 pi f_u C_L) = {overdrive * 1e3:.1f} mV; "
                 f"W/L = 2 I_D / (K_N V_ov1^2) = {pair_aspect:.2f} at {weakest.name} (K_N {k_n * 1e6:.2f} uA/V2); "
                 f"W L >= 2 A_N^2 / sigma_n^2 = {pair_area:.1f} um2 for sigma_n = {share * 1e3:.3f} mV")

    # load: overdrive that puts X at the input at tt, area from its share of the sigma through gm3 / gm1
    k_p_typical, v_tp_typical = parameters(typical)[1].k, parameters(typical)[1].vt
    n_typical = parameters(typical)[0]
    load_overdrive = typical.vdd - v_tp_typical - INPUT_V
    if load_overdrive <= 0.05:
        raise SizingError(f"|V_TP| of {v_tp_typical:.3f} V leaves no overdrive for the load at {typical.vdd:g} V")
    load_aspect = 2 * drain / (k_p_typical * load_overdrive ** 2)
    pair_overdrive_typical = math.sqrt(2 * drain / (n_typical.k * pair.aspect))
    ratio = pair_overdrive_typical / load_overdrive
    load_area = 2 * mismatch_v_um["pfet"] ** 2 * ratio ** 2 / share ** 2
    lines.append(f"load: V_ov3 = VDD - |V_TP| - V_in = {load_overdrive * 1e3:.1f} mV at tt; "
                 f"W/L = {load_aspect:.2f}; gm3 / gm1 = {ratio:.3f}; W L >= {load_area:.1f} um2")

    # load length: gain row and systematic offset at every corner, with lambda scaled as 1 / L
    least = 0.0
    for corner in corners:
        nfet, pfet = parameters(corner)
        pair_overdrive = math.sqrt(2 * drain / (nfet.k * pair.aspect))
        load_vsg = pfet.vt + math.sqrt(2 * drain / (pfet.k * load_aspect))
        swing = corner.vdd - load_vsg - INPUT_V
        gain_needed = max(GAIN_MARGIN * limits.gain, OFFSET_MARGIN * abs(swing) / limits.offset_v)
        room = 2 / (pair_overdrive * gain_needed) - lambda_at(conductance, corner.name, "nfet", pair.length_um)
        if room <= 0:
            raise SizingError(f"{corner.name}: the pair's own conductance leaves no room for a gain of {gain_needed:.0f}")
        length = lambda_at(conductance, corner.name, "pfet", 1.0) / room
        least = max(least, length)
        lines.append(f"{corner.name:8} V_ov1 {pair_overdrive * 1e3:6.1f} mV, V_X - V_in {swing * 1e3:+7.1f} mV, "
                     f"gain needed {gain_needed:6.1f}, L3 >= {length:.2f} um")
    load = size_of("load", load_aspect, load_area, least)

    # tail: M5 = M6 at the tail's overdrive at tt, with room under the follower's source at every corner
    tail_aspect = 2 * tail / (n_typical.k * TAIL_OVERDRIVE_V ** 2)
    tail_size = Size("tail", TAIL_LENGTH_UM, round_up(tail_aspect * TAIL_LENGTH_UM / DEVICES["tail"][0].fingers,
                                                      FINGER_STEP_UM), DEVICES["tail"][0].fingers)
    for corner in corners:
        nfet = parameters(corner)[0]
        source = INPUT_V - nfet.vt - math.sqrt(2 * drain / (nfet.k * pair.aspect))
        tail_overdrive = math.sqrt(2 * tail / (nfet.k * tail_size.aspect))
        if source - tail_overdrive < TAIL_SPARE_V:
            raise SizingError(f"{corner.name}: TAIL at {source:.3f} V leaves M5 with {source - tail_overdrive:.3f} V "
                              f"over its overdrive, under {TAIL_SPARE_V} V")
    lines.append(f"tail: W/L = 2 I_T / (K_N V_ov5^2) = {tail_aspect:.2f} for V_ov5 = {TAIL_OVERDRIVE_V} V at tt")

    sizes = {"pair": pair, "load": load, "tail": tail_size}
    for group, size in sizes.items():
        names = " and ".join(device.name for device in DEVICES[group])
        lines.append(f"{names}: W = {size.width_um:g} um, L = {size.length_um:g} um, nf = {size.fingers} "
                     f"(W/L {size.aspect:.2f}, W L {size.area_um2:.1f} um2)")
    return Design(sizes, lines)


# schematic

def apply(text, sizes):
    """The schematic text with L, W and nf set on every device and its dummies."""
    wanted = {}
    for group, size in sizes.items():
        for device in DEVICES[group]:
            wanted[device.name] = (size.length_um, size.finger_um, device.fingers)
            for dummy, fingers in device.dummies:
                wanted[dummy] = (size.length_um, size.finger_um, fingers)
    found = set()

    def replace(match):
        name, body = match.group(1), match.group(2)
        if name not in wanted:
            return match.group(0)
        length, finger, fingers = wanted[name]
        found.add(name)
        body = _set(body, "L", f"{length:g}", name)
        body = _set(body, "W", f"{round(finger * fingers, 6):g}", name)
        body = _set(body, "nf", str(fingers), name)
        return match.group(0).replace(match.group(2), body)

    try:
        result = INSTANCE.sub(replace, text)
    except ValueError as error:
        raise SizingError(str(error)) from None
    missing = sorted(set(wanted) - found)
    if missing:
        raise SizingError(f"the schematic has no instance {', '.join(missing)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arete.ota5_sizing")
    parser.add_argument("--table", default="doc/kit_parameters.csv")
    parser.add_argument("--conductance", default="doc/ota5_conductance.csv")
    parser.add_argument("--limits", default="signoff/ota5.limits.toml")
    parser.add_argument("--schematic", default="xschem/ota5.sch")
    parser.add_argument("--write", action="store_true", help="write the sizes into the schematic")
    parser.add_argument("--characterise", action="store_true",
                        help="sweep the output conductance at every corner and write the table to --out")
    parser.add_argument("--out", default="build/kit/ota5_conductance.csv")
    parser.add_argument("--runs", default="build/kit/ota5_runs", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        if arguments.characterise:
            table = characterise(arguments.limits, arguments.runs, arguments.jobs)
            command = shlex.join(["python", "-m", "arete.ota5_sizing", "--characterise", "--limits", arguments.limits])
            write_conductance(table, arguments.out, command)
            print(f"ota5_sizing: wrote {arguments.out}")
            return 0
        corners = kit.read_corners(arguments.limits)
        found = design(corners, kit.read_table(arguments.table), read_conductance(arguments.conductance),
                       read_limits(arguments.limits), mismatch())
        path = Path(arguments.schematic)
        text = path.read_text()
        updated = apply(text, found.sizes)
    except (kit.KitError, SizingError, OSError) as error:
        print(f"ota5_sizing: {error}", file=sys.stderr)
        return 2
    print("\n".join(found.lines))
    if arguments.write:
        path.write_text(updated)
        print(f"ota5_sizing: wrote {path}")
        return 0
    if updated != text:
        print(f"ota5_sizing: {path} differs from the sizes above; run python -m arete.ota5_sizing --write",
              file=sys.stderr)
        return 1
    print(f"ota5_sizing: {path} holds these sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
