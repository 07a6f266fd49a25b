import pytest

from arete import primitives, ring, routing, rules
from arete.devices import Device, ParameterError
from arete.geometry import Rect, bbox


def n_rows(devices):
    m = devices
    return {
        "m3": primitives.finger_row_part("row_m3", m["M3"], 2, 1.0, 1.0),
        "m9": primitives.finger_row_part("row_m9", m["M9"], 2, 0.5, 1.0),
        "m10": primitives.finger_row_part("row_m10", m["M10"], 2, 0.5, 1.0),
    }


def diffusions(cell):
    return sorted((r for r in cell.rects if r.layer in ("mvndiff", "mvpdiff")), key=lambda r: (r.y0, r.x0))


# placement and straps

def test_rows_and_straps(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m3"], parts["m9"]], [parts["m10"]]])
    vertical = [s for s in group.straps if s[2] - s[0] == ring.TAP]
    horizontal = [s for s in group.straps if s[3] - s[1] == ring.TAP and s not in vertical]
    assert len(vertical) == 1 and len(horizontal) == 1
    m3, m9, m10 = diffusions(group.cell)[0], diffusions(group.cell)[1], diffusions(group.cell)[2]
    strap = vertical[0]
    assert m3.x1 <= strap[0] < strap[2] <= m9.x0
    assert max(m3.y1, m9.y1) <= horizontal[0][1] and horizontal[0][3] <= m10.y0


@pytest.mark.parametrize("place", ["first", "last"])
def test_column_beside_a_taller_part(devices, place):
    parts = n_rows(devices)
    tall = primitives.finger_row_part("row_tall", devices["M3"], 2, 1.0, 4.0)
    column = primitives.column(parts["m9"], parts["m10"])
    group = primitives.well_group("group", [[tall, column] if place == "last" else [column, tall]])
    vertical = [s for s in group.straps if s[2] - s[0] == ring.TAP and s[3] - s[1] > ring.TAP]
    horizontal = [s for s in group.straps if s not in vertical]
    assert len(vertical) == 1 and len(horizontal) == 1
    strips = diffusions(group.cell)
    wide = max(strips, key=lambda r: r.y1 - r.y0)
    lower, upper = sorted((r for r in strips if r is not wide), key=lambda r: r.y0)
    strap, cross = vertical[0], horizontal[0]
    # the column's strap runs across its compartment, from the vertical strap to the ring
    assert lower.y1 <= cross[1] and cross[3] <= upper.y0
    bottom, top, left, right = group.ring_sides
    if place == "last":
        assert wide.x1 <= strap[0] and strap[2] <= min(lower.x0, upper.x0)
        assert cross[0] == strap[2] and cross[2] > max(lower.x1, upper.x1)
    else:
        assert max(lower.x1, upper.x1) <= strap[0] and strap[2] <= wide.x0
        assert cross[0] == 0 and cross[2] == strap[0]


def test_empty_column_fails(devices):
    parts = n_rows(devices)
    with pytest.raises(ParameterError, match="a row or a column holds no part"):
        primitives.well_group("group", [[parts["m3"], primitives.column()]])


def test_n_diffusions_across_a_strap_keep_their_hvntm_apart(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m3"], parts["m9"]]])
    left, right = sorted(diffusions(group.cell), key=lambda r: r.x0)
    assert right.x0 - left.x1 >= rules.HVNTM_SPACE.value + 2 * rules.HVNTM_GROWTH.value


def test_p_diffusions_across_a_strap_keep_the_tap_spacing(devices):
    m = devices
    mirror = primitives.matched_mirror_part("mirror", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2}, 0.5, 1.0, "VDD")
    other = primitives.finger_row_part("row_m1", Device("M30", "p", "Q", "PGATE", "VDD", "VDD"), 2, 0.5, 1.0)
    group = primitives.well_group("group", [[mirror, other]])
    left, right = sorted(diffusions(group.cell), key=lambda r: r.x0)
    assert right.x0 - left.x1 == ring.TAP + 2 * rules.PDIFF_NTAP_SPACE.value


def test_the_ring_encloses_every_part(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m3"], parts["m9"]], [parts["m10"]]])
    bottom, top, left, right = group.ring_sides
    for strip in diffusions(group.cell):
        assert left.x1 < strip.x0 and strip.x1 < right.x0 and bottom.y1 < strip.y0 and strip.y1 < top.y0


def test_three_parts_in_a_row(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m3"], parts["m9"], parts["m10"]]], exports=[])
    vertical = [strap for strap in group.straps if strap[2] - strap[0] == ring.TAP]
    assert len(vertical) == 2
    strips = sorted(diffusions(group.cell), key=lambda r: r.x0)
    for strap, (before, after) in zip(sorted(vertical), zip(strips, strips[1:])):
        assert before.x1 < strap[0] and strap[2] < after.x0
    # the middle part's body tracks reach the ring through a line of the body
    lines = under_the_ring(group)
    assert group.tracks["VSS"][0] in lines


# records

def test_sizes_and_dummies_follow_each_part(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m3"]], [parts["m9"]]])
    sizes = {row["name"]: (row["l_um"], row["w_um"], row["fingers"]) for row in group.devices()}
    assert sizes == {"M3": (1.0, 2.0, 2), "M9": (0.5, 2.0, 2)}
    dummies = sorted((row["d"], row["l_um"], row["w_um"]) for row in group.dummy_instances())
    assert dummies == [("MTJ", 1.0, 2.0), ("VSS", 0.5, 2.0)]
    assert group.cell.match["primitive"] == "well group"
    assert group.cell.match["ring_shared_by"] == ["M3", "M9"]


# routing

def under_the_ring(group):
    """Metal 2 lines below the ring that reach across it, leaving out the pads of trunk vias."""
    bottom, _, left, right = group.ring_sides
    return [r for r in group.cell.rects
            if r.layer == "metal2" and r.y1 < bottom.y0 and r.x0 <= left.x0 and r.x1 >= right.x1]


def test_a_net_of_two_parts_gets_one_line(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m9"], parts["m10"]]], exports=[])
    lines = under_the_ring(group)
    # NB is the gate of M9 and the drain and gate of M10, and the body VSS is joined by the ring
    assert len(lines) == 1
    assert group.tracks["NB"] == [lines[0]]


def across_the_ring(group, where):
    _, _, left, right = group.ring_sides
    return [r for r in group.cell.rects if r.layer == "metal2" and where(r) and r.x0 <= left.x0 and r.x1 >= right.x1]


def outer_edge(group, side):
    """The ring's tap edge, or its n-well edge around PMOS, on the bottom or the top."""
    taps = [r for r in group.cell.rects if r.layer in ("mvpsd", "mvnsd")]
    wells = [r for r in group.cell.rects if r.layer == "nwell"]
    box = bbox(wells or taps)
    return box[1] if side == "bottom" else box[3]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_the_first_line_keeps_its_clearance_below_the_ring(devices, kind):
    body = "VSS" if kind == "n" else "VDD"
    part = primitives.finger_row_part("row", Device("M1", kind, "D", "G", body, body), 2, 0.5, 1.0)
    group = primitives.well_group("group", [[part]], exports=["D", "G"])
    lines = across_the_ring(group, lambda r: r.y1 < outer_edge(group, "bottom"))
    assert outer_edge(group, "bottom") - max(r.y1 for r in lines) == primitives.JOIN_GAP
    assert primitives.JOIN_GAP == rules.M2_SPACE.value + primitives.LINE_CLEARANCE


def test_the_first_line_keeps_its_clearance_above_the_ring(devices):
    part = primitives.finger_row_part("row", Device("M1", "n", "D", "G", "VSS", "VSS"), 2, 0.5, 1.0)
    group = primitives.well_group("group", [[part]], exports=["D", "G"], lines_above=True)
    lines = across_the_ring(group, lambda r: r.y0 > outer_edge(group, "top"))
    assert min(r.y0 for r in lines) - outer_edge(group, "top") == primitives.JOIN_GAP


def test_exported_nets_get_a_line_each(devices):
    parts = n_rows(devices)
    group = primitives.well_group("group", [[parts["m9"]]], exports=["P", "NB"])
    lines = under_the_ring(group)
    assert len(lines) == 2
    assert {net for net, tracks in group.tracks.items() if tracks[0] in lines} == {"P", "NB"}


@pytest.mark.parametrize("rows, message", [
    ([], "has no parts"),
    ([["m3"], []], "holds no part"),
])
def test_bad_rows_fail(devices, rows, message):
    parts = n_rows(devices)
    with pytest.raises(ParameterError, match=message):
        primitives.well_group("group", [[parts[name] for name in row] for row in rows])


def test_parts_of_unlike_kind_or_body_fail(devices):
    parts = n_rows(devices)
    m = devices
    pmos = primitives.finger_row_part("row_m1", m["M1"], 2, 0.5, 1.0)
    other_body = primitives.finger_row_part("row_x", Device("MX", "n", "A", "B", "C", "NB"), 2, 0.5, 1.0)
    for part in (pmos, other_body):
        with pytest.raises(ParameterError, match="one of each is needed"):
            primitives.well_group("group", [[parts["m3"]], [part]])


# trunks over the devices

def track(x0, x1, y):
    return Rect("metal2", x0, y, x1, y + 52)


MARGIN = routing.LANDING


def test_trunk_lands_inside_the_common_span():
    x = routing.place_over([track(0, 1000, 0), track(200, 800, 400)], [])
    assert x == 200 + MARGIN


@pytest.mark.parametrize("shortfall, fits", [(0, True), (1, False)])
def test_trunk_needs_its_margin_on_both_sides(shortfall, fits):
    width = 2 * MARGIN - shortfall
    x = routing.place_over([track(0, width, 0), track(0, width, 400)], [])
    assert (x is not None) == fits


@pytest.mark.parametrize("used", [[(MARGIN, -500, 1000), (MARGIN + routing.TRUNK_PITCH, -500, 1000)],
                                  [(MARGIN + routing.TRUNK_PITCH, -500, 1000), (MARGIN, -500, 1000)]])
def test_trunk_steps_past_trunks_in_its_way(used):
    x = routing.place_over([track(0, 2000, 0), track(0, 2000, 400)], used)
    assert x == MARGIN + 2 * routing.TRUNK_PITCH


def test_trunk_of_another_height_is_no_obstacle():
    x = routing.place_over([track(0, 2000, 0), track(0, 2000, 400)], [(MARGIN, 2000, 3000)])
    assert x == MARGIN


@pytest.mark.parametrize("used, room", [([(MARGIN, -500, 1000)], True),
                                        ([(MARGIN, -500, 1000), (MARGIN + routing.TRUNK_PITCH, -500, 1000)], False)])
def test_no_room_gives_none(used, room):
    x = routing.place_over([track(0, 300, 0), track(0, 300, 400)], used)
    assert (x is not None) == room


# matched cascode stacks

def test_matched_stacks_share_one_strip(devices):
    m16 = Device("M16", "n", "N15", "N15", "VSS", "VSS")
    m15 = Device("M15", "n", "ITH", "ITH", "N15", "VSS")
    m10 = Device("M10", "n", "N9", "N15", "VSS", "VSS")
    m9 = Device("M9", "n", "N1", "ITH", "N9", "VSS")
    stack = primitives.cascode_stack("sink", m16, m15, 2, 0.5, 2.5, matched=(m10, m9))
    (row,) = stack.cell.match["rows"]
    assert row["columns"] == [["ITH", "ITH", "N15", "VSS", "N9", "N1", "N9", "VSS", "N15", "ITH", "ITH"]]
    assert stack.cell.match["groups"] == [["M16", "M10"], ["M15", "M9"]]
    assert stack.primitive == "cascode stack"


def test_matched_stack_needs_a_shared_middle(devices):
    m16 = Device("M16", "n", "N15", "N15", "VSS", "VSS")
    m15 = Device("M15", "n", "ITH", "ITH", "N15", "VSS")
    m10 = Device("M10", "n", "N9", "N15", "VSS", "VSS")
    m9 = Device("M9", "n", "N1", "ITH", "N8", "VSS")
    with pytest.raises(ParameterError, match="M9 source N8 is not M10 drain N9"):
        primitives.cascode_stack("sink", m16, m15, 2, 0.5, 2.5, matched=(m10, m9))
