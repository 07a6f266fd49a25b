"""Finger rows of thick-oxide MOS devices and the arrays built from them.

A strip is one diffusion with a gate for every letter of its pattern. D is a
dummy finger, which may only stand at the ends. Source and drain columns are
strapped on local interconnect and metal 1, run down to metal 2 tracks below
the strip, and the gates run up to metal 2 tracks above it.
"""

from dataclasses import dataclass, field

from . import rules
from .devices import Device, ParameterError, check_fingers, check_instance_width
from .geometry import Cell

DUMMY = "D"

CONTACT = rules.LICON.value
COLUMN = rules.LICON_GATE_SPACE.value * 2 + CONTACT
COLUMN_EDGE = rules.LICON_GATE_SPACE.value
M1_COLUMN = rules.VIA1.value
TRACK = rules.VIA1.value
VIA_END = rules.VIA1_METAL_END.value
POLYCON_GAP = rules.POLYCON_PDIFF_SPACE.value
STRIP_GAP = rules.DIFF_SPACE.value
LI_END = rules.LI_LICON_ENCLOSURE.value
GATE_LI = max(CONTACT + 2 * LI_END, rules.LI_AREA.length(CONTACT))
M1_END = rules.M1_MCON_ENCLOSURE_END.value

# a via 2 landing is as tall as via 2 and keeps met2.2 from the next track
TRACK_PITCH = (TRACK + rules.VIA2.value) // 2 + rules.M2_SPACE.value
# tracks run met2.5 past the via 1 of the end columns
TRACK_END = VIA_END - (COLUMN - M1_COLUMN) // 2
# from the last gate track of a row to the first track of the next, where via 1 of a gate and of a column
# may meet with their metal 1 ends facing
ROW_SPACE = max(rules.M1_SPACE.value + 2 * VIA_END, TRACK_PITCH - TRACK)

LAYERS = {
    "n": {"diff": "mvndiff", "gate": "mvnmos", "contact": "mvndiffc"},
    "p": {"diff": "mvpdiff", "gate": "mvpmos", "contact": "mvpdiffc"},
}


@dataclass
class Strip:
    pattern: str
    devices: dict

    def tokens(self):
        return list(self.pattern)


@dataclass
class RowLine:
    strips: list
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    sd_tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)


def assign_columns(strip, off_rail):
    """Net of every source and drain column of a strip, and each finger's device and orientation.

    Fingers of different devices share a column only where they agree on its
    net. Among the orders that work, one whose end columns are sources is
    preferred.
    """
    tokens = strip.tokens()
    if not tokens:
        raise ParameterError("empty pattern")
    for index, token in enumerate(tokens):
        if token != DUMMY and token not in strip.devices:
            raise ParameterError(f"pattern {strip.pattern!r}: unknown device {token!r}")
    real = [i for i, t in enumerate(tokens) if t != DUMMY]
    if not real:
        raise ParameterError(f"pattern {strip.pattern!r} has no device finger")
    first, last = real[0], real[-1]
    if any(tokens[i] == DUMMY for i in range(first, last + 1)):
        raise ParameterError(f"pattern {strip.pattern!r}: a dummy may only stand at the ends of a row")

    solutions = []

    def walk(position, net, chosen):
        if position > last:
            solutions.append(list(chosen))
            return
        device = strip.devices[tokens[position]]
        for left, right in ((device.s, device.d), (device.d, device.s)):
            if net is not None and left != net:
                continue
            chosen.append((left, right))
            walk(position + 1, right, chosen)
            chosen.pop()
            if device.s == device.d:
                break

    walk(first, None, [])
    if not solutions:
        raise ParameterError(
            f"pattern {strip.pattern!r} cannot be drawn: neighbouring fingers share no source or drain net")

    def score(solution):
        left_device = strip.devices[tokens[first]]
        right_device = strip.devices[tokens[last]]
        return (solution[0][0] == left_device.s) + (solution[-1][1] == right_device.s)

    best = max(solutions, key=score)
    columns = [None] * (len(tokens) + 1)
    gates = [None] * len(tokens)
    for offset, (left, right) in enumerate(best):
        position = first + offset
        columns[position] = left
        columns[position + 1] = right
        device = strip.devices[tokens[position]]
        gates[position] = (device.name, device.g, left == device.s)
    for position in range(first - 1, -1, -1):
        columns[position] = columns[position + 1]
        gates[position] = (DUMMY, off_rail, True)
    for position in range(last + 1, len(tokens)):
        columns[position + 1] = columns[position]
        gates[position] = (DUMMY, off_rail, True)
    return columns, gates


def check_balance(rows):
    """Every device has as many fingers left of the centre line as right of it, over all rows."""
    counts = {}
    for tokens in rows:
        middle = len(tokens) / 2
        for index, token in enumerate(tokens):
            if token == DUMMY:
                continue
            centre = index + 0.5
            side = counts.setdefault(token, [0, 0])
            if centre < middle:
                side[0] += 1
            elif centre > middle:
                side[1] += 1
    for token, (left, right) in counts.items():
        if left != right:
            raise ParameterError(
                f"device {token} has {left} fingers left of the centre line and {right} right of it; "
                "the pattern cannot be balanced")


