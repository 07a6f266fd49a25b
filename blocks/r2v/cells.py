"""Cells of the read circuit, each built from its netlisted schematic."""

import re

from arete import primitives
from arete.block import Block
from arete.tiers import packed
from arete.devices import Device, ParameterError
from arete.netlist import flatten, read, read_all

NETLISTS = "build/netlist"

CONVEYOR_PORTS = ["VDD", "VSS", "VBIAS", "MTJ", "PGATE", "PCASC"]


def same(name):
    return name


def device(instance, net=same, prefix=""):
    return Device(prefix + instance.name, instance.kind, net(instance.d), net(instance.g), net(instance.s),
                  net(instance.b))


def same_size(schematic, names):
    """Length, finger width and finger count shared by the named instances."""
    sizes = {(schematic.device(name).l_um, round(schematic.device(name).finger_um, 4), schematic.device(name).nf)
             for name in names}
    if len(sizes) != 1:
        raise ParameterError(f"{', '.join(names)} must have one size to be matched, found {sorted(sizes)}")
    return sizes.pop()


def same_fingers(schematic, names):
    """Length and finger width shared by the named instances, and the finger count of each."""
    sizes = {(schematic.device(name).l_um, round(schematic.device(name).finger_um, 4)) for name in names}
    if len(sizes) != 1:
        raise ParameterError(f"{', '.join(names)} must have one length and finger width to be matched, "
                             f"found {sorted(sizes)}")
    length, finger = sizes.pop()
    return length, finger, {name: schematic.device(name).nf for name in names}


def lvs_dummy_pair(netlists=NETLISTS):
    schematic = read(f"{netlists}/lvs_dummy_pair.spice", "lvs_dummy_pair")
    m1 = schematic.device("M1")
    cell = primitives.finger_row("lvs_dummy_pair", device(m1), m1.nf, m1.l_um, m1.finger_um)
    return cell, schematic


def single_part(schematic, name, cell_name, net=same, prefix=""):
    instance = schematic.device(name)
    return primitives.finger_row_part(cell_name, device(instance, net, prefix), instance.nf, instance.l_um,
                                      instance.finger_um)


def single(schematic, name, cell_name, net=same, prefix=""):
    return primitives.Primitive.of(single_part(schematic, name, cell_name, net, prefix))


def conveyor_parts(schematic, net=same, prefix=""):
    """The conveyor as one NMOS group on VSS, one PMOS group on VDD and the two own-well cascodes."""
    get = lambda name: device(schematic.device(name), net, prefix)
    one = lambda name, cell_name: single_part(schematic, name, cell_name, net, prefix)

    # pmos mirror and the two cascodes, each cascode in a well on its own source
    length, finger, count = same_size(schematic, ["M1A", "M1B", "M4A", "M4B", "M2A", "M2B", "M5A", "M5B"])
    mirror = primitives.matched_mirror_part(
        "conveyor_pmirror", "p", get("M1A"), [get("M1B"), get("M4A"), get("M4B")],
        {prefix + name: count for name in ("M1A", "M1B", "M4A", "M4B")}, length, finger, net("VDD"))
    cascode_sense = primitives.interdigitated_array(
        "conveyor_m2", "p", {"A": get("M2A"), "B": get("M2B")}, {"A": count, "B": count}, length, finger,
        net("P1"))
    cascode_replica = primitives.interdigitated_array(
        "conveyor_m5", "p", {"A": get("M5A"), "B": get("M5B")}, {"A": count, "B": count}, length, finger,
        net("P4"))

    # nmos clamp pair and its drain cascodes, each pair on separate strips in common centroid;
    # M3 and M19 differ in length, so they cannot share a diffusion as a cascode stack
    length, finger, counts = same_fingers(schematic, ["M3", "M6"])
    clamp = primitives.common_centroid_pair_part("conveyor_m3m6", "n", get("M3"), get("M6"),
                                                 {prefix + name: count for name, count in counts.items()},
                                                 length, finger, net("VSS"))
    length, finger, count = same_size(schematic, ["M19", "M20"])
    drain_cascode = primitives.common_centroid_pair_part(
        "conveyor_m19m20", "n", get("M19"), get("M20"), count, length, finger, net("VSS"))

    # cascode bias
    length, finger, count = same_size(schematic, ["M21", "M18"])
    bias = primitives.matched_mirror_part("conveyor_nbias", "n", get("M21"), [get("M18")],
                                          {prefix + "M21": count, prefix + "M18": count}, length, finger,
                                          net("VSS"))

    nmos = primitives.well_group("conveyor_nmos", [
        [clamp, drain_cascode], [bias, one("M25", "conveyor_m25")], [one("M23", "conveyor_m23")]])
    pmos = primitives.well_group("conveyor_pmos", [
        [mirror, one("M22", "conveyor_m22")], [one("M24", "conveyor_m24")],
        [one("M30", "conveyor_m30"), one("M17", "conveyor_m17")]])
    return [nmos], [pmos, (cascode_sense, cascode_replica)]


