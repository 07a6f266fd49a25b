"""Cells of the read circuit, each built from its netlisted schematic."""

import re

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


def conveyor_pieces(schematic, net=same, prefix=""):
    """The conveyor's rows by name, before any ring, and its two own-well cascodes."""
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
    # M3 and M6 are one instance each, or two (A and B) in four rows of the common centroid
    clamp_names = instances_of(schematic, "M3"), instances_of(schematic, "M6")
    length, finger, counts = same_fingers(schematic, clamp_names[0] + clamp_names[1])
    first, second = (tuple(get(name) for name in names) if len(names) > 1 else get(names[0])
                     for names in clamp_names)
    clamp = primitives.common_centroid_pair_part("conveyor_m3m6", "n", first, second,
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
    pieces = {"clamp": clamp, "drain_cascode": drain_cascode, "bias": bias, "mirror": mirror}
    for name in ("M17", "M22", "M23", "M24", "M25", "M30"):
        pieces[name] = one(name, f"conveyor_{name.lower()}")
    return pieces, [cascode_sense, cascode_replica]


def conveyor_parts(schematic, net=same, prefix=""):
    """The conveyor as one NMOS group on VSS, one PMOS group on VDD and the two own-well cascodes side by side."""
    piece, wells = conveyor_pieces(schematic, net, prefix)
    nmos = primitives.well_group("conveyor_nmos", [
        [piece["clamp"], piece["drain_cascode"]], [piece["bias"], piece["M25"]], [piece["M23"]]])
    pmos = primitives.well_group("conveyor_pmos", [
        [piece["mirror"], piece["M22"]], [piece["M24"]], [piece["M30"], piece["M17"]]])
    return [nmos], [pmos, tuple(wells)]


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


def row_part(schematic, device_name, cell_name, net=same, prefix=""):
    """One device: a finger row, or an interdigitated row of its instances."""
    names = instances_of(schematic, device_name)
    if len(names) == 1:
        return single_part(schematic, names[0], cell_name, net, prefix)
    length, finger, count = same_size(schematic, names)
    first = schematic.device(names[0])
    letters = [letter for letter in "ABCEFGHIJK"][:len(names)]
    devices = {letter: device(schematic.device(name), net, prefix) for letter, name in zip(letters, names)}
    return primitives.interdigitated_array_part(cell_name, first.kind, devices,
                                                {letter: count for letter in letters}, length, finger, net(first.b))


def comparator_pieces(schematic, net=same, prefix=""):
    """The comparator's rows by name, before any ring, and M8 in its own well."""
    get = lambda name: device(schematic.device(name), net, prefix)

    # sink of I_th: the stacks M16 under M15 and M10 under M9 matched in one strip
    length, finger, count = same_size(schematic, ["M15", "M16", "M9", "M10"])
    sink = primitives.cascode_stack_part("comparator_sink", get("M16"), get("M15"), count, length, finger,
                                         matched=(get("M10"), get("M9")))
    copy = row_part(schematic, "M7", "comparator_m7", net, prefix)
    cascode = primitives.Primitive.of(row_part(schematic, "M8", "comparator_m8", net, prefix))
    # the swing limiters of N1: M31 holds it under PCASC + |V_TP| and M32 over PCASC - V_TN
    limiters = {name: single_part(schematic, name, f"comparator_{name.lower()}", net, prefix)
                for name in ("M31", "M32")}
    return {"sink": sink, "M7": copy, **limiters}, [cascode]


def comparator_parts(schematic, net=same, prefix=""):
    piece, wells = comparator_pieces(schematic, net, prefix)
    nmos = [primitives.Primitive.of(piece[name]) for name in ("sink", "M32")]
    pmos = [primitives.Primitive.of(piece[name]) for name in ("M7", "M31")]
    return nmos, pmos + wells


def buffer_pieces(schematic, net=same, prefix=""):
    """Every buffer device as a finger row, before any ring, by instance name."""
    pieces = {}
    for name in sorted(schematic.instances, key=lambda name: int(re.sub(r"\D", "", name) or 0)):
        if not name.startswith("MD"):
            pieces[name] = single_part(schematic, name, f"buffer_{name.lower()}", net, prefix)
    return pieces, []


def buffer_parts(schematic, net=same, prefix=""):
    nmos, pmos = [], []
    for piece in buffer_pieces(schematic, net, prefix)[0].values():
        (nmos if piece.kind == "n" else pmos).append(primitives.Primitive.of(piece))
    return nmos, pmos


def r2v_comparator(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_comparator.spice", "r2v_comparator")
    nmos, pmos = comparator_parts(schematic)
    return Block("r2v_comparator", nmos + pmos, COMPARATOR_PORTS), schematic


def r2v_buffer(netlists=NETLISTS):
    schematic = read(f"{netlists}/r2v_buffer.spice", "r2v_buffer")
    nmos, pmos = buffer_parts(schematic)
    return Block("r2v_buffer", nmos + pmos, BUFFER_PORTS), schematic


PIECES = {"r2v_comparator": comparator_pieces, "r2v_buffer": buffer_pieces}

def flat(entries):
    return [part for entry in entries for part in (entry if isinstance(entry, tuple) else (entry,))]


# the comparator and buffer rows of r2v, by the children's piece names
R2V_NMOS = [[("r2v_comparator", "sink"), ("r2v_comparator", "M32"), ("r2v_buffer", "M12"), ("r2v_buffer", "M27"), ("r2v_buffer", "M29"),
             ("r2v_buffer", "M14")]]
R2V_PMOS = [[("r2v_comparator", "M7"), ("r2v_comparator", "M31"), ("r2v_buffer", "M11"), ("r2v_buffer", "M26"), ("r2v_buffer", "M28"),
             ("r2v_buffer", "M13")]]

# N1 lies next to the ring and the supply line, so that no buffer net runs beside it
R2V_LINES = ["N1", "VSS", "VDD", "x3_N2", "x3_N3", "x3_N4", "MCLK"]


def r2v_children(netlists=NETLISTS):
    """The netlisted r2v, and each child with its subcircuit, its net map into r2v and its name prefix."""
    cells = read_all(f"{netlists}/r2v.spice")
    if "r2v" not in cells:
        raise ParameterError(f"{netlists}/r2v.spice has no subcircuit r2v")
    children = []
    for child in cells["r2v"].children.values():
        if child.cell not in PIECES and child.cell != "r2v_conveyor":
            raise ParameterError(f"r2v: no layout for {child.cell}")
        inner = cells[child.cell]
        nets = dict(zip(inner.ports, child.nets))
        prefix = f"x{child.name}_"
        children.append((child, inner, lambda name, nets=nets, prefix=prefix: nets.get(name, prefix + name), prefix))
    return cells, children


def r2v_parts(netlists=NETLISTS):
    """Every part of r2v by its floorplan name (conveyor.clamp, comparator.sink, ...), with the top cell's nets."""
    cells, children = r2v_children(netlists)
    parts = {}
    for child, inner, net, prefix in children:
        found, wells = (conveyor_pieces if child.cell == "r2v_conveyor" else PIECES[child.cell])(inner, net, prefix)
        short = child.cell.replace("r2v_", "")
        parts.update({f"{short}.{name}": part for name, part in found.items()})
        parts.update({f"{short}.{well.cell.name}": well for well in wells})
    return parts, cells


def r2v(netlists=NETLISTS):
    """The read circuit: the conveyor's groups, then the comparator and buffer as two small groups around M8.

    The comparator's NMOS group offers its nets on lines above its ring and
    the PMOS group on lines below it, so N1 to N4 cross only the row of M8.
    """
    cells, children = r2v_children(netlists)
    pieces, wells, conveyor = {}, [], None
    for child, inner, net, prefix in children:
        if child.cell == "r2v_conveyor":
            conveyor = conveyor_parts(inner, net, prefix)
            continue
        found, own = PIECES[child.cell](inner, net, prefix)
        pieces.update({(child.cell, name): piece for name, piece in found.items()})
        wells += own
    placed = {key for row in R2V_NMOS + R2V_PMOS for key in row}
    if conveyor is None or placed != set(pieces):
        raise ParameterError(f"r2v: the floorplan places the conveyor and {sorted(placed)}, the schematic has "
                             f"{sorted(pieces)}")

    rows = lambda plan: [[pieces[key] for key in row] for row in plan]
    nets = lambda parts: {net for part in parts for net in part.array.tracks}
    nmos_nets = nets(pieces[key] for row in R2V_NMOS for key in row)
    pmos_nets = nets(pieces[key] for row in R2V_PMOS for key in row)
    outside = {net for part in flat(conveyor[0] + conveyor[1]) + wells for net in part.tracks}
    body = {pieces[key].body for key in pieces}
    nmos = primitives.well_group("r2v_sense_nmos", rows(R2V_NMOS), exports=nmos_nets & (pmos_nets | outside | body),
                                 lines_above=True, line_order=R2V_LINES)
    pmos = primitives.well_group("r2v_sense_pmos", rows(R2V_PMOS), exports=pmos_nets & (nmos_nets | outside | body),
                                 line_order=R2V_LINES)
    return Block("r2v", conveyor[0] + conveyor[1] + [nmos] + wells + [pmos], R2V_PORTS), flatten(cells, "r2v")


BUILDERS = {
    "lvs_dummy_pair": lvs_dummy_pair,
    "r2v_conveyor": r2v_conveyor,
    "r2v_comparator": r2v_comparator,
    "r2v_buffer": r2v_buffer,
    "r2v": r2v,
}
