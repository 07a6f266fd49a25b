"""A block of primitives stacked in a column, joined by metal 3 trunks over the parts or in a channel on the left."""

import json

from . import routing, rules
from .devices import MODELS
from .geometry import Cell, Rect, bbox

# an n-well facing a p tap ring needs the widest spacing across the gap between rows
GAP = rules.NWELL_PTAP_SPACE_HV.value
WELL_GAP = rules.NWELL_SPACE_HV.value
# the channel trunks keep metal 3 spacing from the trunks of the parts
CHANNEL_GAP = rules.M3_SPACE.value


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
    """Primitives placed bottom to top, each net's tracks joined by one trunk per net.

    An entry may be a tuple of parts, which are placed side by side at the
    well spacing. Their tracks of one net at one height are bridged on
    metal 2 across the gap, and any other track of a part right of the
    first must be reached over the parts, never through the channel.
    """

    def __init__(self, name, parts, ports, order=None):
        self.cell = Cell(name)
        self.rows = [tuple(entry) if isinstance(entry, (tuple, list)) else (entry,) for entry in parts]
        self.parts = [part for row in self.rows for part in row]
        self.inner = set()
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
        size = lambda part: (_outline(part.cell)[2] - _outline(part.cell)[0])
        widths = [sum(size(part) for part in row) + WELL_GAP * (len(row) - 1) for row in self.rows]
        right = max(widths)
        for row, width in zip(self.rows, widths):
            outlines = [_outline(part.cell) for part in row]
            wells = [well for well in (_well(part.cell) for part in row) if well is not None]
            bottom = min(outline[1] for outline in outlines)
            gap = GAP
            if previous is not None and wells and previous[1] is not None:
                well_bottom = min(well[1] - outline[1] for well, outline in zip(
                    [_well(part.cell) for part in row], outlines) if well is not None)
                gap = max(gap, WELL_GAP - well_bottom - (previous[0] - previous[1]))
            base = y + (gap if previous is not None else 0)
            x = (right - width) // 2
            top, well_top, placed = base, None, []
            for index, (part, (x0, y0, x1, y1)) in enumerate(zip(row, outlines)):
                dx, dy = x - x0, base - y0
                self.cell.place(part.cell, dx, dy, prefix="")
                self.offsets.append((dx, dy))
                tracks = {net: rects[0].moved(dx, dy) for net, rects in part.tracks.items()}
                placed.append(tracks)
                if index and part.body not in part.tracks:
                    raise ValueError(f"block {self.cell.name}: {part.cell.name} beside another part has no body track")
                if part.body not in part.tracks:
                    ring_bottom, _, left, _ = part.ring_sides
                    self.spurs.setdefault(part.body, []).append((ring_bottom.moved(dx, dy), left.moved(dx, dy)))
                well = _well(part.cell)
                if well is not None:
                    well_top = max(well_top or well[3] + dy, well[3] + dy)
                top = max(top, y1 + dy)
                x += x1 - x0 + WELL_GAP
            self._bridge(placed)
            previous = (top, well_top)
            y = top

    def _bridge(self, placed):
        """Tracks of the parts of one row, those of one net at one height joined across the gaps."""
        merged = dict(placed[0])
        for tracks in placed[1:]:
            for net, rect in tracks.items():
                before = merged.get(net)
                if before is not None and (before.y0, before.y1) == (rect.y0, rect.y1):
                    self.cell.add("metal2", before.x1, rect.y0, rect.x0, rect.y1)
                    merged[net] = Rect("metal2", before.x0, rect.y0, rect.x1, rect.y1)
                    continue
                if before is not None:
                    self.tracks.setdefault(net, []).append(before)
                merged[net] = rect
                self.inner.add(id(rect))
        for net, rect in merged.items():
            self.tracks.setdefault(net, []).append(rect)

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
            inner = [track for track in tracks if id(track) in self.inner]
            if inner:
                raise ValueError(f"block {self.cell.name}: {net} has a track beside another part and no room over "
                                 "the parts, so it cannot reach the channel")
            x = left - CHANNEL_GAP - routing.TRUNK // 2 - channel * routing.TRUNK_PITCH
            channel += 1
            tracks += [self._spur(bottom, side, x) for bottom, side in self.spurs.get(net, [])]
            trunks[net] = routing.trunk(self.cell, x, tracks)
        return trunks

    def _spur(self, bottom, side, x):
        """Metal 1 from a ring's bottom corner out to a via 1 under the trunk at x.

        A ring whose body net has no track of its own reaches its trunk this way.
        The spur grows only outwards, so the ring's spacing to its contents holds.
        """
        via = routing.VIA1
        end = routing.VIA1_END
        via_x = x - via // 2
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