def r2v_conveyor(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_conveyor.spice", "r2v_conveyor")
    nmos, pmos = conveyor_parts(schematic)
    return Block("r2v_conveyor", nmos + pmos, CONVEYOR_PORTS), schematic


COMPARATOR_PORTS = ["VDD", "VSS", "PGATE", "PCASC", "ITH", "N1"]
BUFFER_PORTS = ["VDD", "VSS", "N1", "MCLK"]
R2V_PORTS = ["VDD", "VSS", "VBIAS", "MTJ", "ITH", "MCLK"]


def instances_of(schematic, device):
    """The instances of a device: M7, or M7A, M7B and so on where it is split."""
    names = sorted(name for name in schematic.instances if re.fullmatch(rf"{device}[A-Z]?", name))
    if not names:
        raise ParameterError(f"subcircuit {schematic.name} has no instance of {device}")
    return names


def row_of(schematic, device_name, cell_name, net=same, prefix=""):
    """One device in its own ring: a finger row, or an interdigitated row of its instances."""
    names = instances_of(schematic, device_name)
    if len(names) == 1:
        return single(schematic, names[0], cell_name, net, prefix)
    length, finger, count = same_size(schematic, names)
    first = schematic.device(names[0])
    letters = [letter for letter in "ABCEFGHIJK"][:len(names)]
    devices = {letter: device(schematic.device(name), net, prefix) for letter, name in zip(letters, names)}
    return primitives.interdigitated_array(cell_name, first.kind, devices, {letter: count for letter in letters},
                                           length, finger, net(first.b))


def comparator_parts(schematic, net=same, prefix=""):
    get = lambda name: device(schematic.device(name), net, prefix)

    # sink of I_th: the stacks M16 under M15 and M10 under M9 matched in one strip
    length, finger, count = same_size(schematic, ["M15", "M16", "M9", "M10"])
    sink = primitives.cascode_stack("comparator_sink", get("M16"), get("M15"), count, length, finger,
                                    matched=(get("M10"), get("M9")))
    nmos = [sink]
    copy = row_of(schematic, "M7", "comparator_m7", net, prefix)
    cascode = row_of(schematic, "M8", "comparator_m8", net, prefix)
    return nmos, [copy, cascode]


def buffer_parts(schematic, net=same, prefix=""):
    nmos, pmos = [], []
    for name in sorted(schematic.instances, key=lambda name: int(re.sub(r"\D", "", name) or 0)):
        if name.startswith("MD"):
            continue
        part = single(schematic, name, f"buffer_{name.lower()}", net, prefix)
        (nmos if schematic.device(name).kind == "n" else pmos).append(part)
    return nmos, pmos


def r2v_comparator(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_comparator.spice", "r2v_comparator")
    nmos, pmos = comparator_parts(schematic)
    return Block("r2v_comparator", nmos + pmos, COMPARATOR_PORTS), schematic


def r2v_buffer(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_buffer.spice", "r2v_buffer")
    nmos, pmos = buffer_parts(schematic)
    return Block("r2v_buffer", nmos + pmos, BUFFER_PORTS), schematic


PARTS = {"r2v_conveyor": conveyor_parts, "r2v_comparator": comparator_parts, "r2v_buffer": buffer_parts}


def flat(entries):
    return [part for entry in entries for part in (entry if isinstance(entry, tuple) else (entry,))]


def r2v(netlists=NETLISTS):
    """The read circuit: the parts of its children in tiers of two, NMOS below and PMOS above."""
    cells = read_all(f"{netlists}/r2v.spice")
    if "r2v" not in cells:
        raise ParameterError(f"{netlists}/r2v.spice has no subcircuit r2v")
    top = cells["r2v"]
    nmos, pmos, right = [], [], []
    for child in top.children.values():
        if child.cell not in PARTS:
            raise ParameterError(f"r2v: no layout for {child.cell}")
        inner = cells[child.cell]
        nets = dict(zip(inner.ports, child.nets))
        prefix = f"x{child.name}_"
        low, high = PARTS[child.cell](inner, lambda name, nets=nets, prefix=prefix: nets.get(name, prefix + name),
                                      prefix)
        low, high = flat(low), flat(high)
        nmos += low
        pmos += high
        # the comparator and buffer keep to the right channel, so that N1 to N4 need no line under the block
        if child.cell != "r2v_conveyor":
            right += low + high
    return packed("r2v", [nmos, pmos], R2V_PORTS, right), flatten(cells, "r2v")


BUILDERS = {
    "lvs_dummy_pair": lvs_dummy_pair,
    "r2v_conveyor": r2v_conveyor,
    "r2v_comparator": r2v_comparator,
    "r2v_buffer": r2v_buffer,
    "r2v": r2v,
}
