"""Conveyor sizes by equations (1) and (2) of the reference paper, written into the schematic.

python -m arete.sizing [--table doc/kit_parameters.csv] [--limits signoff/r2v.limits.toml]
                       [--schematic xschem/r2v_conveyor.sch] [--write]
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .devices import INSTANCE_WIDTH_MAX_UM
from .geometry import grid

VBIAS = 0.1
RESISTANCE_MIN = 500.0
MARGIN = 1.25
SUPPLY_STEP = 0.1
# M3 follows the next R_mtj edge as a source follower with its gate held, so the clamp's excursion at the
# end of a window is I dR / (1 + (gm3 + gmbs3) R), and equation (1) is only a lower bound: M3 and M6 are
# drawn at twice the width that the bound and the margin ask (Read circuit, Clamp at the hot corners)
FOLLOWER_STIFFNESS = 2.0


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """Devices sized together: one length, one finger width, each device split into equal instances."""
    devices: tuple
    kind: str
    equation: int
    length_um: float
    finger_um: float
    instances: int
    step: int
    dummies: tuple = ()
    stiffness: float = 1.0


# M3 and M6 are two instances each, each on two strips in common centroid, so their fingers come in fours;
# the PMOS devices are two instances each, interdigitated, so each instance takes an even count
GROUPS = (
    Group(("M3", "M6"), "nfet", 1, 1.0, 6.25, 2, 4, ("MD1", "MD2"), FOLLOWER_STIFFNESS),
    Group(("M1", "M2", "M4", "M5"), "pfet", 2, 0.5, 7.125, 2, 2, ("MD16", "MD17", "MD18")),
)


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    headroom: float
    nmos: float
    pmos: float


@dataclass(frozen=True)
class Size:
    device: str
    instances: tuple
    length_um: float
    width_um: float
    fingers: int
    needed: float
    stiffness: float = 1.0

    @property
    def aspect(self):
        return len(self.instances) * self.width_um / self.length_um


def headroom(vdd, threshold_n, threshold_p, vbias=VBIAS):
    return vdd - threshold_p - max(threshold_p, threshold_n) - vbias


def minimum_aspect(k_value, vdd, threshold_n, threshold_p, vbias=VBIAS, resistance=RESISTANCE_MIN):
    """Equation (1) with K_N, or equation (2) with K_P."""
    room = headroom(vdd, threshold_n, threshold_p, vbias)
    if room <= 0:
        raise SizingError(f"no headroom at VDD = {vdd:g} V (V_TN {threshold_n:.3f}, |V_TP| {threshold_p:.3f})")
    return 18 * vbias / (k_value * resistance) / room ** 2


def supplies(corners):
    """Each corner at its own VDD, and every corner at VDD_min - 0.1 V and VDD_max + 0.1 V."""
    low = min(corner.vdd for corner in corners) - SUPPLY_STEP
    high = max(corner.vdd for corner in corners) + SUPPLY_STEP
    return [(corner, vdd) for corner in corners for vdd in sorted({corner.vdd, round(low, 6), round(high, 6)})]


def evaluate(corners, table):
    points = []
    for corner, vdd in supplies(corners):
        try:
            nfet = table[(corner.name, "nfet")]
            pfet = table[(corner.name, "pfet")]
        except KeyError as missing:
            raise SizingError(f"the parameter table has no entry for {missing}") from None
        points.append(Point(corner.name, vdd, headroom(vdd, nfet.vt, pfet.vt),
                            minimum_aspect(nfet.k, vdd, nfet.vt, pfet.vt),
                            minimum_aspect(pfet.k, vdd, nfet.vt, pfet.vt)))
    if not points:
        raise SizingError("no corners to size at")
    return points


def worst(points, equation):
    key = (lambda point: point.nmos) if equation == 1 else (lambda point: point.pmos)
    return max(points, key=key)


def size_group(group, needed):
    """Whole fingers of the group's width, at least the margin over the equation, in equal instances."""
    grid(group.finger_um)
    target = MARGIN * group.stiffness * needed * group.length_um
    per_instance = math.ceil(target / group.instances / group.finger_um - 1e-9)
    per_instance = group.step * math.ceil(per_instance / group.step)
    width = per_instance * group.finger_um
    if width > INSTANCE_WIDTH_MAX_UM + 1e-9:
        raise SizingError(
            f"{', '.join(group.devices)}: {width:g} um per instance is over {INSTANCE_WIDTH_MAX_UM} um; "
            f"add instances to the schematic and to the group")
    sizes = []
    for device in group.devices:
        names = (device,) if group.instances == 1 else tuple(
            device + chr(ord("A") + index) for index in range(group.instances))
        sizes.append(Size(device, names, group.length_um, round(width, 6), per_instance, needed, group.stiffness))
    return sizes


