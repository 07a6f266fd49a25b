import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from arete import magic, primitives, ringcheck, rules
from arete.devices import Device

ROOT = Path(__file__).resolve().parent.parent
CASE_DIR = Path(__file__).resolve().parent / "cases" / "ringcheck"
CASES = sorted(path.stem for path in CASE_DIR.glob("*.json"))

# strict, so that a miss the check no longer makes fails until it is taken off the list
LISTED_MISSES = {
    "group_ring_side_no_contact_strap_removed":
        "with the whole strap gone, nothing in the tap shows where it was, so the two rows share one compartment "
        "whose left side carries the contacts beside M3",
}

EDGES = ("left", "bottom", "right", "top")
ANCHORS = ("left", "bottom", "right", "top", "centre_x", "centre_y")
BOX_KEYS = {"of", "grow_um", "clear_of", "slide", *EDGES}
GRID_UM = 0.005
SLIDE_STEPS = 200

LAYER_DIFF = (65, 20)
LAYER_TAP = (65, 44)
LAYER_POLY = (66, 20)
LAYER_LICON = (66, 44)
LAYER_VIA1 = (68, 44)
LAYER_MET2 = (69, 20)


# base cells

def base_primitives(devices):
    m = devices
    m7 = Device("M7", "n", d="OUTN", g="INP", s="TAIL", b="VSS")
    m8 = Device("M8", "n", d="OUTP", g="INN", s="TAIL", b="VSS")
    made = [
        primitives.finger_row("row_m3", m["M3"], 2, 1.0, 1.0),
        primitives.matched_mirror("mirror_m1_m4", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2}, 0.5, 1.0, "VDD"),
        primitives.common_centroid_pair("pair_m3_m6", "n", m["M3"], m["M6"], 4, 1.0, 1.0, "VSS"),
        primitives.interdigitated_array("diffpair_m7_m8", "n", {"A": m7, "B": m8}, {"A": 2, "B": 2}, 1.0, 1.0, "VSS"),
        primitives.cascode_stack("stack_m1_m2", m["M1"], m["M2"], 1, 0.5, 1.0),
        primitives.well_group("group_m3_m9", [primitives.finger_row_part("group_row_m3", m["M3"], 2, 1.0, 1.0),
                                              primitives.finger_row_part("group_row_m9", m["M9"], 2, 1.0, 1.0)]),
        # two parts side by side under a third, as in test_wellgroup
        primitives.well_group("group_m3_m9_m10", [
            [primitives.finger_row_part("pair_row_m3", m["M3"], 2, 1.0, 1.0),
             primitives.finger_row_part("pair_row_m9", m["M9"], 2, 0.5, 1.0)],
            [primitives.finger_row_part("pair_row_m10", m["M10"], 2, 0.5, 1.0)]]),
        # a column of two parts beside a taller one, as the dense floorplan packs its shelves
        primitives.well_group("group_column", [
            [primitives.finger_row_part("column_row_m3", m["M3"], 2, 1.0, 3.0),
             primitives.column(primitives.finger_row_part("column_row_m9", m["M9"], 2, 0.5, 1.0),
                               primitives.finger_row_part("column_row_m10", m["M10"], 2, 0.5, 1.0))]]),
    ]
    return {primitive.cell.name: primitive for primitive in made}


@dataclass
class Base:
    name: str
    primitive: object
    gds: Path
    folder: Path


@pytest.fixture(scope="session")
def bases(tmp_path_factory, devices):
    folder = tmp_path_factory.mktemp("ringcheck_bases")
    made = base_primitives(devices)
    magic.build([primitive.cell for primitive in made.values()], folder, jobs=3)
    found = {}
    for name, primitive in made.items():
        primitive.write(folder)
        found[name] = Base(name, primitive, folder / "gds" / f"{name}.gds", folder)
    return found


# features of a base layout

def layer_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def indexed(found, name, items):
    for index, item in enumerate(items):
        found[f"{name}[{index}]"] = item
        found[f"{name}[{index - len(items)}]"] = item


