"""A block of primitives in tiers of two, with a trunk channel on each side joined below the block."""

from . import routing
from .block import CHANNEL_GAP, GAP, WELL_GAP, Block, _outline, _well
from .geometry import Cell, bbox
from .mos import TRACK, TRACK_PITCH

SIDE_GAP = WELL_GAP
JOIN_GAP = 120


class TieredBlock(Block):
    """Tiers placed bottom to top, each with a part on the left and one on the right.

    A left part's tracks run left to the channel on the left of the block, a
    right part's run right to the channel on its right. A net with trunks in
    both channels is joined by a metal 2 line under the lowest tier.
    """

    def __init__(self, name, tiers, ports):
        self.cell = Cell(name)
        self.tiers = [tuple(tier) for tier in tiers]
        self.parts = [part for tier in self.tiers for part in tier if part is not None]
        self.port_nets = list(ports)
        self.sides = {"left": {}, "right": {}}
        self.spurs = {"left": {}, "right": {}}
        self.tracks = {}
        self._place()
        self.trunks = self._route()
        self._finish()

    def _place(self):
        widths = []
        for tier in self.tiers:
            if len(tier) != 2 or all(part is None for part in tier):
                raise ValueError(f"block {self.cell.name}: a tier holds a left and a right part, one may be None")
            sizes = [(_outline(part.cell)[2] - _outline(part.cell)[0]) if part else 0 for part in tier]
            widths.append(sizes[0] + sizes[1] + (SIDE_GAP if all(tier) else 0))
        width = max(widths)
        y = 0
        previous_well = False
        for number, tier in enumerate(self.tiers):
            wells = any(part is not None and _well(part.cell) is not None for part in tier)
            if number:
                y += WELL_GAP if (wells and previous_well) else GAP
            top = y
            for side, part in zip(("left", "right"), tier):
                if part is None:
                    continue
                x0, y0, x1, y1 = _outline(part.cell)
                dx = -x0 if side == "left" else width - x1
                dy = y - y0
                self.cell.place(part.cell, dx, dy, prefix="")
                for net, rects in part.tracks.items():
                    track = rects[0].moved(dx, dy)
                    self.sides[side].setdefault(net, []).append(track)
                    self.tracks.setdefault(net, []).append(track)
                if part.body not in part.tracks:
                    bottom, _, left, right = part.ring_sides
                    edge = left if side == "left" else right
                    self.spurs[side].setdefault(part.body, []).append((bottom.moved(dx, dy), edge.moved(dx, dy)))
                top = max(top, y1 + dy)
            y = top
            previous_well = wells

    def _side_nets(self, side):
        tracks, spurs = self.sides[side], self.spurs[side]
        nets = [net for net in self.port_nets if net in tracks or net in spurs]
        both = set(self.sides["left"]) & set(self.sides["right"])
        for net in list(tracks) + list(spurs):
            if net in nets:
                continue
            if len(tracks.get(net, [])) + len(spurs.get(net, [])) > 1 or net in both:
                nets.append(net)
        return nets

    def _route(self):
        x0, y0, x1, _ = bbox(self.cell.rects)
        left_nets = self._side_nets("left")
        right_nets = self._side_nets("right")
        joined = [net for net in left_nets if net in right_nets]
        xs = {}
        for index, net in enumerate(left_nets):
            xs[("left", net)] = x0 - CHANNEL_GAP - routing.TRUNK // 2 - index * routing.TRUNK_PITCH
        for index, net in enumerate(right_nets):
            xs[("right", net)] = x1 + CHANNEL_GAP + routing.TRUNK // 2 + index * routing.TRUNK_PITCH

        # join lines under the block, one metal 2 track for each net in both channels
        lines = {}
        for index, net in enumerate(joined):
            top = y0 - JOIN_GAP - index * TRACK_PITCH
            left_x, right_x = xs[("left", net)], xs[("right", net)]
            margin = routing.TRUNK // 2 + routing.VIA2_M2_END + 4
            lines[net] = self.cell.add("metal2", left_x - margin, top - TRACK, right_x + margin, top)

        trunks = {}
        for side, nets in (("left", left_nets), ("right", right_nets)):
            for net in nets:
                x = xs[(side, net)]
                tracks = list(self.sides[side].get(net, []))
                tracks += [self._spur_to(bottom, edge, x, side) for bottom, edge in self.spurs[side].get(net, [])]
                if net in lines:
                    tracks.append(lines[net])
                trunk = routing.trunk(self.cell, x, tracks)
                if side == "left" or net not in trunks:
                    trunks[net] = trunk
        return trunks

    def _spur_to(self, bottom, edge, x, side):
        """Metal 1 from a ring's bottom corner out to a via 1 beside the trunk at x."""
        if side == "left":
            return self._spur(bottom, edge, x)
        via = routing.VIA1
        end = routing.VIA1_END
        via_x = x - routing.TRUNK // 2 - 40 - via
        y1 = bottom.y1
        y0 = y1 - via - 2 * end
        self.cell.add("metal1", edge.x0, y0, via_x + via + end, y1)
        self.cell.add("via1", via_x, y0 + end, via_x + via, y0 + end + via)
        return self.cell.add("metal2", via_x - end, y0 + end, via_x + via + end, y0 + end + via)


def _width(part):
    box = _outline(part.cell)
    return box[2] - box[0]


def pair_up(parts, capacity, right=()):
    """Tiers of two, widest first, each part beside the widest partner that still fits the width.

    Parts in right go only on the right of a tier, so that their nets stay in
    the right channel; the others may go on either side.
    """
    waiting = sorted(parts, key=_width, reverse=True)
    tiers = []
    while waiting:
        part = waiting.pop(0)
        room = capacity - _width(part) - SIDE_GAP
        if any(part is other for other in right):
            partner = next((other for other in waiting if _width(other) <= room
                            and not any(other is fixed for fixed in right)), None)
            if partner is not None:
                waiting.remove(partner)
            tiers.append((partner, part))
            continue
        partner = next((other for other in waiting if _width(other) <= room), None)
        if partner is not None and not any(partner is fixed for fixed in right):
            partner = next((other for other in waiting if _width(other) <= room
                            and any(other is fixed for fixed in right)), partner)
        if partner is not None:
            waiting.remove(partner)
        tiers.append((part, partner))
    return tiers


def packed(name, groups, ports, right=()):
    """The tiered block of least area over a choice of tier widths; groups are stacked in order."""
    parts = [part for group in groups for part in group]
    widest = max(_width(part) for part in parts)
    best = None
    for capacity in sorted({widest} | {widest + SIDE_GAP + _width(part) for part in parts}):
        tiers = [tier for group in groups for tier in pair_up(group, capacity, right)]
        block = TieredBlock(name, tiers, ports)
        x0, y0, x1, y1 = bbox(block.cell.rects)
        area = (x1 - x0) * (y1 - y0)
        if best is None or area < best[0]:
            best = (area, tiers)
    return TieredBlock(name, best[1], ports)
