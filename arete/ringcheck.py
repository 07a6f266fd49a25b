"""Ring and dummy check of the GDS that Magic wrote.

python -m arete.ringcheck --schematics DIR [--matches DIR] GDS [CELL ...]
python -m arete.ringcheck --config TOML [--gds-dir DIR] --schematics DIR [--matches DIR]
"""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .compare import is_dummy
from .devices import ParameterError
from .netlist import flatten, read_all

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

RING_NAME = {"n": "p tap", "p": "n tap"}
SIDES = ("bottom", "top", "left", "right")


@dataclass
class Finger:
    kind: str
    gate: str
    source: str
    drain: str
    x: float
    y: float
    box: object
    thick: bool = True
    ring: object = None
    dummy: bool = False
    name: str = ""


@dataclass
class Side:
    side: str
    edge: object
    contacts: int

    def where(self, dbu):
        start, end = self.edge.p1, self.edge.p2
        if self.side in ("bottom", "top"):
            return f"x {start.x * dbu:.3f} to {end.x * dbu:.3f} um at y {start.y * dbu:.3f} um"
        if self.side in ("left", "right"):
            return f"y {start.y * dbu:.3f} to {end.y * dbu:.3f} um at x {start.x * dbu:.3f} um"
        return f"({start.x * dbu:.3f}, {start.y * dbu:.3f}) to ({end.x * dbu:.3f}, {end.y * dbu:.3f}) um"


@dataclass
class Ring:
    kind: str
    net: str
    outer: object
    hole: object
    sides: list
    dbu: float

    def describe(self):
        box = self.hole.bbox()
        counts = []
        for side in SIDES:
            found = [str(item.contacts) for item in self.sides if item.side == side]
            if found:
                counts.append(f"{side} {'+'.join(found)}")
        return (f"{RING_NAME[self.kind]} ring on {self.net} around ({box.left * self.dbu:.3f}, "
                f"{box.bottom * self.dbu:.3f}) to ({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um, "
                f"contacts {', '.join(counts)}")


@dataclass
class CellResult:
    name: str
    problems: list = field(default_factory=list)
    devices: int = 0
    active: int = 0
    dummies: int = 0
    rows: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems

    def text(self):
        lines = [f"{self.name}: {'PASS' if self.ok else 'FAIL'}, {self.devices} devices "
                 f"({self.active} active, {self.dummies} dummies) in {len(self.rows)} rows"]
        lines += [f"  ring: {ring.describe()}" for ring in self.rings]
        lines += [f"  row: {row}" for row in self.rows]
        lines += [f"  problem: {problem}" for problem in self.problems]
        return "\n".join(lines)


@dataclass
class Report:
    problems: list = field(default_factory=list)
    cells: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems and all(cell.ok for cell in self.cells)

    def fail(self, text):
        self.problems.append(text)

    def text(self):
        lines = [f"problem: {problem}" for problem in self.problems]
        lines += [cell.text() for cell in self.cells]
        lines.append(f"ring and dummy check: {'PASS' if self.ok else 'FAIL'}")
        return "\n".join(lines)


def _db():
    import klayout.db as db
    return db


def load(path, report):
    """The layout in a GDS file, or None with the reason in the report."""
    db = _db()
    path = Path(path)
    if not path.is_file():
        report.fail(f"cannot read {path}: no such file")
        return None
    if path.stat().st_size == 0:
        report.fail(f"cannot read {path}: the file is empty")
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        report.fail(f"cannot read {path}: {str(error).splitlines()[0]}")
        return None
    if layout.cells() == 0:
        report.fail(f"cannot read {path}: no cells")
        return None
    return layout