def features(layout, cell):
    """Named boxes of a generated cell: its ring, sides and contacts, strips, gates, columns and tracks."""
    found = {"cell": cell.bbox()}
    tap = layer_region(layout, cell, LAYER_TAP).merged()
    licon = layer_region(layout, cell, LAYER_LICON)
    rings = [polygon for polygon in tap.each() if polygon.holes() >= 1]
    if len(rings) != 1:
        raise ValueError(f"cell {cell.name} has {len(rings)} closed tap rings, the cases expect one")
    outer = rings[0].bbox()
    holes = sorted((kdb.Polygon(list(rings[0].each_point_hole(index))).bbox() for index in range(rings[0].holes())),
                   key=lambda b: (b.bottom, b.left))
    found["ring"] = outer
    inner = kdb.Box(min(h.left for h in holes), min(h.bottom for h in holes),
                    max(h.right for h in holes), max(h.top for h in holes))
    found["ring.hole"] = inner
    sides = {
        "left": kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": kdb.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
    }

    def contacts_in(name, box, vertical):
        found[name] = box
        contacts = sorted(boxes(licon & kdb.Region(box)),
                          key=lambda b: (b.center().y, b.center().x) if vertical else (b.center().x, b.center().y))
        indexed(found, f"{name}.contact", contacts)

    for side, box in sides.items():
        contacts_in(f"ring.{side}", box, side in ("left", "right"))

    # compartments of a strapped ring, bottom to top and left to right, and the straps between them
    if len(holes) > 1:
        body = kdb.Region(rings[0])
        beside = {}
        for number, hole in enumerate(holes):
            found[f"compartment[{number}]"] = hole
            for side, edge, _ in ringcheck._edges(kdb.Polygon(hole), kdb):
                box = ringcheck._beside(edge, side, body, outer, kdb)
                beside[number, side] = box
                contacts_in(f"compartment[{number}].{side}", box, side in ("left", "right"))
        straps = []
        for (number, side), box in beside.items():
            for (other, other_side), other_box in beside.items():
                if other > number and other_side == ringcheck.OPPOSITE[side] and box.overlaps(other_box):
                    straps.append(box & other_box)
        indexed(found, "strap", sorted(straps, key=lambda b: (b.bottom, b.left)))

    poly = layer_region(layout, cell, LAYER_POLY).merged()
    via1 = layer_region(layout, cell, LAYER_VIA1)
    met2 = layer_region(layout, cell, LAYER_MET2).merged()
    strips = sorted(boxes(layer_region(layout, cell, LAYER_DIFF).merged()), key=lambda b: (b.bottom, b.left))
    indexed(found, "strip", strips)
    for number, strip in enumerate(strips):
        name = f"strip[{number}]"
        above = [other.bottom for other in strips if other.bottom >= strip.top]
        ceiling = min(above) if above else outer.top
        polys = sorted(boxes(poly.interacting(kdb.Region(strip))), key=lambda b: b.left)
        indexed(found, f"{name}.poly", polys)
        indexed(found, f"{name}.gate", [p & strip for p in polys])
        for index, p in enumerate(polys):
            vias = [v for v in boxes(via1)
                    if p.left <= v.center().x <= p.right and strip.top <= v.bottom and v.top <= ceiling]
            if len(vias) == 1:
                found[f"{name}.poly[{index}].via1"] = vias[0]
                found[f"{name}.poly[{index - len(polys)}].via1"] = vias[0]
        columns = {}
        for contact in boxes(licon & kdb.Region(strip)):
            columns.setdefault(contact.center().x, []).append(contact)
        column_boxes = []
        for x in sorted(columns):
            column = kdb.Box()
            for contact in columns[x]:
                column += contact
            column_boxes.append(column)
        indexed(found, f"{name}.column", column_boxes)
        tracks = [t for t in boxes(met2)
                  if t.bottom >= strip.top and t.top <= ceiling and t.left < strip.right and t.right > strip.left]
        indexed(found, f"{name}.gate_track", sorted(tracks, key=lambda b: b.bottom))
    return found


# edits

def layer_number(text):
    match = re.fullmatch(r"(\d+)/(\d+)", str(text))
    if not match:
        raise ValueError(f"layer {text!r} is not LAYER/DATATYPE")
    return int(match.group(1)), int(match.group(2))


