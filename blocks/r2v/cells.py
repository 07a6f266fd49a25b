"""Cells of the read circuit, each built from its netlisted schematic."""

from arete import primitives
from arete.block import Block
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


def lvs_dummy_pair(netlists=NETLISTS):
    schematic = read(f"{netlists}/lvs_dummy_pair.spice", "lvs_dummy_pair")
    m1 = schematic.device("M1")
    cell = primitives.finger_row("lvs_dummy_pair", device(m1), m1.nf, m1.l_um, m1.finger_um)
    return cell, schematic


def single(schematic, name, cell_name, net=same, prefix=""):
    instance = schematic.device(name)
    return primitives.finger_row(cell_name, device(instance, net, prefix), instance.nf, instance.l_um,
                                 instance.finger_um)


def conveyor_parts(schematic, net=same, prefix=""):
    get = lambda name: device(schematic.device(name), net, prefix)
    one = lambda name, cell_name: single(schematic, name, cell_name, net, prefix)

    # pmos mirror and the two cascodes, each cascode in a well on its own source
    length, finger, count = same_size(schematic, ["M1A", "M1B", "M4A", "M4B", "M2A", "M2B", "M5A", "M5B"])
    mirror = primitives.matched_mirror(
        "conveyor_pmirror", "p", get("M1A"), [get("M1B"), get("M4A"), get("M4B")],
        {prefix + name: count for name in ("M1A", "M1B", "M4A", "M4B")}, length, finger, net("VDD"))
    cascode_sense = primitives.interdigitated_array(
        "conveyor_m2", "p", {"A": get("M2A"), "B": get("M2B")}, {"A": count, "B": count}, length, finger,
        net("P1"))
    cascode_replica = primitives.interdigitated_array(
        "conveyor_m5", "p", {"A": get("M5A"), "B": get("M5B")}, {"A": count, "B": count}, length, finger,
        net("P4"))

    # nmos clamp pair and its drain cascodes, each pair on separate strips in common centroid
    length, finger, count = same_size(schematic, ["M3", "M6"])
    clamp = primitives.common_centroid_pair("conveyor_m3m6", "n", get("M3"), get("M6"), count, length, finger,
                                            net("VSS"))
    length, finger, count = same_size(schematic, ["M19", "M20"])
    drain_cascode = primitives.common_centroid_pair(
        "conveyor_m19m20", "n", get("M19"), get("M20"), count, length, finger, net("VSS"))

    # cascode bias
    length, finger, count = same_size(schematic, ["M21", "M18"])
    bias = primitives.matched_mirror("conveyor_nbias", "n", get("M21"), [get("M18")],
                                     {prefix + "M21": count, prefix + "M18": count}, length, finger, net("VSS"))

    nmos = [clamp, drain_cascode, bias, one("M23", "conveyor_m23"), one("M25", "conveyor_m25")]
    pmos = [one("M24", "conveyor_m24"), one("M22", "conveyor_m22"), one("M17", "conveyor_m17"),
            mirror, cascode_sense, cascode_replica]
    return nmos, pmos


def r2v_conveyor(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_conveyor.spice", "r2v_conveyor")
    nmos, pmos = conveyor_parts(schematic)
    return Block("r2v_conveyor", nmos + pmos, CONVEYOR_PORTS), schematic


BUILDERS = {
    "lvs_dummy_pair": lvs_dummy_pair,
    "r2v_conveyor": r2v_conveyor,
}