class Extraction:
    """Devices, nets and tap rings of one top cell, by KLayout's netlist extraction."""

    def __init__(self, layout, cell):
        db = _db()
        self.db = db
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        layer = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
        texts = {name: l2n.make_text_layer(layout.layer(*number), f"{name}_text")
                 for name, number in TEXTS.items()}
        self.layer = layer

        # device and tap types follow the implants, so that a wrong implant shows
        ndiff = (layer["diff"] & layer["nsdm"]) - layer["nwell"]
        pdiff = layer["diff"] & layer["psdm"] & layer["nwell"]
        self.gates = {"n": ndiff & layer["poly"], "p": pdiff & layer["poly"]}
        self.taps = {"n": (layer["tap"] & layer["psdm"]) - layer["nwell"],
                     "p": layer["tap"] & layer["nsdm"] & layer["nwell"]}
        self.diffusions = {"n": ndiff, "p": pdiff}
        source_drain = {"n": ndiff - self.gates["n"], "p": pdiff - self.gates["p"]}
        substrate = l2n.make_layer("substrate")
        for kind in ("n", "p"):
            l2n.register(self.gates[kind], f"gate_{kind}")
            l2n.register(self.taps[kind], f"tap_{kind}")
            l2n.register(source_drain[kind], f"sd_{kind}")
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": source_drain["n"], "G": self.gates["n"], "P": layer["poly"], "W": substrate})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": source_drain["p"], "G": self.gates["p"], "P": layer["poly"], "W": layer["nwell"]})

        chain = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
        for name in chain + ["poly", "nwell"]:
            l2n.connect(layer[name])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layer[lower], layer[upper])
        for kind in ("n", "p"):
            l2n.connect(self.taps[kind])
            l2n.connect(source_drain[kind])
            l2n.connect(self.gates[kind])
            l2n.connect(source_drain[kind], layer["licon"])
            l2n.connect(self.taps[kind], layer["licon"])
        l2n.connect(layer["poly"], layer["licon"])
        l2n.connect(self.taps["p"], layer["nwell"])
        l2n.connect(substrate)
        l2n.connect_global(substrate, "SUBSTRATE")
        l2n.connect_global(self.taps["n"], "SUBSTRATE")
        for name, text in texts.items():
            l2n.connect(layer[name], text)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def net_name(self, net):
        if net is None:
            return "(none)"
        return net.expanded_name()

    def fingers(self):
        db = self.db
        found = []
        if self.circuit is None:
            return found
        gate_boxes = {kind: [polygon.bbox() for polygon in self.gates[kind].merged().each()] for kind in ("n", "p")}
        marker = self.layer["hvi"].merged()
        for device in self.circuit.each_device():
            kind = "n" if device.device_class().name == "NMOS" else "p"
            terminals = {t.name: self.net_name(device.net_for_terminal(t.id()))
                         for t in device.device_class().terminal_definitions()}
            centre = device.trans.disp
            point = db.Point(round(centre.x / self.dbu), round(centre.y / self.dbu))
            box = next((b for b in gate_boxes[kind] if b.contains(point)), db.Box(point, point))
            thick = (db.Region(box) - marker).is_empty()
            found.append(Finger(kind, terminals["G"], terminals["S"], terminals["D"],
                                centre.x, centre.y, box, thick))
        return found

    def rings(self):
        """A ring for every compartment of every tap polygon.

        A compartment is a hole of the polygon, or, where a cut strap joins two
        holes into one, the part of that hole on either side of the cut.
        """
        db = self.db
        result = []
        for kind, tap in self.taps.items():
            contacts = self.layer["licon"] & tap
            # minimum coherence, so that sides touching only at a corner stay apart and leave no hole
            polygons = list(tap.merged(True, 0).each())
            loose = db.Region([polygon for polygon in polygons if polygon.holes() == 0])
            for polygon in polygons:
                if polygon.holes() == 0:
                    continue
                outer = polygon.bbox()
                body = db.Region(polygon)
                net = self.net_name(self.l2n.probe_net(tap, _inside(body).to_dtype(self.dbu)))
                holes = [_hole(polygon, index, db) for index in range(polygon.holes())]
                # tap inside a hole, as left by a strap cut at both ends
                islands = loose.inside(db.Region(holes))
                ring_tap = body + islands
                closed = (ring_tap + _closures(holes, islands, ring_tap, outer, db)).merged(True, 0)
                for piece in closed.each():
                    for index in range(piece.holes()):
                        compartment = _hole(piece, index, db)
                        sides = []
                        for side, edge, _ in _edges(compartment, db):
                            count = 0
                            if side in SIDES:
                                count = (contacts & db.Region(_beside(edge, side, closed, outer, db))).merged().count()
                            sides.append(Side(side, edge, count))
                        result.append(Ring(kind, net, outer, compartment, sides, self.dbu))
        return result

    def strips(self, kind):
        return list(self.diffusions[kind].merged().each())


def _hole(polygon, index, db):
    return db.Polygon(list(polygon.each_point_hole(index)))