class Editor:
    def __init__(self, layout, cell, found):
        self.layout = layout
        self.cell = cell
        self.found = found
        self.grid = round(GRID_UM / layout.dbu)

    def dbu(self, value_um):
        return round(value_um / self.layout.dbu)

    def feature(self, name):
        if name not in self.found:
            raise KeyError(f"no feature {name!r} in cell {self.cell.name}")
        return self.found[name]

    def anchor(self, spec):
        if not (isinstance(spec, list) and len(spec) in (2, 3)):
            raise ValueError(f"edge {spec!r} is not [feature, anchor, offset_um]")
        name, where = spec[0], spec[1]
        offset = spec[2] if len(spec) == 3 else 0
        if where not in ANCHORS:
            raise ValueError(f"anchor {where!r} is not one of {', '.join(ANCHORS)}")
        box = self.feature(name)
        values = {"left": box.left, "bottom": box.bottom, "right": box.right, "top": box.top,
                  "centre_x": (box.left + box.right) / 2, "centre_y": (box.bottom + box.top) / 2}
        value = self.grid * round(values[where] / self.grid)
        return value + self.dbu(offset)

    def box(self, spec):
        """A box from [x0, y0, x1, y1] in um, or from a feature and edge anchors.

        The dict form starts from the feature named by "of", grown by grow_um,
        and each of left, bottom, right and top may be set to
        [feature, anchor, offset_um]. With clear_of the box is slid along
        slide until it keeps one grid step clear of that layer.
        """
        if spec is None:
            return None
        if isinstance(spec, list):
            if len(spec) != 4:
                raise ValueError(f"box_um {spec!r} needs four numbers")
            edges = [self.dbu(value) for value in spec]
        else:
            unknown = set(spec) - BOX_KEYS
            if unknown:
                raise ValueError(f"unknown box keys {sorted(unknown)}")
            edges = [None] * 4
            if "of" in spec:
                base = self.feature(spec["of"])
                grow = self.dbu(spec.get("grow_um", 0))
                edges = [base.left - grow, base.bottom - grow, base.right + grow, base.top + grow]
            for index, key in enumerate(EDGES):
                if key in spec:
                    edges[index] = self.anchor(spec[key])
            if None in edges:
                raise ValueError(f"box {spec!r} leaves an edge open")
        if edges[0] >= edges[2] or edges[1] >= edges[3]:
            raise ValueError(f"box {spec!r} is empty")
        box = kdb.Box(*edges)
        if isinstance(spec, dict) and "clear_of" in spec:
            box = self.slide(box, layer_number(spec["clear_of"]), spec.get("slide"))
        return box

    def slide(self, box, number, axis):
        """Move the box in grid steps along axis until it keeps a step clear of the layer."""
        if axis not in ("x", "y"):
            raise ValueError(f"slide axis {axis!r} is not x or y")
        avoid = layer_region(self.layout, self.cell, number)
        for step in range(SLIDE_STEPS):
            for sign in (1, -1):
                shift = sign * ((step + 1) // 2) * self.grid if step else 0
                moved = box.moved(shift, 0) if axis == "x" else box.moved(0, shift)
                if (avoid & kdb.Region(moved.enlarged(self.grid, self.grid))).is_empty():
                    return moved
        raise ValueError(f"no place near {box} keeps clear of layer {number}")

    def shapes(self, text):
        return self.cell.shapes(self.layout.layer(*layer_number(text)))

    def cut(self, layer, box):
        """Remove the part of the layer inside box and return it; the rest keeps its own shapes."""
        clip = kdb.Region(box if box is not None else self.cell.bbox().enlarged(1, 1))
        shapes = self.shapes(layer)
        inside = []
        for shape in [s for s in shapes.each() if s.is_box() or s.is_polygon() or s.is_path()]:
            piece = kdb.Region(shape.polygon)
            if (piece & clip).is_empty():
                continue
            inside.extend((piece & clip).each())
            shapes.erase(shape)
            for polygon in (piece - clip).each():
                insert(shapes, polygon)
        return inside

    def apply(self, edit):
        op = edit.get("op")
        box = self.box(edit.get("box", edit.get("box_um")))
        if op == "delete":
            if not self.cut(edit["layer"], box) and not edit.get("may_remove_nothing"):
                raise ValueError(f"delete {edit!r} removes nothing")
        elif op == "add":
            if box is None:
                raise ValueError("add needs a box")
            self.shapes(edit["layer"]).insert(box)
        elif op == "move":
            dx, dy = self.displacement(edit["by"])
            pieces = self.cut(edit["layer"], box)
            if not pieces:
                raise ValueError(f"move {edit!r} moves nothing")
            for polygon in pieces:
                insert(self.shapes(edit["layer"]), polygon.moved(dx, dy))
        elif op == "relayer":
            pieces = self.cut(edit["layer"], box)
            if not pieces:
                raise ValueError(f"relayer {edit!r} moves nothing")
            for polygon in pieces:
                insert(self.shapes(edit["to"]), polygon)
        elif op == "rename_top":
            self.cell.name = edit["to"]
        elif op == "add_cell":
            source = kdb.Layout()
            source.read(str(edit["gds"]))
            target = self.layout.create_cell(edit["from"])
            target.copy_tree(source.cell(edit["from"]))
        else:
            raise ValueError(f"unknown edit {op!r}")

    def displacement(self, spec):
        if isinstance(spec, list) and len(spec) == 2:
            return self.dbu(spec[0]), self.dbu(spec[1])
        if isinstance(spec, dict) and set(spec) == {"from", "to", "axis"}:
            start = self.feature(spec["from"]).center()
            end = self.feature(spec["to"]).center()
            if spec["axis"] == "x":
                return end.x - start.x, 0
            if spec["axis"] == "y":
                return 0, end.y - start.y
        raise ValueError(f"displacement {spec!r} is not [dx_um, dy_um] or from, to and axis")


def insert(shapes, polygon):
    shapes.insert(polygon.bbox() if polygon.is_box() else polygon)


FILE_OPS = ("truncate", "remove_file", "write_text")
EDIT_OPS = ("delete", "add", "move", "relayer", "rename_top", "add_cell") + FILE_OPS
SCHEMATIC_OPS = ("drop", "copy", "remove_file", "write_text")


def file_edit(path, edit):
    op = edit["op"]
    if op == "truncate":
        data = path.read_bytes()
        if len(data) <= edit["bytes"]:
            raise ValueError(f"{path.name} has {len(data)} bytes, nothing to truncate at {edit['bytes']}")
        path.write_bytes(data[:edit["bytes"]])
    elif op == "remove_file":
        path.unlink()
    elif op == "write_text":
        path.write_text(edit["text"])
    else:
        raise ValueError(f"unknown file edit {op!r}")


def schematic_edit(path, edit):
    op = edit["op"]
    if op in ("remove_file", "write_text"):
        file_edit(path, edit)
        return
    lines = path.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [edit.get("instance")]]
    if len(hits) != 1:
        raise ValueError(f"{path.name} has {len(hits)} lines for instance {edit.get('instance')!r}")
    if op == "drop":
        del lines[hits[0]]
    elif op == "copy":
        words = lines[hits[0]].split()
        lines.insert(hits[0] + 1, " ".join([edit["as"]] + words[1:]))
    else:
        raise ValueError(f"unknown schematic edit {op!r}")
    path.write_text("\n".join(lines) + "\n")


