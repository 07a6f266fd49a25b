import pytest

from arete import primitives, tiers
from arete.devices import Device
from arete.geometry import bbox


def row(name, fingers, width_um=1.0, kind="n"):
    body = "VSS" if kind == "n" else "VDD"
    device = Device(name, kind, f"D{name}", f"G{name}", body, body)
    return primitives.finger_row(f"row_{name.lower()}", device, fingers, 0.5, width_um)


def names(tier_list):
    return [tuple(part.cell.name if part else None for part in tier) for tier in tier_list]


@pytest.mark.parametrize("order", [1, -1])
def test_widest_part_takes_the_widest_partner_that_fits(order):
    parts = [row("M1", 8), row("M2", 2), row("M3", 4), row("M4", 1)]
    widths = {part.cell.name: tiers._width(part) for part in parts}
    capacity = widths["row_m1"] + tiers.SIDE_GAP + widths["row_m3"]
    found = names(tiers.pair_up(parts[::order], capacity))
    assert found == [("row_m1", "row_m3"), ("row_m2", "row_m4")]


def test_capacity_just_short_of_a_pair_leaves_it_apart():
    parts = [row("M1", 8), row("M3", 4)]
    capacity = tiers._width(parts[0]) + tiers.SIDE_GAP + tiers._width(parts[1]) - 1
    assert names(tiers.pair_up(parts, capacity)) == [("row_m1", None), ("row_m3", None)]


def test_parts_of_a_tier_keep_apart_and_ports_are_labelled():
    parts = [row("M1", 4), row("M2", 4)]
    block = tiers.TieredBlock("tiered", [(parts[0], parts[1])], ["VSS", "GM1", "GM2"])
    left, right = (bbox(part.cell.rects) for part in parts)
    placed = [rect for rect in block.cell.rects if rect.layer == "mvpsd"]
    xs = sorted({rect.x0 for rect in placed})
    assert xs[-1] - xs[0] >= left[2] - left[0] + tiers.SIDE_GAP
    labelled = {label.text for label in block.cell.labels if label.port}
    assert labelled == {"VSS", "GM1", "GM2"}


def test_a_tier_without_parts_fails():
    with pytest.raises(ValueError, match="a tier holds"):
        tiers.TieredBlock("empty", [(None, None)], ["VSS"])


def test_port_that_reaches_no_part_fails():
    with pytest.raises(ValueError, match="port ABSENT"):
        tiers.TieredBlock("tiered", [(row("M1", 2), None)], ["VSS", "ABSENT"])


# parts kept to the right

@pytest.mark.parametrize("order", [1, -1])
def test_parts_named_for_the_right_stay_right(order):
    parts = [row("M1", 8), row("M2", 2), row("M3", 4)]
    capacity = 10 ** 6
    found = names(tiers.pair_up(parts[::order], capacity, right=[parts[0]]))
    assert ("row_m1" not in [tier[0] for tier in found])
    assert any(tier[1] == "row_m1" for tier in found)


# a block with parts side by side

def pmos_row(name, body, gate="PCASC"):
    device = Device(name, "p", f"D{name}", gate, body, body)
    return primitives.interdigitated_array(f"row_{name.lower()}", "p", {"A": device}, {"A": 4}, 0.5, 1.0, body)


def test_side_by_side_parts_keep_the_well_spacing_and_share_a_gate_track():
    from arete.block import Block, WELL_GAP
    left, right = pmos_row("M2", "P1"), pmos_row("M5", "P4")
    block = Block("pair", [row("M9", 4), (left, right)], ["VSS", "PCASC"])
    wells = sorted((r for r in block.cell.rects if r.layer == "nwell"), key=lambda r: r.x0)
    assert wells[1].x0 - wells[0].x1 >= WELL_GAP
    pcasc = block.tracks["PCASC"]
    assert len(pcasc) == 1 and pcasc[0].x0 < wells[0].x1 and pcasc[0].x1 > wells[1].x0


def test_a_track_beside_another_part_that_must_reach_the_channel_fails():
    from arete.block import Block
    # PCASC is on the right part only in its row, and the narrow row below shares no span with it
    left = pmos_row("M2", "P1", gate="G2")
    right = primitives.finger_row("row_m5", Device("M5", "p", "D5", "PCASC", "P4", "P4"), 4, 0.5, 3.0)
    with pytest.raises(ValueError, match="cannot reach the channel"):
        narrow = primitives.finger_row("row_m9", Device("M9", "n", "D9", "PCASC", "VSS", "VSS"), 1, 0.5, 1.0)
        Block("pair", [narrow, (left, right)], ["PCASC", "VSS"])
