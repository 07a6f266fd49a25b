import json
from fractions import Fraction
from pathlib import Path

import pytest

from arete import magic, primitives, ringcheck, routing
from arete.devices import Device, ParameterError
from arete.geometry import Rect
from arete.mos import DUMMY

from test_ringcheck import Base, load_case, plant

CASE_DIR = Path(__file__).resolve().parent / "cases" / "ringcheck_diff_pair"
CASES = sorted(path.stem for path in CASE_DIR.glob("*.json"))

GATE_LAYERS = {"n": "mvnmos", "p": "mvpmos"}
METALS = ("metal1", "metal2", "metal3")
VIAS = ("via1", "via2")

# layers that join a net from poly up to metal 3, and the pairs of them that touch each other
WIRING = ("poly", "polycont", "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3")
JOINS = {("poly", "polycont"), ("polycont", "locali"), ("locali", "viali"), ("viali", "metal1"),
         ("metal1", "via1"), ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3")}


def pair_devices(kind):
    body = "VSS" if kind == "n" else "VDD"
    return (Device("M1", kind, d="X", g="INP", s="TAIL", b=body),
            Device("M2", kind, d="OUT", g="INN", s="TAIL", b=body), body)


def make(kind="n", fingers=4, pattern="ABBA", length=1.0, width=2.0, name="pair"):
    first, second, body = pair_devices(kind)
    return primitives.diff_pair(name, kind, first, second, fingers, length, width, body, pattern=pattern)


BUILDS = [(kind, fingers, pattern) for kind in ("n", "p") for pattern, counts in (("ABBA", (4, 8)), ("ABBA/BAAB", (8, 16)))
          for fingers in counts]
BUILD_IDS = [f"{kind}-{pattern.replace('/', '_')}-{fingers}" for kind, fingers, pattern in BUILDS]


@pytest.fixture(params=BUILDS, ids=BUILD_IDS)
def pair(request):
    kind, fingers, pattern = request.param
    return make(kind, fingers, pattern)


# nets of the drawn shapes

def touching(a, b):
    """Shapes that share area, or an edge of some length."""
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0) if a.layer == b.layer else dx > 0 and dy > 0


def nets_of(primitive):
    """The wiring shapes of a cell by net, the nets named by the primitive's tracks."""
    shapes = [rect for rect in primitive.cell.rects if rect.layer in WIRING]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            b = shapes[j]
            if (a.layer == b.layer or (a.layer, b.layer) in JOINS or (b.layer, a.layer) in JOINS) and touching(a, b):
                parent[root(i)] = root(j)
    names = {}
    for net, tracks in primitive.tracks.items():
        for track in tracks:
            found = root(shapes.index(track))
            assert names.setdefault(found, net) == net, f"{net} is shorted to {names[found]}"
    by_net = {}
    for index, shape in enumerate(shapes):
        by_net.setdefault(names.get(root(index)), []).append(shape)
    return by_net


def area(rects):
    """Area of the union of rectangles."""
    xs = sorted({x for rect in rects for x in (rect.x0, rect.x1)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect.y0, rect.y1) for rect in rects if rect.x0 <= left and rect.x1 >= right)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (right - left)
    return total


def gate_nets(primitive):
    """Each active gate's centre with the net of its poly."""
    nets = nets_of(primitive)
    poly = {(rect.x0, rect.y0, rect.x1, rect.y1): net for net, shapes in nets.items() for rect in shapes
            if rect.layer == "poly"}
    found = []
    for gate in (rect for rect in primitive.cell.rects if rect.layer == GATE_LAYERS[primitive.kind]):
        net = next(net for (x0, y0, x1, y1), net in poly.items()
                   if x0 <= gate.x0 and gate.x1 <= x1 and y0 <= gate.y0 and gate.y1 <= y1)
        if net != primitive.body:
            found.append((Fraction(gate.x0 + gate.x1, 2), Fraction(gate.y0 + gate.y1, 2), net))
    return found


# patterns and finger order