def load_case(name, folder=CASE_DIR):
    case = json.loads((folder / f"{name}.json").read_text())
    missing = {"plants", "base", "expect"} - set(case)
    if missing:
        raise ValueError(f"case {name} lacks {sorted(missing)}")
    if case["expect"] not in ("pass", "fail"):
        raise ValueError(f"case {name}: expect is {case['expect']!r}, not pass or fail")
    if case["expect"] == "fail" and not case.get("problems"):
        raise ValueError(f"case {name} must fail but names no problem")
    return case


def plant(case, bases, folder):
    """Write the case's GDS and schematics into folder; returns the GDS path and the schematic folder."""
    base = bases[case["base"]]
    gds_dir = folder / "gds"
    schematic_dir = folder / "schematics"
    gds_dir.mkdir(parents=True)
    schematic_dir.mkdir()
    for other in bases.values():
        (schematic_dir / f"{other.name}.spice").write_text(other.primitive.subcircuit())

    layout = kdb.Layout()
    layout.read(str(base.gds))
    if layout.cells() != 1:
        raise ValueError(f"base {base.name} holds {layout.cells()} cells, the edits expect a flat cell")
    cell = layout.cell(base.name)
    editor = Editor(layout, cell, features(layout, cell))
    file_edits = []
    for edit in case.get("edits", []):
        if edit.get("op") in FILE_OPS:
            file_edits.append(edit)
            continue
        if edit.get("op") == "add_cell":
            edit = dict(edit, gds=bases[edit["from"]].gds)
        editor.apply(edit)
    gds = gds_dir / f"{base.name}.gds"
    layout.write(str(gds))
    for edit in file_edits:
        file_edit(gds, edit)
    for edit in case.get("schematic_edits", []):
        if edit.get("op") not in SCHEMATIC_OPS:
            raise ValueError(f"unknown schematic edit {edit.get('op')!r}")
        schematic_edit(schematic_dir / f"{base.name}.spice", edit)
    return gds, schematic_dir