def _inside(region):
    """A point inside the first polygon of a region."""
    piece = next(region.decompose_trapezoids_to_region().each())
    return piece.bbox().center()


def _edges(space, db):
    """Each edge around the space of a hole as (side, edge, end).

    The space is a hole, and its own holes are tap inside it. The side is the side
    of the space that the tap behind the edge forms, and the edge runs from its
    left or lower point. End is true when both corners of the edge turn into the
    space, as at the end of a piece of tap that reaches into it. An edge that is
    neither horizontal nor vertical has the side "slanted".
    """
    found = _contour(list(space.each_point_hull()), True, db)
    for index in range(space.holes()):
        found += _contour(list(space.each_point_hole(index)), False, db)
    return found


def _contour(points, around, db):
    count = len(points)
    area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
    # turn is 1 when the space lies left of each edge as the points run
    turn = 1 if (area > 0) == around else -1
    reflex = []
    for index, here in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % count]
        cross = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
        reflex.append(cross * turn < 0)

    found = []
    for index in range(count):
        start, end = points[index], points[(index + 1) % count]
        dx, dy = end.x - start.x, end.y - start.y
        if dx and dy:
            side = "slanted"
        elif dx:
            side = "bottom" if dx * turn > 0 else "top"
        else:
            side = "right" if dy * turn > 0 else "left"
        low, high = sorted((start, end), key=lambda point: (point.x, point.y))
        found.append((side, db.Edge(low, high), reflex[index] and reflex[(index + 1) % count]))
    return found


def _strip(edge, side, frame, db):
    """The box from a hole's edge out to the frame on that side of the hole."""
    left, bottom, right, top = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    return {
        "bottom": db.Box(left, frame.bottom, right, bottom),
        "top": db.Box(left, top, right, frame.top),
        "left": db.Box(frame.left, bottom, left, top),
        "right": db.Box(right, bottom, frame.right, top),
    }[side]


def _beside(edge, side, through, frame, db):
    """The box beside a hole's edge on that side, as deep as the region reaches everywhere along the edge.

    Beside the bottom edge of a hole, through the tap, this is the tap below the
    edge down to the next hole or the outer edge. Where a strap meets that tap
    from below, the box still ends at the first hole, so that the contacts of the
    strap do not count for the side.
    """
    strip = _strip(edge, side, frame, db)
    limit = {"bottom": strip.bottom, "top": strip.top, "left": strip.left, "right": strip.right}[side]
    for block in (db.Region(strip) - through).each():
        box = block.bbox()
        limit = {"bottom": max(limit, box.top), "top": min(limit, box.bottom),
                 "left": max(limit, box.right), "right": min(limit, box.left)}[side]
    left, bottom, right, top = strip.left, strip.bottom, strip.right, strip.top
    if side == "bottom":
        bottom = limit
    elif side == "top":
        top = limit
    elif side == "left":
        left = limit
    else:
        right = limit
    return db.Box(left, bottom, right, top)


def _reach(edge, side, through, frame, db):
    """The part of a region reached from a hole's edge by going straight out on that side."""
    strip = _strip(edge, side, frame, db)
    shadows = db.Region()
    for block in (db.Region(strip) - through).decompose_trapezoids_to_region().each():
        box = block.bbox()
        shadows.insert({
            "bottom": db.Box(box.left, frame.bottom, box.right, box.top),
            "top": db.Box(box.left, box.bottom, box.right, frame.top),
            "left": db.Box(frame.left, box.bottom, box.right, box.top),
            "right": db.Box(box.left, box.bottom, frame.right, box.top),
        }[side])
    return db.Region(strip) - shadows


OPPOSITE = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}


def _closures(holes, islands, tap, frame, db):
    """The tap missing from cut straps: each end of a strap piece carried on across its hole to the next tap.

    An end is an edge whose both corners turn into the hole and whose tap reaches
    further back than the edge is long, as a strap piece does and a ring side does not.
    """
    ends = []
    for hole in holes:
        for space in (db.Region(hole) - islands).each():
            for side, edge, end in _edges(space, db):
                if not end or side not in SIDES:
                    continue
                behind = _beside(edge, side, tap, frame, db)
                if _depth(behind, side) > edge.length():
                    across = _depth(_beside(edge, OPPOSITE[side], db.Region(space), frame, db), side)
                    ends.append((across, side, edge, db.Region(space)))

    # shortest first, so that where a strap is cut at a junction, the strap ending
    # in the gap stops at the closed gap instead of running on across the next hole
    found = db.Region()
    for _, side, edge, space in sorted(ends, key=lambda end: end[0]):
        found += _reach(edge, OPPOSITE[side], space - found, frame, db)
    return found