class Array:
    """Rows of strips of one device kind, with their tracks, before the ring is added."""

    def __init__(self, name, kind, length, width, rows, off_rail, track_order=()):
        self.track_order = list(track_order)
        self.cell = Cell(name)
        self.kind = kind
        self.length = length
        self.width = width
        self.off_rail = off_rail
        self.pitch = COLUMN + length
        self.rows = []
        self.tracks = {}
        self.fingers = {}
        self.dummies = []
        y = 0
        for number, strips in enumerate(rows):
            y = self._row(strips, y, number)
        for name, count in self.fingers.items():
            check_fingers(name, count)
            check_instance_width(name, count * width)

    def _strip_width(self, strip):
        return len(strip.tokens()) * self.pitch + COLUMN

    def _row(self, strips, y_base, number):
        layers = LAYERS[self.kind]
        cell = self.cell
        placed = []
        x = 0
        for strip in strips:
            for device in strip.devices.values():
                if device.kind != self.kind:
                    raise ParameterError(f"device {device.name} is {device.kind}-type in a {self.kind}-type row")
            columns, gates = assign_columns(strip, self.off_rail)
            placed.append((x, strip, columns, gates))
            x += self._strip_width(strip) + STRIP_GAP
        row_width = x - STRIP_GAP

        sd_nets = []
        gate_nets = []
        for _, _, columns, gates in placed:
            for net in columns:
                if net not in sd_nets:
                    sd_nets.append(net)
            for _, net, _ in gates:
                if net not in gate_nets:
                    gate_nets.append(net)
        # nets named in track_order come first, nearest the strip, in that order
        rank = lambda net: self.track_order.index(net) if net in self.track_order else len(self.track_order)
        sd_nets.sort(key=rank)
        gate_nets.sort(key=rank)

        # tracks: sources and drains below, gates above
        # metal 2 meets no rule with diffusion, poly or their contacts, so the nearest tracks lie against them
        y_diff = y_base + (len(sd_nets) - 1) * TRACK_PITCH + TRACK
        w = self.width
        sd_tracks = {}
        for index, net in enumerate(sd_nets):
            top = y_diff - index * TRACK_PITCH
            sd_tracks[net] = (top - TRACK, top)
        gate_base = y_diff + w + POLYCON_GAP + CONTACT
        gate_tracks = {}
        for index, net in enumerate(gate_nets):
            bottom = gate_base + index * TRACK_PITCH
            gate_tracks[net] = (bottom, bottom + TRACK)

        x_left = -TRACK_END
        x_right = row_width + TRACK_END
        for net, (y0, y1) in list(sd_tracks.items()) + list(gate_tracks.items()):
            rect = cell.add("metal2", x_left, y0, x_right, y1)
            self.tracks.setdefault(net, []).append(rect)

        for x0, strip, columns, gates in placed:
            tokens = strip.tokens()
            x1 = x0 + self._strip_width(strip)
            cell.add(layers["diff"], x0, y_diff, x1, y_diff + w)

            for index, net in enumerate(columns):
                cx = x0 + index * self.pitch
                self._column(cx, y_diff, net, sd_tracks[net])

            for index, (device_name, net, source_left) in enumerate(gates):
                gx = x0 + index * self.pitch + COLUMN
                self._gate(gx, y_diff, net, gate_tracks[net])
                if device_name != DUMMY:
                    self.fingers[device_name] = self.fingers.get(device_name, 0) + 1
                else:
                    self.dummies.append({"net": columns[index], "gate": net, "row": number})

            for device in strip.devices.values():
                if device.name not in [d["name"] for d in cell.devices]:
                    cell.devices.append({"name": device.name, "kind": device.kind, "d": device.d,
                                         "g": device.g, "s": device.s, "b": device.b})
        self.rows.append({"number": number, "patterns": [s.pattern for s in strips],
                          "columns": [p[2] for p in placed], "y": y_diff,
                          "sd_nets": list(sd_nets), "gate_nets": list(gate_nets),
                          "x": [(p[0], p[0] + self._strip_width(p[1])) for p in placed]})
        return gate_base + (len(gate_nets) - 1) * TRACK_PITCH + TRACK + ROW_SPACE

    def _column(self, x, y_diff, net, track):
        layers = LAYERS[self.kind]
        cell = self.cell
        w = self.width
        edge = COLUMN_EDGE
        cell.add(layers["contact"], x + edge, y_diff + edge, x + edge + CONTACT, y_diff + w - edge)
        cell.add("locali", x + edge, y_diff + edge - LI_END, x + edge + CONTACT, y_diff + w - edge + LI_END)
        cell.add("viali", x + edge, y_diff + edge, x + edge + CONTACT, y_diff + w - edge)
        y0, y1 = track
        half = M1_COLUMN // 2
        mid = x + COLUMN // 2
        cell.add("metal1", mid - half, y0 - VIA_END, mid + half, y_diff + w)
        cell.add("via1", mid - half, y0, mid + half, y1)

    def _gate(self, x, y_diff, net, track):
        layers = LAYERS[self.kind]
        cell = self.cell
        w = self.width
        length = self.length
        pc_y0 = y_diff + w + POLYCON_GAP
        pc_y1 = pc_y0 + CONTACT
        cell.add("poly", x, y_diff - rules.POLY_ENDCAP.value, x + length, pc_y1 + rules.LICON_POLY_ENCLOSURE_END.value)
        cell.add(layers["gate"], x, y_diff, x + length, y_diff + w)
        mid = x + length // 2
        half = CONTACT // 2
        cell.add("polycont", mid - half, pc_y0, mid + half + CONTACT % 2, pc_y1)
        cell.add("locali", mid - half, pc_y1 + LI_END - GATE_LI, mid + half + CONTACT % 2, pc_y1 + LI_END)
        cell.add("viali", mid - half, pc_y0, mid + half + CONTACT % 2, pc_y1)
        y0, y1 = track
        half = M1_COLUMN // 2
        cell.add("metal1", mid - half, pc_y0 - M1_END, mid + half, y1 + VIA_END)
        cell.add("via1", mid - half, y0, mid + half, y1)