def case_params():
    params = []
    for name in CASES:
        marks = [pytest.mark.xfail(reason=LISTED_MISSES[name], strict=True)] if name in LISTED_MISSES else []
        params.append(pytest.param(name, marks=marks, id=name))
    return params


# planted cases

@pytest.mark.parametrize("name", case_params())
def test_case(name, bases, tmp_path):
    case = load_case(name)
    gds, schematic_dir = plant(case, bases, tmp_path)
    report = ringcheck.check(gds, case.get("cells"), schematic_dir=schematic_dir, match_dir=bases[case["base"]].folder)
    shown = report.text()
    if case["expect"] == "pass":
        assert report.ok, shown
        assert report.problems == [] and report.cells, shown
    else:
        assert not report.ok, shown
        problems = report.problems + [p for cell in report.cells for p in cell.problems]
        for words in case["problems"]:
            assert any(all(word in problem for word in words) for problem in problems), \
                f"no problem names {words}\n{shown}"
    results = {cell.name: cell.ok for cell in report.cells}
    for cell_name, ok in case.get("cell_ok", {}).items():
        assert results.get(cell_name) == ok, shown


@pytest.mark.parametrize("name", ["row_m3", "mirror_m1_m4", "pair_m3_m6", "diffpair_m7_m8", "stack_m1_m2",
                                  "group_m3_m9", "group_m3_m9_m10"])
def test_base_passes_as_magic_wrote_it(name, bases):
    base = bases[name]
    report = ringcheck.check(base.gds, [name], schematic_dir=base.folder, match_dir=base.folder)
    assert report.ok, report.text()
    cell = report.cells[0]
    active = sum(sum(array.fingers.values()) for array in base.primitive.arrays)
    assert (cell.active, cell.dummies) == (active, base.primitive.cell.match["dummies"])


@pytest.mark.parametrize("name, compartments", [("group_m3_m9", 2), ("group_m3_m9_m10", 3)])
def test_strapped_ring_has_a_ring_for_each_compartment(bases, name, compartments):
    base = bases[name]
    report = ringcheck.check(base.gds, [name], schematic_dir=base.folder, match_dir=base.folder)
    rings = report.cells[0].rings
    assert len(rings) == compartments and all(ring.net == "VSS" for ring in rings), report.text()
    for ring in rings:
        assert sorted(side.side for side in ring.sides) == sorted(ringcheck.SIDES), ring.describe()
        assert all(side.contacts >= 1 for side in ring.sides), ring.describe()


def test_slanted_hole_edge_fails(bases, tmp_path):
    layout = kdb.Layout()
    layout.read(str(bases["row_m3"].gds))
    cell = layout.cell("row_m3")
    corner = features(layout, cell)["ring.hole"].p1
    step = round(0.2 / layout.dbu)
    triangle = kdb.Polygon([corner, kdb.Point(corner.x + step, corner.y), kdb.Point(corner.x, corner.y + step)])
    cell.shapes(layout.layer(*LAYER_TAP)).insert(triangle)
    gds = tmp_path / "row_m3.gds"
    layout.write(str(gds))
    report = ringcheck.check(gds, ["row_m3"], schematic_dir=bases["row_m3"].folder)
    assert not report.ok
    assert any("slanted edge" in problem for problem in report.cells[0].problems), report.text()