@pytest.mark.parametrize("pattern, fingers, rows", [
    ("ABBA", 4, ["DAABBBBAAD"]),
    ("ABBA", 8, ["DAABBBBAAAABBBBAAD"]),
    ("ABBA/BAAB", 8, ["DAABBBBAAD", "DBBAAAABBD"]),
    ("ABBA/BAAB", 16, ["DAABBBBAAAABBBBAAD", "DBBAAAABBBBAAAABBD"]),
])
def test_finger_order(pattern, fingers, rows):
    built = make(fingers=fingers, pattern=pattern)
    assert [row["patterns"][0] for row in built.cell.match["rows"]] == rows


def test_abba_row_ends_on_the_common_source():
    columns = make(fingers=8).cell.match["rows"][0]["columns"][0]
    assert columns[0] == columns[1] == columns[-1] == columns[-2] == "TAIL"
    assert columns.count("X") == columns.count("OUT") == 4


def test_two_rows_end_on_the_common_source_with_as_many_drain_columns():
    rows = make(fingers=8, pattern="ABBA/BAAB").cell.match["rows"]
    for row in rows:
        columns = row["columns"][0]
        assert columns[0] == columns[-1] == "TAIL"
        assert columns.count("X") == columns.count("OUT") == 2


@pytest.mark.parametrize("pattern, fingers, nets", [("ABBA", 8, {"TAIL": 2}), ("ABBA/BAAB", 8, {"TAIL": 4})])
def test_dummy_instances_sit_on_the_common_source(pattern, fingers, nets):
    built = make(fingers=fingers, pattern=pattern)
    assert {dummy["d"]: dummy["fingers"] for dummy in built.dummy_instances()} == nets
    assert all(dummy["d"] == dummy["s"] and dummy["g"] == "VSS" for dummy in built.dummy_instances())


def test_centroid_of_each_device_is_the_pair_centre(pair):
    gates = gate_nets(pair)
    assert len(gates) == 2 * pair.cell.match["devices"][0]["fingers"]
    centre_x = sum(x for x, _, _ in gates) / len(gates)
    centre_y = sum(y for _, y, _ in gates) / len(gates)
    diffusion = pair.cell.bbox(("mvndiff", "mvpdiff"))
    assert centre_x == Fraction(diffusion[0] + diffusion[2], 2)
    for net in ("INP", "INN"):
        own = [(x, y) for x, y, gate in gates if gate == net]
        assert len(own) == len(gates) // 2
        assert (sum(x for x, _ in own) / len(own), sum(y for _, y in own) / len(own)) == (centre_x, centre_y), net


def test_two_rows_hold_half_of_each_device_in_each_row():
    built = make(fingers=8, pattern="ABBA/BAAB")
    rows = {}
    for _, y, net in gate_nets(built):
        rows.setdefault(y, []).append(net)
    assert len(rows) == 2
    assert all(sorted(nets) == ["INN"] * 4 + ["INP"] * 4 for nets in rows.values())


def test_pattern_of_a_count_off_the_centre_would_fail_the_centroid():
    # the same geometry check on a row drawn as AABB, which is no common centroid
    first, second, body = pair_devices("n")
    strip = primitives.Strip(DUMMY + "AABB" + DUMMY, {"A": first, "B": second})
    array = primitives.PairArray("skewed", "n", 200, 400, [[strip]], body,
                                 ["TAIL", "X", "OUT", "INP", "INN", body], [("X", "OUT"), ("INP", "INN")])
    skewed = primitives.Primitive(array, "n", body, [["M1", "M2"]], "differential pair")
    gates = gate_nets(skewed)
    means = {net: sum(x for x, _, gate in gates if gate == net) / 2 for net in ("INP", "INN")}
    assert means["INP"] != means["INN"]


# symmetry and the wiring of both devices

def mirrored(rects, axis2):
    return sorted((rect.layer, axis2 - rect.x1, rect.y0, axis2 - rect.x0, rect.y1) for rect in rects)