def sizes(points):
    result = []
    for group in GROUPS:
        point = worst(points, group.equation)
        result += size_group(group, point.nmos if group.equation == 1 else point.pmos)
    return result


# schematic

INSTANCE = re.compile(r"^C \{[^}]*\} [-\d. ]+\{name=(\w+)\n(.*?)\n\}$", re.MULTILINE | re.DOTALL)


def _set(block, key, value, name):
    pattern = re.compile(rf"^{key}=\S+$", re.MULTILINE)
    if len(pattern.findall(block)) != 1:
        raise SizingError(f"instance {name} has no single {key}= line")
    return pattern.sub(f"{key}={value}", block)


def apply(text, device_sizes):
    """The schematic text with W, L and nf set on every sized instance, and the group's dummies rescaled."""
    wanted = {}
    for size in device_sizes:
        for name in size.instances:
            wanted[name] = (f"{size.length_um:g}", f"{size.width_um:g}", str(size.fingers))
    finger_of = {}
    for group in GROUPS:
        for name in group.dummies:
            finger_of[name] = (group.length_um, group.finger_um)
    found = set()

    def replace(match):
        name, body = match.group(1), match.group(2)
        if name in wanted:
            length, width, fingers = wanted[name]
        elif name in finger_of:
            length_um, finger_um = finger_of[name]
            count = re.search(r"^nf=(\d+)$", body, re.MULTILINE)
            if not count:
                raise SizingError(f"dummy {name} has no nf= line")
            length, width, fingers = f"{length_um:g}", f"{int(count.group(1)) * finger_um:g}", count.group(1)
        else:
            return match.group(0)
        found.add(name)
        body = _set(body, "L", length, name)
        body = _set(body, "W", width, name)
        body = _set(body, "nf", fingers, name)
        return match.group(0).replace(match.group(2), body)

    result = INSTANCE.sub(replace, text)
    missing = sorted((set(wanted) | set(finger_of)) - found)
    if missing:
        raise SizingError(f"the schematic has no instance {', '.join(missing)}")
    return result


def report(points, device_sizes):
    lines = [f"{'corner':8} {'VDD':>5} {'D':>6} {'W/L (1)':>8} {'W/L (2)':>8}"]
    for point in points:
        lines.append(f"{point.corner:8} {point.vdd:5.2f} {point.headroom:6.3f} {point.nmos:8.1f} {point.pmos:8.1f}")
    for size in device_sizes:
        factors = f" x {MARGIN}" + (f" x {size.stiffness:g}" if size.stiffness != 1 else "")
        lines.append(f"{size.device}: {len(size.instances)} x W={size.width_um:g} L={size.length_um:g} "
                     f"nf={size.fingers}, W/L {size.aspect:.1f} for {size.needed:.1f}{factors} = "
                     f"{size.needed * MARGIN * size.stiffness:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arete.sizing")
    parser.add_argument("--table", default="doc/kit_parameters.csv")
    parser.add_argument("--limits", default="signoff/r2v.limits.toml")
    parser.add_argument("--schematic", default="xschem/r2v_conveyor.sch")
    parser.add_argument("--write", action="store_true", help="write the sizes into the schematic")
    arguments = parser.parse_args(argv)

    try:
        corners = kit.read_corners(arguments.limits)
        table = kit.read_table(arguments.table)
        points = evaluate(corners, table)
        device_sizes = sizes(points)
        path = Path(arguments.schematic)
        text = path.read_text()
        updated = apply(text, device_sizes)
    except (kit.KitError, SizingError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(report(points, device_sizes))
    if arguments.write:
        path.write_text(updated)
        print(f"sizing: wrote {path}")
        return 0
    if updated != text:
        print(f"sizing: {path} differs from the sizes above; run python -m arete.sizing --write", file=sys.stderr)
        return 1
    print(f"sizing: {path} holds these sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