def test_row_ends_at_the_contact_enclosure(bases):
    layout = kdb.Layout()
    layout.read(str(bases["row_m3"].gds))
    found = features(layout, layout.cell("row_m3"))
    enclosure = round(rules.LICON_DIFF_ENCLOSURE.um / layout.dbu)
    strip = found["strip[0]"]
    assert strip.left == found["strip[0].column[0]"].left - enclosure
    assert strip.right == found["strip[0].column[-1]"].right + enclosure


# geometry of holes and straps, in nm

def region(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


def strapped_ring(*cuts):
    """A ring of 290 nm tap around 10 x 8 um, with a strap across at y 4 um and an upright one under it at x 5 um."""
    tap = region((0, 0, 10000, 8000)) - region((290, 290, 9710, 7710))
    tap += region((290, 3855, 9710, 4145), (4855, 290, 5145, 3855))
    return (tap - region(*cuts)).merged(True, 0)


def closures_of(tap):
    polygon = next(polygon for polygon in tap.each() if polygon.holes())
    holes = [ringcheck._hole(polygon, index, kdb) for index in range(polygon.holes())]
    return ringcheck._closures(holes, kdb.Region(), kdb.Region(polygon), polygon.bbox(), kdb)


@pytest.mark.parametrize("points", [[(0, 0), (1000, 0), (1000, 500), (0, 500)],
                                    [(0, 0), (0, 500), (1000, 500), (1000, 0)]])
def test_edges_name_the_side_of_the_tap(points):
    edges = ringcheck._edges(kdb.Polygon([kdb.Point(*point) for point in points]), kdb)
    assert not any(end for _, _, end in edges)
    found = {side: (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for side, edge, _ in edges}
    assert found == {"bottom": (0, 0, 1000, 0), "top": (0, 500, 1000, 500),
                     "left": (0, 0, 0, 500), "right": (1000, 0, 1000, 500)}


@pytest.mark.parametrize("cut, faces", [((1000, 3855, 3000, 4145), {("left", 1000), ("right", 3000)}),
                                        ((7000, 3855, 9000, 4145), {("left", 7000), ("right", 9000)}),
                                        ((290, 3855, 2000, 4145), {("right", 2000)}),
                                        ((), set())])
def test_only_the_end_of_a_strap_piece_is_an_end(cut, faces):
    polygon = next(strapped_ring(*[cut] if cut else []).each())
    ends = {(side, edge.p1.x) for index in range(polygon.holes())
            for side, edge, end in ringcheck._edges(ringcheck._hole(polygon, index, kdb), kdb) if end}
    assert ends == faces


@pytest.mark.parametrize("cut", [(1000, 3855, 3000, 4145), (290, 3855, 2000, 4145), (8000, 3855, 9710, 4145),
                                 (4855, 1000, 5145, 1500), (4855, 3855, 5145, 4145)])
@pytest.mark.parametrize("mirrored", [False, True])
def test_closure_fills_only_the_cut(cut, mirrored):
    tap, gap = strapped_ring(cut), region(cut)
    if mirrored:
        tap, gap = tap.transformed(kdb.Trans(kdb.Trans.M0)), gap.transformed(kdb.Trans(kdb.Trans.M0))
    assert (closures_of(tap) ^ gap).is_empty()


def test_whole_strap_needs_no_closure():
    assert closures_of(strapped_ring()).is_empty()


@pytest.mark.parametrize("deep, shallow", [((0, -500, 500, 0), (500, -300, 1000, 0)),
                                           ((500, -500, 1000, 0), (0, -300, 500, 0))])
def test_tap_beside_an_edge_is_as_deep_as_its_shallowest_part(deep, shallow):
    edge = kdb.Edge(kdb.Point(0, 0), kdb.Point(1000, 0))
    box = ringcheck._beside(edge, "bottom", region(deep, shallow), kdb.Box(-1000, -1000, 2000, 1000), kdb)
    assert box == kdb.Box(0, -300, 1000, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_device_in_nested_rings_takes_the_smallest(order):
    def ring(box):
        return ringcheck.Ring("n", "VSS", kdb.Box(*box), kdb.Polygon(kdb.Box(*box)), [], 0.001)

    outer, inner = ring((0, 0, 10000, 10000)), ring((2000, 2000, 8000, 8000))
    found = ringcheck._enclosing(kdb.Box(4000, 4000, 5000, 5000), [outer, inner][::order], "n", kdb)
    assert found is inner
    assert ringcheck._enclosing(kdb.Box(1000, 1000, 1500, 1500), [outer, inner][::order], "n", kdb) is outer
    assert ringcheck._enclosing(kdb.Box(1000, 1000, 1500, 1500), [outer, inner][::order], "p", kdb) is None


# the command

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "arete.ringcheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_cli_passes_a_clean_cell(bases):
    base = bases["mirror_m1_m4"]
    result = run_cli("--schematics", base.folder, base.gds)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cli_fails_a_planted_cell(bases, tmp_path):
    gds, schematic_dir = plant(load_case("ring_side_no_contact_right"), bases, tmp_path)
    result = run_cli("--schematics", schematic_dir, gds)
    assert result.returncode != 0
    assert "side has no contact" in result.stdout


def test_cli_needs_schematics(bases):
    result = run_cli(bases["row_m3"].gds)
    assert result.returncode != 0


def test_cli_help_gives_the_usage_of_the_module():
    result = run_cli("--help")
    assert result.returncode == 0
    usage = [line for line in (ringcheck.__doc__ or "").splitlines() if line.startswith("python -m arete.ringcheck")]
    assert len(usage) == 2
    for line in usage:
        assert line in result.stdout, result.stdout
    for option in ("--schematics DIR", "--matches DIR", "--config TOML", "--gds-dir DIR"):
        assert option in result.stdout


@pytest.mark.parametrize("arguments", [["--config", "signoff/r2v.toml", "x.gds"], ["--gds-dir", "build/gds", "x.gds"],
                                       []])
def test_cli_refuses_arguments_that_do_not_go_together(tmp_path, arguments):
    result = run_cli("--schematics", tmp_path, *arguments)
    assert result.returncode == 2, result.stdout + result.stderr


def test_cli_fails_a_missing_file(bases, tmp_path):
    result = run_cli("--schematics", bases["row_m3"].folder, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stdout


# case machinery

@pytest.mark.parametrize("name", CASES)
def test_case_file_is_complete(name):
    case = load_case(name)
    assert case["plants"].strip()
    for edit in case.get("edits", []):
        assert edit.get("op") in EDIT_OPS


def test_unknown_edit_fails(bases, tmp_path):
    case = {"plants": "x", "base": "row_m3", "expect": "fail", "problems": [["x"]],
            "edits": [{"op": "smudge", "layer": "65/44"}]}
    with pytest.raises(ValueError, match="unknown edit"):
        plant(case, bases, tmp_path)


def test_unknown_feature_fails(bases, tmp_path):
    case = {"plants": "x", "base": "row_m3", "expect": "fail", "problems": [["x"]],
            "edits": [{"op": "delete", "layer": "65/44", "box": {"of": "ring.middle"}}]}
    with pytest.raises(KeyError, match="ring.middle"):
        plant(case, bases, tmp_path)


def test_edit_that_misses_fails(bases, tmp_path):
    case = {"plants": "x", "base": "row_m3", "expect": "fail", "problems": [["x"]],
            "edits": [{"op": "delete", "layer": "65/20", "box": {"of": "ring.left"}}]}
    with pytest.raises(ValueError, match="removes nothing"):
        plant(case, bases, tmp_path)


def test_garbled_case_fails(tmp_path):
    (tmp_path / "bad.json").write_text('{"plants": "x", "base": "row_m3", "expect": "maybe"}')
    with pytest.raises(ValueError, match="not pass or fail"):
        load_case("bad", tmp_path)


def test_failing_case_without_problems_fails(tmp_path):
    (tmp_path / "bad.json").write_text('{"plants": "x", "base": "row_m3", "expect": "fail"}')
    with pytest.raises(ValueError, match="names no problem"):
        load_case("bad", tmp_path)
