"""Guard rings of tap around a group of devices."""

from . import rules
from .devices import ParameterError
from .geometry import bbox

TAP = rules.TAP_WIDTH.value
EDGE = rules.LICON_DIFF_ENCLOSURE.value
CONTACT = rules.LICON.value
CORNER_GAP = TAP + 30

TAPS = {
    "n": {"tap": "mvpsd", "contact": "mvpsc", "name": "p tap"},
    "p": {"tap": "mvnsd", "contact": "mvnsc", "name": "n tap"},
}


def inner_box(cell):
    """Smallest inner edge of the ring that keeps its tap, li and metal 1 clear of the contents."""
    found = {}
    for layers in (("mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvndiffc", "mvpdiffc"),
                   ("poly", "polycont"), ("locali", "viali"), ("metal1", "via1")):
        rects = [r for r in cell.rects if r.layer in layers]
        if rects:
            found[layers[0]] = bbox(rects)
    if "mvndiff" not in found:
        raise ParameterError(f"cell {cell.name}: a guard ring needs devices inside it")
    margins = {
        "mvndiff": rules.DIFF_TAP_SPACE.value,
        "poly": rules.POLY_TAP_SPACE.value,
        "locali": rules.LI_SPACE.value - EDGE,
        "metal1": rules.M1_SPACE.value - (EDGE - 6),
    }
    x0 = min(box[0] - margins[key] for key, box in found.items())
    y0 = min(box[1] - margins[key] for key, box in found.items())
    x1 = max(box[2] + margins[key] for key, box in found.items())
    y1 = max(box[3] + margins[key] for key, box in found.items())
    return x0, y0, x1, y1


def add_ring(cell, kind, net, inner=None, label=True):
    """Draw a closed tap ring around the cell's devices, contacted and strapped on every side.

    For PMOS the n-well covers the devices and the ring. Returns the ring's
    metal 1 sides (bottom, top, left, right) for routing.
    """
    if kind not in TAPS:
        raise ParameterError(f"unknown device kind {kind!r} for a guard ring (n or p)")
    layers = TAPS[kind]
    x0, y0, x1, y1 = inner or inner_box(cell)
    ox0, oy0, ox1, oy1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP

    # tap sides, overlapping at the corners
    for rect in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)):
        cell.add(layers["tap"], *rect)

    # contact and mcon strips, kept out of the corner squares
    strips = [
        (ox0 + CORNER_GAP, oy0 + EDGE, ox1 - CORNER_GAP, oy0 + EDGE + CONTACT),
        (ox0 + CORNER_GAP, oy1 - EDGE - CONTACT, ox1 - CORNER_GAP, oy1 - EDGE),
        (ox0 + EDGE, oy0 + CORNER_GAP, ox0 + EDGE + CONTACT, oy1 - CORNER_GAP),
        (ox1 - EDGE - CONTACT, oy0 + CORNER_GAP, ox1 - EDGE, oy1 - CORNER_GAP),
    ]
    for rect in strips:
        cell.add(layers["contact"], *rect)
        cell.add("viali", *rect)

    # li and metal 1 straps as closed bands
    sides = []
    for layer, inset in (("locali", EDGE), ("metal1", EDGE - 6)):
        width = TAP - 2 * inset
        bands = [
            (ox0 + inset, oy0 + inset, ox1 - inset, oy0 + inset + width),
            (ox0 + inset, oy1 - inset - width, ox1 - inset, oy1 - inset),
            (ox0 + inset, oy0 + inset, ox0 + inset + width, oy1 - inset),
            (ox1 - inset - width, oy0 + inset, ox1 - inset, oy1 - inset),
        ]
        for band in bands:
            rect = cell.add(layer, *band)
            if layer == "metal1":
                sides.append(rect)

    if kind == "p":
        grow = rules.NWELL_NTAP_ENCLOSURE.value
        cell.add("nwell", ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)

    if label:
        cell.label(net, sides[0])
    return sides


def strap_track(cell, track, sides):
    """Join a metal 2 track of the ring's own net to the ring's left and right metal 1 sides."""
    via = rules.VIA1.value
    end = rules.VIA1_METAL_END.value
    left, right = sides[2], sides[3]
    x0 = left.x0 - (via - left.width)
    x1 = right.x1 + (via - right.width)
    cell.add("metal2", x0 - end, track.y0, x1 + end, track.y1)
    for vx in (x0, right.x0):
        cell.add("metal1", vx, track.y0 - end, vx + via, track.y1 + end)
        cell.add("via1", vx, track.y0, vx + via, track.y1)