def _depth(box, side):
    return box.height() if side in ("bottom", "top") else box.width()


def _encloses(hole, box, db):
    outline = hole.bbox()
    if not (outline.contains(box.p1) and outline.contains(box.p2) and hole.inside(box.center())):
        return False
    return (db.Region(box) - db.Region(hole)).is_empty()


def _enclosing(box, rings, kind, db):
    inside = [ring for ring in rings if ring.kind == kind and _encloses(ring.hole, box, db)]
    return min(inside, key=lambda ring: ring.hole.area()) if inside else None


def _names(match_path):
    """Device names by (kind, gate, source and drain nets) from a match record, for the report only."""
    names = {}
    if match_path is None or not Path(match_path).is_file():
        return names
    record = json.loads(Path(match_path).read_text())
    parts = record.get("parts", [record])
    for part in parts:
        for device in part.get("devices", []):
            key = (device["kind"], device["g"], frozenset((device["s"], device["d"])))
            names.setdefault(key, []).append(device["name"])
    return names


def check_cell(layout, name, schematic=None, match=None):
    result = CellResult(name)
    cell = layout.cell(name)
    if cell is None:
        result.problems.append(f"{name}: no top cell named {name} in the file")
        return result
    extraction = Extraction(layout, cell)
    fingers = extraction.fingers()
    rings = extraction.rings()
    result.rings = rings
    names = _names(match)
    result.devices = len(fingers)
    if not fingers:
        result.problems.append(f"{name}: no devices")
        return result

    for finger in fingers:
        finger.ring = _enclosing(finger.box, rings, finger.kind, extraction.db)
        finger.dummy = (finger.ring is not None and finger.gate == finger.ring.net
                        and finger.source == finger.drain)
        candidates = names.get((finger.kind, finger.gate, frozenset((finger.source, finger.drain))), [])
        finger.name = "/".join(candidates) if candidates else ("dummy" if finger.dummy else "")

    where = lambda finger: f"{finger.kind}-type finger at ({finger.x:.3f}, {finger.y:.3f}) um" + (
        f" ({finger.name})" if finger.name else "")

    # rings
    for finger in fingers:
        if finger.ring is None:
            other = _enclosing(finger.box, rings, "p" if finger.kind == "n" else "n", extraction.db)
            extra = f"; it lies in a {RING_NAME[other.kind]} ring" if other else ""
            result.problems.append(f"{name}: {where(finger)} has no closed {RING_NAME[finger.kind]} ring{extra}")
    for ring in {id(f.ring): f.ring for f in fingers if f.ring is not None}.values():
        for side in ring.sides:
            if side.side not in SIDES:
                result.problems.append(f"{name}: the {ring.describe()} has a slanted edge from "
                                       f"{side.where(extraction.dbu)}, which the check cannot judge")
            elif side.contacts == 0:
                result.problems.append(f"{name}: the {side.side} side has no contact along "
                                       f"{side.where(extraction.dbu)} in the {ring.describe()}")

    # thick oxide
    for finger in fingers:
        if not finger.thick:
            result.problems.append(f"{name}: {where(finger)} lies outside the thick-oxide marker")

    # rows and their end dummies
    for kind in ("n", "p"):
        for strip in extraction.strips(kind):
            box = strip.bbox()
            region = extraction.db.Region(strip)
            members = [f for f in fingers if f.kind == kind and region.interacting(extraction.db.Region(f.box)).count()]
            if not members:
                continue
            horizontal = box.width() >= box.height()
            members.sort(key=lambda f: f.x if horizontal else f.y)
            pattern = "".join("D" if f.dummy else "A" for f in members)
            named = []
            for finger in members:
                if finger.name and not finger.dummy and finger.name not in named:
                    named.append(finger.name)
            result.rows.append(f"{kind}-type strip at ({box.left * extraction.dbu:.3f}, "
                               f"{box.bottom * extraction.dbu:.3f}) um: {pattern}"
                               + (f" ({', '.join(named)})" if named else ""))
            first, last = members[0], members[-1]
            for end, finger in (("left", first), ("right", last)):
                if not finger.dummy:
                    why = (f"the end finger's gate is on {finger.gate}, source {finger.source}, drain {finger.drain}")
                    result.problems.append(
                        f"{name}: the {kind}-type strip at ({box.left * extraction.dbu:.3f}, "
                        f"{box.bottom * extraction.dbu:.3f}) um has no dummy at its {end} end ({why})")
            if all(f.dummy for f in members):
                result.problems.append(f"{name}: the {kind}-type strip at ({box.left * extraction.dbu:.3f}, "
                                       f"{box.bottom * extraction.dbu:.3f}) um holds dummies only")

    result.dummies = sum(f.dummy for f in fingers)
    result.active = len(fingers) - result.dummies

    # against the schematic
    if schematic is not None:
        try:
            subcircuit = flatten(read_all(schematic), name)
        except ParameterError as error:
            result.problems.append(f"{name}: cannot read the schematic: {error}")
            return result
        wanted = sum(instance.nf for key, instance in subcircuit.instances.items() if not is_dummy(key))
        if wanted != result.active:
            result.problems.append(f"{name}: active devices: {result.active} in the layout, {wanted} in the schematic")
    return result


