import ast
from pathlib import Path

import pytest

from arete import block, mos, primitives, ring, routing, rules
from arete.devices import Device
from arete.geometry import bbox

ROOT = Path(__file__).resolve().parent.parent
GEOMETRY = ["mos", "routing", "ring", "block", "primitives"]
MODULES = {"mos": mos, "routing": routing, "ring": ring, "block": block, "primitives": primitives}

# every module-level spacing, as the sum of rules that it serves, and its value in grid units
SPACINGS = {
    ("mos", "CONTACT"): (rules.LICON.value, 34),
    ("mos", "COLUMN"): (2 * rules.LICON_GATE_SPACE.value + rules.LICON.value, 58),
    ("mos", "COLUMN_EDGE"): (rules.LICON_GATE_SPACE.value, 12),
    ("mos", "M1_COLUMN"): (rules.VIA1.value, 52),
    ("mos", "TRACK"): (rules.VIA1.value, 52),
    ("mos", "VIA_END"): (rules.VIA1_METAL_END.value, 6),
    ("mos", "POLYCON_GAP"): (rules.POLYCON_PDIFF_SPACE.value, 47),
    ("mos", "STRIP_GAP"): (rules.DIFF_SPACE.value, 60),
    ("mos", "LI_END"): (rules.LI_LICON_ENCLOSURE.value, 16),
    ("mos", "GATE_LI"): (rules.LICON.value + 2 * rules.LI_LICON_ENCLOSURE.value, 66),
    ("mos", "M1_END"): (rules.M1_MCON_ENCLOSURE_END.value, 12),
    ("mos", "TRACK_PITCH"): ((rules.VIA1.value + rules.VIA2.value) // 2 + rules.M2_SPACE.value, 82),
    ("mos", "TRACK_END"): (rules.VIA1_METAL_END.value
                           - (2 * rules.LICON_GATE_SPACE.value + rules.LICON.value - rules.VIA1.value) // 2, 3),
    ("mos", "ROW_SPACE"): (rules.M1_SPACE.value + 2 * rules.VIA1_METAL_END.value, 40),
    ("routing", "VIA2"): (rules.VIA2.value, 56),
    ("routing", "VIA2_M2_END"): (rules.VIA2_M2_END.value, 9),
    ("routing", "M3_ENCLOSURE"): (rules.VIA2_M3_ENCLOSURE.value, 5),
    ("routing", "M3_SPACE"): (rules.M3_SPACE.value, 60),
    ("routing", "VIA1"): (rules.VIA1.value, 52),
    ("routing", "VIA1_END"): (rules.VIA1_METAL_END.value, 6),
    ("routing", "TRUNK"): (rules.VIA2.value + 2 * rules.VIA2_M3_ENCLOSURE.value, 66),
    ("routing", "TRUNK_PITCH"): (rules.VIA2.value + 2 * rules.VIA2_M3_ENCLOSURE.value + rules.M3_SPACE.value, 126),
    ("routing", "TRUNK_MIN_LENGTH"): (rules.M3_AREA.length(rules.VIA2.value + 2 * rules.VIA2_M3_ENCLOSURE.value), 146),
    ("routing", "LANDING"): (rules.VIA2.value // 2 + rules.VIA2_M2_END.value, 37),
    ("ring", "TAP"): (rules.TAP_WIDTH.value, 58),
    ("ring", "EDGE"): (rules.LICON_DIFF_ENCLOSURE.value, 12),
    ("ring", "CONTACT"): (rules.LICON.value, 34),
    ("ring", "M1_INSET"): (rules.LICON_DIFF_ENCLOSURE.value - rules.M1_MCON_ENCLOSURE.value, 6),
    ("ring", "CORNER_GAP"): (rules.LICON_DIFF_ENCLOSURE.value + rules.LICON.value + rules.MCON_SPACE.value, 84),
    ("block", "GAP"): (rules.NWELL_PTAP_SPACE_HV.value, 86),
    ("block", "WELL_GAP"): (rules.NWELL_SPACE_HV.value, 400),
    ("block", "CHANNEL_GAP"): (rules.M3_SPACE.value, 60),
    ("primitives", "JOIN_GAP"): (rules.M2_SPACE.value + primitives.LINE_CLEARANCE, 120),
}

# clearances kept beyond their rule, each with its reason beside it in the source
CLEARANCES = {("primitives", "LINE_CLEARANCE"): 92}


def module_integers(name):
    """Names of the module-level integer constants that a geometry module defines itself."""
    tree = ast.parse((ROOT / "arete" / f"{name}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.Assign):
            for target in node.targets:
                if isinstance(target, ast.Name) and type(getattr(MODULES[name], target.id, None)) is int:
                    names.append(target.id)
    return names


@pytest.mark.parametrize("key", sorted(SPACINGS))
def test_spacing_is_the_sum_of_its_rules(key):
    module, name = key
    expected, units = SPACINGS[key]
    assert getattr(MODULES[module], name) == expected == units


@pytest.mark.parametrize("key", sorted(CLEARANCES))
def test_clearance_keeps_its_value(key):
    module, name = key
    assert getattr(MODULES[module], name) == CLEARANCES[key]


@pytest.mark.parametrize("module", GEOMETRY)
def test_every_module_constant_is_listed(module):
    listed = {name for owner, name in SPACINGS | CLEARANCES if owner == module}
    assert set(module_integers(module)) == listed


def bare_numbers(path):
    """Integer literals of a geometry module other than 0, 1 and 2, subscripts and divisors of a count."""
    tree = ast.parse(path.read_text())
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Subscript):
            allowed |= {id(inner) for inner in ast.walk(node.slice)}
        elif isinstance(node, ast.BinOp) and isinstance(node.op, ast.Mod):
            allowed.add(id(node.right))
        elif (isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name)
              and node.targets[0].id.endswith("_CLEARANCE")):
            allowed.add(id(node.value))
    return [(node.lineno, node.value) for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and type(node.value) is int and node.value > 2
            and id(node) not in allowed]


@pytest.mark.parametrize("module", GEOMETRY)
def test_no_bare_number_in_the_geometry(module):
    assert bare_numbers(ROOT / "arete" / f"{module}.py") == []


def test_a_bare_number_is_found(tmp_path):
    source = tmp_path / "mos.py"
    source.write_text("GAP = 3\nLINE_CLEARANCE = 34\n\n\ndef f(x):\n    return x[3] + x % 4 + 40\n")
    assert sorted(bare_numbers(source)) == [(1, 3), (6, 40)]


# the derived values at their limits

@pytest.fixture
def diode():
    return Device("M1", "n", "A", "A", "VSS", "VSS")


def layer(cell, name):
    return [rect for rect in cell.rects if rect.layer == name]


def test_area_rule_length_rounds_up():
    assert rules.M3_AREA.length(66) == 146
    assert rules.LI_AREA.length(34) == 66
    assert rules.AreaRule(100, "x.1", "x").length(7) == 15


def test_area_rule_off_the_grid_fails():
    with pytest.raises(ValueError, match="grid squares"):
        rules._area(56110, "li.6", "local interconnect area")


@pytest.mark.parametrize("shorter", [0, 1])
def test_shortest_trunk_has_the_met3_area(shorter):
    area = (routing.TRUNK_MIN_LENGTH - shorter) * routing.TRUNK
    assert (area >= rules.M3_AREA.value) == (shorter == 0)


@pytest.mark.parametrize("shorter", [0, 1])
def test_gate_li_has_the_li_area(shorter):
    assert ((mos.GATE_LI - shorter) * mos.CONTACT >= rules.LI_AREA.value) == (shorter == 0)


def test_one_track_trunk_keeps_the_met3_area(diode):
    cell = primitives.finger_row("row", diode, 2, 0.5, 1.0).cell
    short = routing.trunk(cell, 0, [layer(cell, "metal2")[0]])
    assert short.height == routing.TRUNK_MIN_LENGTH and short.width * short.height >= rules.M3_AREA.value


def landing_gaps(cell):
    """Vertical gap from each via 2 landing to every other metal 2 shape beside it above or below."""
    metal2 = layer(cell, "metal2")
    pads = [rect for rect in metal2 if rect.height == rules.VIA2.value]
    gaps = []
    for pad in pads:
        for rect in metal2:
            if rect.x0 < pad.x1 and rect.x1 > pad.x0 and (rect.y1 <= pad.y0 or rect.y0 >= pad.y1):
                gaps.append(max(pad.y0 - rect.y1, rect.y0 - pad.y1))
    return gaps


@pytest.mark.parametrize("closer", [0, 1])
def test_landing_keeps_met2_2_from_the_next_track(diode, monkeypatch, closer):
    # the diode's net A is on a source and drain track and on a gate track, so a trunk over the row lands on both
    monkeypatch.setattr(mos, "TRACK_PITCH", mos.TRACK_PITCH - closer)
    part = primitives.finger_row_part("row", diode, 2, 0.5, 1.0)
    group = primitives.well_group("group", [[part]], exports=[])
    assert "A" in group.trunks
    assert (min(landing_gaps(group.cell)) >= rules.M2_SPACE.value) == (closer == 0)


def test_next_row_keeps_met1_2_between_facing_via_ends():
    devices = {"A": Device("M1", "n", "A", "G", "VSS", "VSS")}
    array = primitives.interdigitated_array("two", "n", devices, {"A": 4}, 0.5, 1.0, "VSS", rows=2).arrays[0]
    low, high = array.rows
    tracks = sorted((rect for rects in array.tracks.values() for rect in rects
                     if rect.y0 > low["y"] + array.width and rect.y1 < high["y"]), key=lambda rect: rect.y0)
    gaps = [upper.y0 - lower.y1 for lower, upper in zip(tracks, tracks[1:])]
    assert max(gaps) == mos.ROW_SPACE
    assert max(gaps) - 2 * mos.VIA_END == rules.M1_SPACE.value


def test_stacked_n_rows_keep_their_hvntm_apart():
    # the fewest tracks a row can have, one net below and one above, still parts the diffusions by hvntm.2
    # and twice hvntm.3
    cap = Device("M1", "n", "A", "VSS", "A", "VSS")
    array = primitives.interdigitated_array("cap", "n", {"A": cap}, {"A": 2}, 0.5, 0.42, "VSS", rows=2)
    low, high = sorted(layer(array.cell, "mvndiff"), key=lambda rect: rect.y0)
    assert high.y0 - low.y1 >= rules.HVNTM_SPACE.value + 2 * rules.HVNTM_GROWTH.value


@pytest.mark.parametrize("kind, spacing", [("n", rules.DIFF_TAP_SPACE), ("p", rules.PDIFF_NTAP_SPACE)])
def test_ring_keeps_its_tap_spacing_from_the_diffusion(kind, spacing):
    body = "VSS" if kind == "n" else "VDD"
    row = primitives.finger_row("row", Device("M1", kind, "D", "G", body, body), 2, 0.5, 1.0)
    diffusion = bbox(layer(row.cell, "mvndiff" if kind == "n" else "mvpdiff"))
    inner_left = row.ring_sides[2].x1 + ring.M1_INSET
    assert diffusion[0] - inner_left == spacing.value


def test_tracks_run_met2_5_past_the_end_vias():
    # the end columns hold the outermost via 1 of the row, and every track runs to the same ends
    row = primitives.finger_row("row", Device("M1", "n", "D", "G", "VSS", "VSS"), 2, 0.5, 1.0)
    tracks = [rect for rects in row.array.tracks.values() for rect in rects]
    vias = [via for via in layer(row.cell, "via1")
            if any(track.y0 == via.y0 and track.x0 <= via.x0 and via.x1 <= track.x1 for track in tracks)]
    for track in tracks:
        assert min(via.x0 for via in vias) - track.x0 == rules.VIA1_METAL_END.value
        assert track.x1 - max(via.x1 for via in vias) == rules.VIA1_METAL_END.value


def test_contact_strips_end_ct_2_from_the_crossing_strip():
    row = primitives.finger_row("row", Device("M1", "n", "D", "G", "VSS", "VSS"), 2, 0.5, 1.0)
    strips = layer(row.cell, "mvpsc")
    bottom = min((rect for rect in strips if rect.width > rect.height), key=lambda rect: rect.y0)
    left = min((rect for rect in strips if rect.height > rect.width), key=lambda rect: rect.x0)
    assert bottom.x0 - left.x1 == rules.MCON_SPACE.value
    assert left.y0 - bottom.y1 == rules.MCON_SPACE.value


def test_first_trunk_stands_against_the_tap(diode):
    row = primitives.finger_row("row", diode, 2, 0.5, 1.0)
    (trunk,) = row.trunks.values()
    tap = bbox(layer(row.cell, "mvpsd"))
    assert trunk.x1 == tap[0]
