"""A block of primitives stacked in a column, joined by metal 3 trunks in a channel on the left."""

from . import routing, rules
from .geometry import Cell, bbox

GAP = 120
WELL_GAP = rules.NWELL_SPACE_HV.value
CHANNEL_GAP = 80


def _outline(cell):
    return bbox(cell.rects)


def _well(cell):
    wells = [r for r in cell.rects if r.layer == "nwell"]
    return bbox(wells) if wells else None


class Block:
    """Primitives placed bottom to top, each net's tracks joined by one trunk per net."""

    def __init__(self, name, parts, ports, order=None):
        self.cell = Cell(name)
        self.parts = parts
        self.port_nets = list(ports)
        self.tracks = {}
        self.offsets = []
        self._place()
        self.trunks = self._route(order or self.port_nets)
        for net in self.port_nets:
            if net not in self.trunks:
                raise ValueError(f"block {name}: port {net} reaches no primitive")
            self.cell.label(net, self.trunks[net])

    def _place(self):
        y = 0
        previous = None
        right = max(_outline(part.cell)[2] - _outline(part.cell)[0] for part in self.parts)
        for part in self.parts:
            x0, y0, x1, y1 = _outline(part.cell)
            well = _well(part.cell)
            gap = GAP
            if previous is not None and well is not None and previous[1] is not None:
                gap = max(gap, WELL_GAP - (well[1] - y0) - (previous[0] - previous[1][3]))
            dy = (y + (gap if previous is not None else 0)) - y0
            dx = -x0 + (right - (x1 - x0)) // 2
            self.cell.place(part.cell, dx, dy, prefix="")
            self.offsets.append((dx, dy))
            for net, rects in part.tracks.items():
                self.tracks.setdefault(net, []).append(rects[0].moved(dx, dy))
            top = y1 + dy
            previous = (top, None if well is None else (well[0] + dx, well[1] + dy, well[2] + dx, well[3] + dy))
            y = top

    def _route(self, order):
        left = bbox(self.cell.rects)[0]
        trunks = {}
        nets = [net for net in order if net in self.tracks]
        nets += [net for net in self.tracks if net not in nets and len(self.tracks[net]) > 1]
        for index, net in enumerate(nets):
            x = left - CHANNEL_GAP - routing.TRUNK // 2 - index * routing.TRUNK_PITCH
            trunks[net] = routing.trunk(self.cell, x, self.tracks[net])
        return trunks

    def devices(self):
        rows = []
        for part in self.parts:
            rows += part.devices()
        return rows

    def dummy_instances(self):
        rows = []
        for part in self.parts:
            rows += part.dummy_instances(first=len(rows) + 1)
        return rows

    def match_record(self):
        return {"cell": self.cell.name, "parts": [part.cell.match for part in self.parts]}
