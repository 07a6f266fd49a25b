"""A block of primitives stacked in a column, joined by metal 3 trunks in a channel on the left."""

import json

from . import routing, rules
from .devices import MODELS
from .geometry import Cell, bbox

GAP = 120
WELL_GAP = rules.NWELL_SPACE_HV.value
CHANNEL_GAP = 80


def _outline(cell):
    return bbox(cell.rects)


def _well(cell):
    wells = [r for r in cell.rects if r.layer == "nwell"]
    return bbox(wells) if wells else None


def _trunks_of(part):
    """(x, y0, y1) of every metal 3 trunk that a part drew for itself."""
    if hasattr(part, "used"):
        return list(part.used)
    return [((trunk.x0 + trunk.x1) // 2, trunk.y0, trunk.y1) for trunk in getattr(part, "trunks", {}).values()]


class Block:
    """Primitives placed bottom to top, each net's tracks joined by one trunk per net."""

    def __init__(self, name, parts, ports, order=None):
        self.cell = Cell(name)
        self.parts = parts
        self.port_nets = list(ports)
        self.tracks = {}
        self.spurs = {}
        self.offsets = []
        self._place()
        self.trunks = self._route(order or self.port_nets)
        self._finish()

    def _finish(self):
        """Port labels on the trunks, a label on every other net, and the match record."""
        for net in self.port_nets:
            if net not in self.trunks:
                raise ValueError(f"block {self.cell.name}: port {net} reaches no primitive")
            self.cell.label(net, self.trunks[net])
        for net, tracks in self.tracks.items():
            if net not in self.port_nets:
                self.cell.label(net, self.trunks[net] if net in self.trunks else tracks[0], port=False)
        self.cell.match = self.match_record()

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
            if part.body not in part.tracks:
                bottom, _, left, _ = part.ring_sides
                self.spurs.setdefault(part.body, []).append((bottom.moved(dx, dy), left.moved(dx, dy)))
            top = y1 + dy
            previous = (top, None if well is None else (well[0] + dx, well[1] + dy, well[2] + dx, well[3] + dy))
            y = top

    def _route(self, order):
        """One metal 3 trunk per net, over the parts where its tracks allow, else in the channel on the left."""
        left = bbox(self.cell.rects)[0]
        trunks = {}
        nets = [net for net in order if net in self.tracks or net in self.spurs]
        nets += [net for net in self.tracks if net not in nets and len(self.tracks[net]) > 1]
        used = [(x + dx, y0 + dy, y1 + dy) for part, (dx, dy) in zip(self.parts, self.offsets)
                for x, y0, y1 in _trunks_of(part)]
        channel = 0
        for net in nets:
            tracks = list(self.tracks.get(net, []))
            if tracks and not self.spurs.get(net):
                x = routing.place_over(tracks, used)
                if x is not None:
                    trunks[net] = routing.trunk(self.cell, x, tracks)
                    used.append((x, trunks[net].y0, trunks[net].y1))
                    continue
            x = left - CHANNEL_GAP - routing.TRUNK // 2 - channel * routing.TRUNK_PITCH
            channel += 1
            tracks += [self._spur(bottom, side, x) for bottom, side in self.spurs.get(net, [])]
            trunks[net] = routing.trunk(self.cell, x, tracks)
        return trunks

    def _spur(self, bottom, side, x):
        """Metal 1 from a ring's bottom corner out to a via 1 just right of the trunk at x.

        A ring whose body net has no track of its own reaches its trunk this way.
        The spur grows only outwards, so the ring's spacing to its contents holds.
        """
        via = routing.VIA1
        end = routing.VIA1_END
        via_x = x + routing.TRUNK // 2 + 40
        y1 = bottom.y1
        y0 = y1 - via - 2 * end
        self.cell.add("metal1", via_x - end, y0, side.x1, y1)
        self.cell.add("via1", via_x, y0 + end, via_x + via, y0 + end + via)
        return self.cell.add("metal2", via_x - end, y0 + end, via_x + via + end, y0 + end + via)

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

    def subcircuit(self):
        lines = [f".subckt {self.cell.name} {' '.join(self.port_nets)}"]
        for device in self.devices() + self.dummy_instances():
            lines.append(
                f"X{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} "
                f"{MODELS[device['kind']]} L={device['l_um']:g} W={device['w_um']:g} nf={device['fingers']}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        (folder / f"{self.cell.name}.match.json").write_text(json.dumps(self.cell.match, indent=1) + "\n")
        (folder / f"{self.cell.name}.spice").write_text(self.subcircuit())