def check(gds, cells=None, schematic_dir=None, match_dir=None, require_schematic=False):
    report = Report()
    layout = load(gds, report)
    if layout is None:
        return report
    names = list(cells) if cells else [cell.name for cell in layout.top_cells()]
    if not names:
        report.fail(f"{gds}: no top cell")
    for name in names:
        schematic = Path(schematic_dir) / f"{name}.spice" if schematic_dir else None
        if schematic is None and require_schematic:
            report.fail(f"{name}: no schematic folder given, so the device count cannot be checked")
            continue
        if schematic is not None and not schematic.is_file():
            report.fail(f"{name}: no schematic at {schematic}")
            continue
        match = Path(match_dir) / f"{name}.match.json" if match_dir else None
        report.cells.append(check_cell(layout, name, schematic, match))
    return report


def config_cells(path):
    """Cells with a layout in a signoff configuration: [library] cells and every laid-out [[cell]]."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    names = list(config.get("library", {}).get("cells", []))
    for entry in config.get("cell", []):
        if entry.get("layout", None) != "" and entry["name"] not in names:
            names.append(entry["name"])
    if not names:
        raise ValueError(f"{path} lists no cells")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m arete.ringcheck",
        usage="%(prog)s --schematics DIR [--matches DIR] GDS [CELL ...]\n"
              "       %(prog)s --config TOML [--gds-dir DIR] --schematics DIR [--matches DIR]",
        description="Ring and dummy check of the GDS that Magic wrote. The exit code is 0 when every cell "
                    "passes, 1 when a cell fails or a file cannot be read, and 2 when the arguments or the "
                    "configuration are wrong.")
    parser.add_argument("gds", nargs="?", metavar="GDS", help="GDS file written by Magic")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="top cells of GDS to check (default: every top cell)")
    parser.add_argument("--config", metavar="TOML",
                        help="signoff configuration whose laid-out cells are checked, each in CELL.gds of --gds-dir")
    parser.add_argument("--gds-dir", metavar="DIR", help="folder of the GDS files for --config (default: build/gds)")
    parser.add_argument("--schematics", metavar="DIR", required=True,
                        help="folder of CELL.spice netlists, for the count of active devices")
    parser.add_argument("--matches", metavar="DIR", help="folder of CELL.match.json records, for names in the report")
    arguments = parser.parse_args(argv)
    if arguments.config and arguments.gds:
        parser.error("give either a GDS file or --config, not both")
    if arguments.gds_dir and not arguments.config:
        parser.error("--gds-dir is read only with --config")

    reports = []
    if arguments.config:
        try:
            names = config_cells(arguments.config)
        except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
            print(f"ring and dummy check: cannot read the configuration: {error}", file=sys.stderr)
            return 2
        for name in names:
            reports.append(check(Path(arguments.gds_dir or "build/gds") / f"{name}.gds", [name], arguments.schematics,
                                 arguments.matches, require_schematic=True))
    elif arguments.gds:
        reports.append(check(arguments.gds, arguments.cells, arguments.schematics, arguments.matches,
                             require_schematic=True))
    else:
        parser.error("give a GDS file or --config")

    for report in reports:
        print(report.text())
    return 0 if all(report.ok for report in reports) else 1


if __name__ == "__main__":
    sys.exit(main())
