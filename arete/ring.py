"""Guard rings of tap around a group of devices."""

from . import rules
from .devices import ParameterError
from .geometry import bbox

TAP = rules.TAP_WIDTH.value
EDGE = rules.LICON_DIFF_ENCLOSURE.value
CONTACT = rules.LICON.value
M1_INSET = EDGE - rules.M1_MCON_ENCLOSURE.value
# contact strips end where the mcon of a crossing side's strip is ct.2 away
CORNER_GAP = EDGE + CONTACT + rules.MCON_SPACE.value

TAPS = {
    "n": {"tap": "mvpsd", "contact": "mvpsc", "name": "p tap"},
    "p": {"tap": "mvnsd", "contact": "mvnsc", "name": "n tap"},
}


def inner_box(cell):
    """Smallest inner edge of the ring that keeps its tap, li and metal 1 clear of the contents."""
    found = {}
    for layers in (("mvndiff", "mvnmos", "mvndiffc"), ("mvpdiff", "mvpmos", "mvpdiffc"),
                   ("poly", "polycont"), ("locali", "viali"), ("metal1", "via1")):
        rects = [r for r in cell.rects if r.layer in layers]
        if rects:
            found[layers[0]] = bbox(rects)
    if "mvndiff" not in found and "mvpdiff" not in found:
        raise ParameterError(f"cell {cell.name}: a guard ring needs devices inside it")
    margins = {
        "mvndiff": rules.DIFF_TAP_SPACE.value,
        "mvpdiff": rules.PDIFF_NTAP_SPACE.value,
        "poly": rules.POLY_TAP_SPACE.value,
        "locali": rules.LI_SPACE.value - EDGE,
        "metal1": rules.M1_SPACE.value - M1_INSET,
    }
    x0 = min(box[0] - margins[key] for key, box in found.items())
    y0 = min(box[1] - margins[key] for key, box in found.items())
    x1 = max(box[2] + margins[key] for key, box in found.items())
    y1 = max(box[3] + margins[key] for key, box in found.items())
    return x0, y0, x1, y1


def add_ring(cell, kind, net, inner=None, label=True, straps=()):
    """Draw a closed tap ring around the cell's devices, contacted and strapped on every side.

    straps are (x0, y0, x1, y1) bands of tap inside the ring, each one tap
    wide and reaching from side to side of the ring or from strap to strap,
    contacted along its length and joined to what it meets on li and metal 1.
    They divide the inside into compartments. For PMOS the n-well covers the
    devices and the ring. Returns the ring's metal 1 sides (bottom, top,
    left, right) for routing.
    """
    if kind not in TAPS:
        raise ParameterError(f"unknown device kind {kind!r} for a guard ring (n or p)")
    layers = TAPS[kind]
    x0, y0, x1, y1 = inner or inner_box(cell)
    ox0, oy0, ox1, oy1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP
    for strap in straps:
        sx0, sy0, sx1, sy1 = strap
        if TAP not in (sx1 - sx0, sy1 - sy0) or not (x0 <= sx0 < sx1 <= x1 and y0 <= sy0 < sy1 <= y1):
            raise ParameterError(f"strap {strap} is not one tap wide inside the ring")

    # tap sides, overlapping at the corners, and the straps between them
    for rect in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)) + tuple(straps):
        cell.add(layers["tap"], *rect)

    # contact and mcon strips, kept out of the corner squares and off the strips that they meet
    strips = [
        (ox0 + CORNER_GAP, oy0 + EDGE, ox1 - CORNER_GAP, oy0 + EDGE + CONTACT),
        (ox0 + CORNER_GAP, oy1 - EDGE - CONTACT, ox1 - CORNER_GAP, oy1 - EDGE),
        (ox0 + EDGE, oy0 + CORNER_GAP, ox0 + EDGE + CONTACT, oy1 - CORNER_GAP),
        (ox1 - EDGE - CONTACT, oy0 + CORNER_GAP, ox1 - EDGE, oy1 - CORNER_GAP),
    ]
    gap = CORNER_GAP - TAP
    for sx0, sy0, sx1, sy1 in straps:
        if sy1 - sy0 == TAP:
            strips.append((sx0 + gap, sy0 + EDGE, sx1 - gap, sy0 + EDGE + CONTACT))
        else:
            strips.append((sx0 + EDGE, sy0 + gap, sx0 + EDGE + CONTACT, sy1 - gap))
    for rect in strips:
        cell.add(layers["contact"], *rect)
        cell.add("viali", *rect)

    # li and metal 1 straps as closed bands
    sides = []
    for layer, inset in (("locali", EDGE), ("metal1", M1_INSET)):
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
        for sx0, sy0, sx1, sy1 in straps:
            if sy1 - sy0 == TAP:
                cell.add(layer, sx0 - TAP + inset, sy0 + inset, sx1 + TAP - inset, sy0 + inset + width)
            else:
                cell.add(layer, sx0 + inset, sy0 - TAP + inset, sx0 + inset + width, sy1 + TAP - inset)

    if kind == "p":
        grow = rules.NWELL_NTAP_ENCLOSURE.value
        cell.add("nwell", ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)

    if label:
        cell.label(net, sides[0])
    return sides


def strap_track(cell, track, sides, ends=("left", "right")):
    """Join a metal 2 track of the ring's own net to the ring's left and right metal 1 sides, or to one of them.

    Each via 1 overhangs its side outwards, away from the ring's contents.
    """
    via = rules.VIA1.value
    end = rules.VIA1_METAL_END.value
    left, right = sides[2], sides[3]
    x0 = left.x0 - (via - left.width)
    x1 = right.x1 + (via - right.width)
    cell.add("metal2", x0 - end if "left" in ends else track.x0, track.y0,
             x1 + end if "right" in ends else track.x1, track.y1)
    for side, vx in (("left", x0), ("right", right.x0)):
        if side in ends:
            cell.add("metal1", vx, track.y0 - end, vx + via, track.y1 + end)
            cell.add("via1", vx, track.y0, vx + via, track.y1)
