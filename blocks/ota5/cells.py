"""The five-transistor OTA, built from its netlisted schematic."""

from arete import primitives
from arete.block import Block
from arete.devices import ParameterError
from arete.netlist import read
from blocks.r2v.cells import device, same_fingers, same_size

NETLISTS = "build/netlist"

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]


def pair_pattern(fingers):
    """Two rows where the count allows them, so that the pair is about as wide as the load."""
    return "ABBA/BAAB" if fingers % 8 == 0 else "ABBA"


def ota5_parts(schematic):
    """The NMOS group (the pair over the tail and its bias diode) and the PMOS group (the load mirror)."""
    get = lambda name: device(schematic.device(name))
    for name, kind in (("M1", "n"), ("M2", "n"), ("M5", "n"), ("M6", "n"), ("M3", "p"), ("M4", "p")):
        if get(name).kind != kind:
            raise ParameterError(f"ota5: {name} must be {kind}-type")

    length, finger, count = same_size(schematic, ["M1", "M2"])
    pair = primitives.diff_pair_part("ota5_pair", "n", get("M1"), get("M2"), count, length, finger, get("M1").b,
                                     pattern=pair_pattern(count))
    length, finger, counts = same_fingers(schematic, ["M6", "M5"])
    tail = primitives.matched_mirror_part("ota5_tail", "n", get("M6"), [get("M5")], counts, length, finger,
                                          get("M6").b)
    length, finger, counts = same_fingers(schematic, ["M3", "M4"])
    load = primitives.centred(primitives.matched_mirror_part("ota5_load", "p", get("M3"), [get("M4")], counts, length,
                                                             finger, get("M3").b))

    # the PMOS group takes the drains' lines in the order opposite to the NMOS group's, so that both
    # drains reach the load on metal 3 of one length
    x, out = get("M1").d, get("M2").d
    nmos = primitives.well_group("ota5_nmos", [[tail], [pair]], exports=[x, out, "INP", "INN", "IBIAS", "VSS"],
                                 lines_above=True, line_order=primitives.pair_lines(pair, above=True))
    pmos = primitives.well_group("ota5_pmos", [[load]], exports=[x, out, "VDD"], line_order=[x, out])
    nmos.cell.match["matched"] = [pair.matching,
                                  {"devices": ["M6", "M5"], "how": "matched mirror", "common": get("M5").s}]
    pmos.cell.match["matched"] = [{"devices": ["M3", "M4"], "how": "matched mirror", "common": get("M3").s}]
    return nmos, pmos


def ota5_block(schematic):
    nmos, pmos = ota5_parts(schematic)
    return Block("ota5", [nmos, pmos], PORTS)


def ota5(netlists=NETLISTS):
    schematic = read(f"{netlists}/ota5.spice", "ota5")
    return ota5_block(schematic), schematic


BUILDERS = {"ota5": ota5}