def plain(rects):
    return sorted((rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects)


def test_cell_is_mirror_symmetric_about_the_pair_axis(pair):
    diffusion = pair.cell.bbox(("mvndiff", "mvpdiff"))
    axis2 = diffusion[0] + diffusion[2]
    below = [rect for rect in pair.cell.rects if rect.layer not in ("metal2", "via2", "metal3")]
    assert set(plain(below)) == set(mirrored(below, axis2))
    # the joins of the two devices' tracks lie at mirrored x, on tracks at their own heights
    trunks = [rect for rect in pair.cell.rects if rect.layer == "metal3"]
    assert sorted((rect.x0, rect.x1) for rect in trunks) == sorted((axis2 - rect.x1, axis2 - rect.x0) for rect in trunks)


@pytest.mark.parametrize("net", ["INP", "INN", "TAIL"])
def test_each_gate_and_the_source_are_mirror_symmetric_on_their_own(pair, net):
    diffusion = pair.cell.bbox(("mvndiff", "mvpdiff"))
    axis2 = diffusion[0] + diffusion[2]
    # trunks of the first device lie left of the ring and those of the second right, so compare below metal 3
    shapes = [rect for rect in nets_of(pair)[net] if rect.layer in ("poly", "polycont", "locali", "viali", "metal1",
                                                                       "via1")]
    assert set(plain(shapes)) == set(mirrored(shapes, axis2))


@pytest.mark.parametrize("first, second", [("X", "OUT"), ("INP", "INN")])
def test_both_devices_carry_the_same_metal_and_vias(pair, first, second):
    nets = nets_of(pair)
    for layer in METALS:
        own = [[rect for rect in nets[net] if rect.layer == layer] for net in (first, second)]
        assert area(own[0]) == area(own[1]), layer
    for layer in VIAS:
        counts = [sum(rect.layer == layer for rect in nets[net]) for net in (first, second)]
        assert counts[0] == counts[1], layer


def test_drains_have_vias_on_every_column():
    built = make(fingers=8)
    nets = nets_of(built)
    assert [sum(rect.layer == "via1" for rect in nets[net]) for net in ("X", "OUT")] == [4, 4]


def test_two_row_drains_are_joined_by_trunks_of_one_length():
    built = make(fingers=8, pattern="ABBA/BAAB")
    trunks = {net: [rect for rect in nets_of(built)[net] if rect.layer == "metal3"] for net in ("X", "OUT")}
    assert len(trunks["X"]) == len(trunks["OUT"]) == 1
    assert trunks["X"][0].height == trunks["OUT"][0].height
    assert sum(rect.layer == "via2" for rect in nets_of(built)["X"]) == 2


def test_helper_finds_unequal_metal():
    # a metal 2 stub on one drain's track must show in the comparison
    built = make(fingers=4)
    track = built.tracks["X"][0]
    built.cell.add("metal2", track.x0 - 40, track.y0, track.x0, track.y1)
    nets = nets_of(built)
    assert area([r for r in nets["X"] if r.layer == "metal2"]) != area([r for r in nets["OUT"] if r.layer == "metal2"])


# match record

def test_record_names_the_matched_pair(pair):
    record = pair.cell.match
    pattern = record["matched"][0]["pattern"]
    assert record["matched"] == [{"devices": ["M1", "M2"], "how": "common-centroid differential pair",
                                  "pattern": pattern, "rows": 1 if pattern == "ABBA" else 2, "common": "TAIL"}]
    assert record["groups"] == [["M1", "M2"]]
    assert record["primitive"] == "differential pair"


def test_record_is_written(tmp_path):
    built = make()
    built.write(tmp_path)
    assert json.loads((tmp_path / "pair.match.json").read_text())["matched"][0]["devices"] == ["M1", "M2"]


def test_part_goes_into_a_well_group():
    first, second, body = pair_devices("n")
    pair = primitives.diff_pair_part("group_pair", "n", first, second, 4, 1.0, 2.0, body)
    row = primitives.finger_row_part("group_tail", Device("M5", "n", "TAIL", "IBIAS", "VSS", "VSS"), 2, 1.0, 2.0)
    group = primitives.well_group("group", [[pair], [row]])
    assert group.cell.match["members"][0]["primitive"] == "differential pair"
    assert {"M1", "M2", "M5"} <= set(group.cell.match["ring_shared_by"])


def group_with_pair(pattern="ABBA", fingers=8, tail_fingers=8, above=True):
    first, second, body = pair_devices("n")
    pair = primitives.diff_pair_part("group_pair", "n", first, second, fingers, 1.0, 2.0, body, pattern=pattern)
    tail = primitives.finger_row_part("group_tail", Device("M5", "n", "TAIL", "IBIAS", "VSS", "VSS"), tail_fingers,
                                      1.0, 2.0)
    return primitives.well_group("group", [[tail], [pair]], exports=["X", "OUT", "INP", "INN", "IBIAS", "VSS"],
                                 lines_above=above, line_order=primitives.pair_lines(pair, above))


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("pattern, fingers", [("ABBA", 8), ("ABBA/BAAB", 8)])
def test_group_routes_the_pair_as_its_mirror_image(pattern, fingers, above):
    group = group_with_pair(pattern, fingers, above=above)
    diffusion = [rect for rect in group.cell.rects if rect.layer == "mvndiff"]
    pair = [rect for rect in diffusion if rect.x1 - rect.x0 == max(r.x1 - r.x0 for r in diffusion)]
    axis2 = pair[0].x0 + pair[0].x1
    middle = lambda net: group.trunks[net].x0 + group.trunks[net].x1
    assert middle("TAIL") == axis2
    pitch2 = 2 * routing.TRUNK_PITCH
    assert (middle("X"), middle("OUT")) == (axis2 - pitch2, axis2 + pitch2)
    assert (middle("INP"), middle("INN")) == (axis2 - 2 * pitch2, axis2 + 2 * pitch2)
    for first, second in (("X", "OUT"), ("INP", "INN")):
        assert group.trunks[first].height == group.trunks[second].height
        for layer in ("metal2", "via2", "metal3"):
            own = [[rect for rect in nets_of(group)[net] if rect.layer == layer] for net in (first, second)]
            assert area(own[0]) == area(own[1]), (first, second, layer)


def test_lines_in_the_other_order_give_unequal_trunks():
    first, second, body = pair_devices("n")
    pair = primitives.diff_pair_part("group_pair", "n", first, second, 8, 1.0, 2.0, body)
    group = primitives.well_group("group", [[pair]], exports=["X", "OUT", "VSS"], lines_above=True,
                                  line_order=["X", "OUT"])
    assert group.trunks["X"].height != group.trunks["OUT"].height


def test_common_source_trunk_stays_over_a_narrow_tail():
    # the tail row is left-aligned and ends short of the pair's centre, so the trunk that joins it to the
    # pair lands as near to the centre as the tail's track allows
    group = group_with_pair("ABBA", 8, tail_fingers=2)
    diffusion = sorted((rect for rect in group.cell.rects if rect.layer == "mvndiff"), key=lambda rect: rect.x1 - rect.x0)
    narrow, wide = diffusion[0], diffusion[-1]
    trunk = group.trunks["TAIL"]
    assert trunk.x1 <= narrow.x1 + 2 * routing.TRUNK < (wide.x0 + wide.x1) // 2
    middle = lambda net: group.trunks[net].x0 + group.trunks[net].x1
    assert middle("X") + middle("OUT") == 2 * (wide.x0 + wide.x1)


def mirror_part(name="load", sources=("VDD", "VDD")):
    m3 = Device("M3", "p", "X", "X", sources[0], "VDD")
    m4 = Device("M4", "p", "OUT", "X", sources[1], "VDD")
    return primitives.matched_mirror_part(name, "p", m3, [m4], {"M3": 4, "M4": 4}, 1.0, 2.0, "VDD")


def test_centred_part_takes_its_source_trunk_on_its_centre_line():
    part = primitives.centred(mirror_part())
    group = primitives.well_group("group", [[part]], exports=["X", "OUT", "VDD"])
    diffusion = [rect for rect in group.cell.rects if rect.layer == "mvpdiff"][0]
    trunk = group.trunks["VDD"]
    assert trunk.x0 + trunk.x1 == diffusion.x0 + diffusion.x1
    assert primitives.matched_trunks(group.parts, group.offsets) == {"VDD": (diffusion.x0 + diffusion.x1) // 2}


def test_part_not_centred_keeps_its_source_trunk_left():
    group = primitives.well_group("group", [[mirror_part()]], exports=["X", "OUT", "VDD"])
    diffusion = [rect for rect in group.cell.rects if rect.layer == "mvpdiff"][0]
    assert group.trunks["VDD"].x1 < (diffusion.x0 + diffusion.x1) // 2


def test_centred_part_of_two_sources_fails():
    part = primitives.interdigitated_array_part(
        "two", "p", {"A": Device("M3", "p", "X", "X", "VDD", "VDD"), "B": Device("M4", "p", "X", "X", "P1", "VDD")},
        {"A": 2, "B": 2}, 1.0, 2.0, "VDD")
    with pytest.raises(ParameterError, match=r"sources \['P1', 'VDD'\], a centred part needs one"):
        primitives.centred(part)


def test_group_without_a_pair_keeps_its_trunks_left():
    m5 = Device("M5", "n", "TAIL", "IBIAS", "VSS", "VSS")
    rows = [[primitives.finger_row_part("row_m5", m5, 4, 1.0, 2.0)]]
    group = primitives.well_group("group", rows, exports=["TAIL", "IBIAS", "VSS"])
    assert primitives.matched_trunks(group.parts, group.offsets) == {}


# trunk placement near an x

def tracks_over(x0, x1):
    return [Rect("metal2", x0, 0, x1, 52), Rect("metal2", x0, 400, x1, 452)]


def test_trunk_goes_where_asked_when_free():
    assert routing.place_near(tracks_over(0, 4000), [], 2000) == 2000


@pytest.mark.parametrize("order", [1, -1])
def test_trunk_takes_the_nearest_free_x(order):
    pitch = routing.TRUNK_PITCH
    used = [(2010, 0, 452), (2010 - 2 * pitch + 20, 0, 452)][::order]
    # 2010 - pitch is blocked by the second trunk, so the nearest free x is 2010 + pitch
    assert routing.place_near(tracks_over(0, 4000), used, 2000) == 2010 + pitch


@pytest.mark.parametrize("order", [1, -1])
def test_trunk_prefers_the_nearer_side(order):
    used = [(2010, 0, 452), (2400, 0, 452)][::order]
    assert routing.place_near(tracks_over(0, 4000), used, 2000) == 2010 - routing.TRUNK_PITCH


def test_trunk_at_another_height_does_not_block():
    assert routing.place_near(tracks_over(0, 4000), [(2000, 2000, 2400)], 2000) == 2000


def test_trunk_outside_the_span_is_brought_inside():
    margin = routing.LANDING
    assert routing.place_near(tracks_over(1000, 3000), [], 0) == 1000 + margin
    assert routing.place_near(tracks_over(1000, 3000), [], 5000) == 3000 - margin


def test_trunk_without_room_is_none():
    margin = routing.TRUNK // 2 + routing.VIA2_M2_END + 4
    tracks = tracks_over(1000, 1000 + 2 * margin + 100)
    assert routing.place_near(tracks, [(1000 + margin + 50, 0, 452)], 1000) is None


# refused inputs

@pytest.mark.parametrize("pattern, fingers, step", [("ABBA", 3, 4), ("ABBA", 6, 4), ("ABBA", 2, 4), ("ABBA/BAAB", 5, 8),
                                                    ("ABBA/BAAB", 4, 8), ("ABBA/BAAB", 12, 8)])
def test_count_the_pattern_cannot_take_fails(pattern, fingers, step):
    with pytest.raises(ParameterError, match=rf"{fingers} fingers of each device: the pattern {pattern} needs a "
                                             rf"multiple of {step}"):
        make(fingers=fingers, pattern=pattern)


@pytest.mark.parametrize("fingers", [0, -4])
def test_zero_or_negative_fingers_fail(fingers):
    with pytest.raises(ParameterError, match=rf"fingers = {fingers}, at least one"):
        make(fingers=fingers)


@pytest.mark.parametrize("length", [0, -1.0, 0.495])
def test_zero_negative_or_short_length_fails(length):
    with pytest.raises(ParameterError, match=rf"\bL = {length} um is under"):
        make(length=length)


@pytest.mark.parametrize("width", [0, -2.0, 0.415])
def test_zero_negative_or_narrow_width_fails(width):
    with pytest.raises(ParameterError, match=rf"finger width = {width} um is under"):
        make(width=width)


def test_smallest_sizes_pass():
    built = make(fingers=4, length=0.5, width=0.42)
    assert {(device["l_um"], device["finger_width_um"]) for device in built.cell.match["devices"]} == {(0.5, 0.42)}


@pytest.mark.parametrize("kind", ["q", "N", "nokit", ""])
def test_unknown_device_kind_of_the_pair_fails(kind):
    first, second, body = pair_devices("n")
    with pytest.raises(ParameterError, match=rf"unknown device kind {kind!r}"):
        primitives.diff_pair("pair", kind, first, second, 4, 1.0, 2.0, body)


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="M1: unknown device kind 'nokit'"):
        Device("M1", "nokit", d="X", g="INP", s="TAIL", b="VSS")


def test_device_of_the_other_kind_fails():
    first, _, body = pair_devices("n")
    other = Device("M2", "p", d="OUT", g="INN", s="TAIL", b="VSS")
    with pytest.raises(ParameterError, match="M2 does not belong in a n-type pair"):
        primitives.diff_pair("pair", "n", first, other, 4, 1.0, 2.0, body)


@pytest.mark.parametrize("pattern", ["ABAB", "abba", "BAAB", "", "ABBA/ABBA"])
def test_unknown_pattern_fails(pattern):
    with pytest.raises(ParameterError, match=rf"pattern {pattern!r} is not one of ABBA, ABBA/BAAB"):
        make(pattern=pattern)


def test_sources_that_differ_fail():
    first, _, body = pair_devices("n")
    other = Device("M2", "n", d="OUT", g="INN", s="VSS", b="VSS")
    with pytest.raises(ParameterError, match="one common source"):
        primitives.diff_pair("pair", "n", first, other, 4, 1.0, 2.0, body)


def test_one_drain_for_both_fails():
    first, _, body = pair_devices("n")
    other = Device("M2", "n", d="X", g="INN", s="TAIL", b="VSS")
    with pytest.raises(ParameterError, match="must differ"):
        primitives.diff_pair("pair", "n", first, other, 4, 1.0, 2.0, body)


# ring and dummy check on planted pairs

def pair_bases():
    first, second, _ = pair_devices("n")
    p_first, p_second, _ = pair_devices("p")
    return [primitives.diff_pair("pair_abba", "n", first, second, 4, 1.0, 2.0, "VSS"),
            primitives.diff_pair("pair_two_rows", "p", p_first, p_second, 8, 0.5, 1.0, "VDD", pattern="ABBA/BAAB")]


@pytest.fixture(scope="session")
def bases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("diff_pair_bases")
    made = pair_bases()
    magic.build([primitive.cell for primitive in made], folder, jobs=2)
    found = {}
    for primitive in made:
        primitive.write(folder)
        found[primitive.cell.name] = Base(primitive.cell.name, primitive, folder / "gds" / f"{primitive.cell.name}.gds",
                                          folder)
    return found


@pytest.mark.parametrize("name", CASES)
def test_case(name, bases, tmp_path):
    case = load_case(name, CASE_DIR)
    gds, schematic_dir = plant(case, bases, tmp_path)
    report = ringcheck.check(gds, case.get("cells"), schematic_dir=schematic_dir, match_dir=bases[case["base"]].folder)
    shown = report.text()
    if case["expect"] == "pass":
        assert report.ok and report.cells, shown
        return
    assert not report.ok, shown
    problems = report.problems + [problem for cell in report.cells for problem in cell.problems]
    for words in case["problems"]:
        assert any(all(word in problem for word in words) for problem in problems), f"no problem names {words}\n{shown}"


def test_cases_cover_both_bases_passing_and_failing():
    cases = [load_case(name, CASE_DIR) for name in CASES]
    for base in ("pair_abba", "pair_two_rows"):
        assert {case["expect"] for case in cases if case["base"] == base} == {"pass", "fail"}


@pytest.mark.parametrize("name", ["pair_abba", "pair_two_rows"])
def test_base_counts(name, bases):
    base = bases[name]
    report = ringcheck.check(base.gds, [name], schematic_dir=base.folder, match_dir=base.folder)
    assert report.ok, report.text()
    cell = report.cells[0]
    rows = len(base.primitive.cell.match["rows"])
    assert (cell.active, cell.dummies) == (8 * rows, 2 * rows)
