"""Cells of the read circuit, each built from its netlisted schematic."""

from arete import primitives
from arete.devices import Device, ParameterError
from arete.netlist import read

NETLISTS = "build/netlist"


def device(instance):
    return Device(instance.name, instance.kind, instance.d, instance.g, instance.s, instance.b)


def lvs_dummy_pair(netlists=NETLISTS):
    schematic = read(f"{netlists}/lvs_dummy_pair.spice", "lvs_dummy_pair")
    m1 = schematic.device("M1")
    cell = primitives.finger_row("lvs_dummy_pair", device(m1), m1.nf, m1.l_um, m1.finger_um)
    return cell, schematic


BUILDERS = {
    "lvs_dummy_pair": lvs_dummy_pair,
}
