import pytest

from arete import block as blocks
from arete import primitives, routing, rules
from arete.block import WELL_GAP, Block
from arete.devices import Device
from arete.geometry import bbox


def row(name, fingers, width_um=1.0, kind="n"):
    body = "VSS" if kind == "n" else "VDD"
    device = Device(name, kind, f"D{name}", f"G{name}", body, body)
    return primitives.finger_row(f"row_{name.lower()}", device, fingers, 0.5, width_um)


def pmos_row(name, body, gate="PCASC"):
    device = Device(name, "p", f"D{name}", gate, body, body)
    return primitives.interdigitated_array(f"row_{name.lower()}", "p", {"A": device}, {"A": 4}, 0.5, 1.0, body)


# parts side by side

def test_side_by_side_parts_keep_the_well_spacing_and_share_a_gate_track():
    left, right = pmos_row("M2", "P1"), pmos_row("M5", "P4")
    block = Block("pair", [row("M9", 4), (left, right)], ["VSS", "PCASC"])
    wells = sorted((r for r in block.cell.rects if r.layer == "nwell"), key=lambda r: r.x0)
    assert wells[1].x0 - wells[0].x1 >= WELL_GAP
    pcasc = block.tracks["PCASC"]
    assert len(pcasc) == 1 and pcasc[0].x0 < wells[0].x1 and pcasc[0].x1 > wells[1].x0


def test_a_track_beside_another_part_that_must_reach_the_channel_fails():
    # PCASC is on the right part only in its row, and the narrow row below shares no span with it
    left = pmos_row("M2", "P1", gate="G2")
    right = primitives.finger_row("row_m5", Device("M5", "p", "D5", "PCASC", "P4", "P4"), 4, 0.5, 3.0)
    with pytest.raises(ValueError, match="cannot reach the channel"):
        narrow = primitives.finger_row("row_m9", Device("M9", "n", "D9", "PCASC", "VSS", "VSS"), 1, 0.5, 1.0)
        Block("pair", [narrow, (left, right)], ["PCASC", "VSS"])


# spacing between rows and to the channel

def layer_box(cell, layers):
    return bbox(r for r in cell.rects if r.layer in layers)


@pytest.mark.parametrize("order", [1, -1])
def test_an_nwell_and_a_p_tap_ring_keep_difftap_20_apart(order):
    nmos, pmos = row("M9", 4), row("M1", 4, kind="p")
    block = Block("stack", [nmos, pmos][::order], ["VSS", "VDD"])
    low, high = sorted((layer_box(block.cell, [layer]) for layer in ("mvpsd", "nwell")), key=lambda box: box[1])
    assert high[1] - low[3] == blocks.GAP == rules.NWELL_PTAP_SPACE_HV.value


def test_channel_trunks_keep_metal_3_spacing_from_the_parts(monkeypatch):
    monkeypatch.setattr(routing, "place_over", lambda tracks, used, step=routing.TRUNK_PITCH: None)
    parts = [row("M9", 4), row("M10", 2)]
    block = Block("stack", parts, ["VSS", "GM9", "GM10"])
    placed = [r for part, (dx, dy) in zip(block.parts, block.offsets) for r in
              (rect.moved(dx, dy) for rect in part.cell.rects)]
    left = bbox(placed)[0]
    channel = [trunk for trunk in block.trunks.values() if trunk.x1 <= left]
    assert len(channel) == 3
    assert left - max(trunk.x1 for trunk in channel) == blocks.CHANNEL_GAP == rules.M3_SPACE.value
