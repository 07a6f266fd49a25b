"""The layout primitives. Each returns a cell with its ring, dummies, ports, subcircuit and match record."""

import json
from dataclasses import dataclass

from . import ring, routing, rules
from .devices import INSTANCE_WIDTH_MAX_UM, Device, ParameterError, check_finger_width, check_fingers, check_length
from .geometry import Cell, um
from .mos import COLUMN, DUMMY, M1_COLUMN, TRACK, TRACK_PITCH, VIA_END, Array, Strip, assign_columns, check_balance


@dataclass(frozen=True)
class Part:
    """Rows drawn for a primitive or a well group, before any ring is added."""
    array: Array
    kind: str
    body: str
    groups: list
    primitive: str


class Primitive:
    """A generated cell with what is written beside it."""

    def __init__(self, array, kind, body, groups, kind_name):
        self.arrays = [array]
        self.array = array
        self.cell = array.cell
        self.kind = kind
        self.body = body
        self.tracks = array.tracks
        self.ring_sides = ring.add_ring(self.cell, kind, body, label=False)
        self._finish(groups, kind_name)

    @classmethod
    def of(cls, part):
        return cls(part.array, part.kind, part.body, part.groups, part.primitive)

    def _finish(self, groups, kind_name):
        for rect in self.tracks.get(self.body, []):
            ring.strap_track(self.cell, rect, self.ring_sides)
        self.trunks = self._join_tracks()
        self.groups = groups
        self.primitive = kind_name
        for net, rects in self.tracks.items():
            self.cell.label(net, rects[0])
        if self.body not in self.tracks:
            self.cell.label(self.body, self.ring_sides[0])
        self.cell.match = self.match_record()

    def _join_tracks(self):
        """Join every net drawn on more than one track with a metal 3 trunk left of the ring.

        Metal 3 meets no rule with tap or n-well, so the first trunk stands
        against the tap's outer edge.
        """
        outer = self.ring_sides[2].x0 - ring.M1_INSET
        trunks = {}
        nets = [net for net, rects in self.tracks.items() if len(rects) > 1 and net != self.body]
        for index, net in enumerate(nets):
            x = outer - routing.TRUNK // 2 - index * routing.TRUNK_PITCH
            trunks[net] = routing.trunk(self.cell, x, self.tracks[net])
        return trunks

    def _array_of(self, name):
        for array in self.arrays:
            if name in array.fingers:
                return array
        raise ParameterError(f"device {name} is in no row of {self.cell.name}")

    def devices(self):
        rows = []
        for device in self.cell.devices:
            array = self._array_of(device["name"])
            fingers = array.fingers[device["name"]]
            rows.append(dict(device, fingers=fingers, finger_width_um=um(array.width),
                             w_um=um(array.width * fingers), l_um=um(array.length)))
        return rows

    def ports(self):
        nets = list(self.tracks)
        if self.body not in nets:
            nets.append(self.body)
        return nets

    def subcircuit(self):
        from .devices import MODELS
        lines = [f".subckt {self.cell.name} {' '.join(self.ports())}"]
        for device in self.devices():
            lines.append(
                f"X{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} "
                f"{MODELS[device['kind']]} L={device['l_um']:g} W={device['w_um']:g} nf={device['fingers']}")
        for dummy in self.dummy_instances():
            lines.append(
                f"X{dummy['name']} {dummy['d']} {dummy['g']} {dummy['s']} {dummy['b']} {MODELS[dummy['kind']]} "
                f"L={dummy['l_um']:g} W={dummy['w_um']:g} nf={dummy['fingers']}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def dummy_groups(self):
        """Dummy fingers by the net of their source and drain and their size; LVS merges each group in parallel."""
        groups = {}
        for array in self.arrays:
            for dummy in array.dummies:
                if dummy["gate"] != self.body:
                    raise ParameterError(f"a dummy gate is on {dummy['gate']}, not on the off rail {self.body}")
                key = (dummy["net"], array.width, array.length)
                groups[key] = groups.get(key, 0) + 1
        return groups

    def dummy_instances(self, first=1):
        """The dummies as schematic instances, one for each net and size that they sit on.

        A group wider than an instance may be is split into equal instances.
        """
        rows = []
        number = first
        for (net, finger, length), count in self.dummy_groups().items():
            most = max(1, int(INSTANCE_WIDTH_MAX_UM / um(finger) + 1e-9))
            pieces = -(-count // most)
            for piece in range(pieces):
                fingers = count // pieces + (piece < count % pieces)
                rows.append({"name": f"MD{number}", "kind": self.kind, "d": net, "g": self.body, "s": net,
                             "b": self.body, "fingers": fingers, "finger_width_um": um(finger),
                             "w_um": um(finger * fingers), "l_um": um(length)})
                number += 1
        return rows

    def _rows(self):
        return [{"patterns": row["patterns"], "columns": row["columns"]} for array in self.arrays for row in array.rows]

    def match_record(self):
        dummies = sum(len(array.dummies) for array in self.arrays)
        return {
            "cell": self.cell.name,
            "primitive": self.primitive,
            "kind": self.kind,
            "ring": ring.TAPS[self.kind]["name"],
            "body": self.body,
            "devices": self.devices(),
            "groups": self.groups,
            "rows": self._rows(),
            "dummies": dummies,
        }

    def write(self, folder):
        (folder / f"{self.cell.name}.match.json").write_text(json.dumps(self.cell.match, indent=1) + "\n")
        (folder / f"{self.cell.name}.spice").write_text(self.subcircuit())


# the lines stay 0.46 um further out than met2.2 asks, because the N1 line next to the comparator's
# NMOS ring gains 1 fF of extracted wire at met2.2 alone
LINE_CLEARANCE = 92
JOIN_GAP = rules.M2_SPACE.value + LINE_CLEARANCE


class WellGroup(Primitive):
    """Parts on one body net inside one guard ring, in rows of parts side by side.

    Rows are stacked bottom to top with a tap strap across the ring between
    them, and neighbouring parts of a row have a tap strap between them, so
    every part sits in a compartment of its own. The rows of a matched part
    stay together in one compartment. Nets are joined by metal 3 trunks over
    the devices, and a net whose tracks share no x, or that leaves the group,
    also runs on a metal 2 line under the ring.
    """

    def __init__(self, name, rows, exports=None, lines_above=False, line_order=()):
        rows = [list(row) if isinstance(row, (list, tuple)) else [row] for row in rows]
        parts = [part for row in rows for entry in row for part in _members(entry)]
        self.lines_above = lines_above
        self.line_order = list(line_order)
        if not parts:
            raise ParameterError(f"well group {name} has no parts")
        if any(not row for row in rows) or any(not _members(entry) for row in rows for entry in row):
            raise ParameterError(f"well group {name}: a row or a column holds no part")
        kinds = {part.kind for part in parts}
        bodies = {part.body for part in parts}
        if len(kinds) != 1 or len(bodies) != 1:
            raise ParameterError(f"well group {name}: the parts have kinds {sorted(kinds)} and bodies {sorted(bodies)}, "
                                 "one of each is needed")
        self.parts = parts
        self.arrays = [part.array for part in parts]
        self.array = None
        self.kind = kinds.pop()
        self.body = bodies.pop()
        self.cell = Cell(name)
        self.tracks = {}
        self.offsets = []
        placed = []

        boxes = {id(part): ring.inner_box(part.array.cell) for part in parts}
        size = lambda part: _span(boxes[id(part)])
        # n diffusions on both sides of a strap need their hvntm apart
        extra = 0
        if self.kind == "n":
            needed = (rules.HVNTM_SPACE.value + 2 * rules.HVNTM_GROWTH.value - ring.TAP + 1) // 2
            extra = max(0, needed - rules.DIFF_TAP_SPACE.value)
        pitch = ring.TAP + 2 * extra

        def entry_size(entry):
            members = _members(entry)
            widths = [size(part)[0] for part in members]
            return max(widths), sum(size(part)[1] for part in members) + ring.TAP * (len(members) - 1)

        width = max(sum(entry_size(entry)[0] for entry in row) + pitch * (len(row) - 1) for row in rows)
        straps = []
        y = 0
        for number, row in enumerate(rows):
            height = max(entry_size(entry)[1] for entry in row)
            x = 0
            for index, entry in enumerate(row):
                last = index == len(row) - 1
                left = 0 if index == 0 else x - extra
                right = width if last else x + entry_size(entry)[0] + extra
                edge = "left" if index == 0 else ("right" if last else None)
                members = _members(entry)
                member_y = y
                for position, part in enumerate(members):
                    x0, y0, x1, y1 = boxes[id(part)]
                    dx = width - x1 if last and index else x - x0
                    dy = member_y - y0
                    self.cell.place(part.array.cell, dx, dy)
                    self.offsets.append((dx, dy))
                    tracks = {net: [rect.moved(dx, dy) for rect in rects] for net, rects in part.array.tracks.items()}
                    placed.append((edge, tracks))
                    member_y += y1 - y0
                    # a column's parts are parted by straps across its compartment
                    if position < len(members) - 1:
                        straps.append((left, member_y, right, member_y + ring.TAP))
                        member_y += ring.TAP
                if not last:
                    x += entry_size(entry)[0] + extra
                    straps.append((x, y, x + ring.TAP, y + height))
                    x += ring.TAP + extra
            y += height
            if number < len(rows) - 1:
                straps.append((0, y, width, y + ring.TAP))
                y += ring.TAP
        self.ring_sides = ring.add_ring(self.cell, self.kind, self.body, inner=(0, 0, width, y), label=False,
                                        straps=straps)
        self.straps = straps
        nets = list(dict.fromkeys(net for _, tracks in placed for net in tracks))
        self._route(placed, nets if exports is None else [net for net in nets if net in exports])
        self.groups = [group for part in parts for group in part.groups]
        self.primitive = "well group"
        for net, rects in self.tracks.items():
            self.cell.label(net, rects[0])
        self.cell.match = self.match_record()
        self.cell.match["members"] = [{"primitive": part.primitive, "groups": part.groups} for part in parts]
        self.cell.match["ring_shared_by"] = [device for group in self.groups for device in group]

    def _route(self, placed, exports):
        """Every net joined by metal 3 trunks over the devices.

        A net whose tracks share no x, and every net that leaves the group,
        also gets a metal 2 line under the ring across its whole width, which
        is then the one track that the group offers for the net, and a trunk
        over each part joins the part's tracks to it. The body's tracks are
        joined to the ring side next to their part, and those of a part with
        parts on both sides reach the ring through the body's line.
        """
        bottom, top, left, right = self.ring_sides
        middle = []
        for edge, tracks in placed:
            for rect in tracks.get(self.body, []):
                if edge is None:
                    middle.append(rect)
                else:
                    ring.strap_track(self.cell, rect, self.ring_sides, ends=(edge,))

        enclosure = rules.NWELL_NTAP_ENCLOSURE.value if self.kind == "p" else 0
        floor = bottom.y0 - ring.M1_INSET - enclosure
        ceiling = top.y1 + ring.M1_INSET + enclosure
        nets = list(dict.fromkeys(net for _, tracks in placed for net in tracks))

        def apart(rects):
            return max(r.x0 for r in rects) + routing.LANDING > min(r.x1 for r in rects) - routing.LANDING

        every = {net: [rect for _, tracks in placed for rect in tracks.get(net, [])] for net in nets}
        lined = [net for net in nets if net in exports or (net == self.body and middle)
                 or (net != self.body and apart(every[net]))]
        # the first of line_order lies next to the ring, and the lines of unnamed nets follow
        lined.sort(key=lambda net: self.line_order.index(net) if net in self.line_order else len(self.line_order))
        lines = {}
        for index, net in enumerate(lined):
            if self.lines_above:
                low = ceiling + JOIN_GAP + index * TRACK_PITCH
                lines[net] = self.cell.add("metal2", left.x0, low, right.x1, low + TRACK)
            else:
                high = floor - JOIN_GAP - index * TRACK_PITCH
                lines[net] = self.cell.add("metal2", left.x0, high - TRACK, right.x1, high)

        wanted = []
        for net in nets:
            if net in lines:
                own = [tracks[net] for edge, tracks in placed if net in tracks]
                if net == self.body:
                    own = [own[0]] + [tracks[net] for edge, tracks in placed if net in tracks and edge is None]
                wanted += [(net, rects + [lines[net]]) for rects in own]
                self.tracks[net] = [lines[net]]
            else:
                if len(every[net]) > 1 and net != self.body:
                    wanted.append((net, every[net]))
                self.tracks[net] = every[net]

        # the narrowest spans first, so that a net over a short row still finds room
        self.trunks = {}
        used = []
        preferred = matched_trunks(self.parts, self.offsets)
        for net, tracks in sorted(wanted, key=lambda item: min(t.x1 for t in item[1]) - max(t.x0 for t in item[1])):
            if net in preferred:
                x = routing.place_near(tracks, used, preferred[net])
            else:
                x = routing.place_over(tracks, used)
            if x is None:
                raise ParameterError(f"well group {self.cell.name}: no room over the devices for a trunk of {net}")
            trunk = routing.trunk(self.cell, x, tracks)
            used.append((x, trunk.y0, trunk.y1))
            self.trunks.setdefault(net, trunk)
        self.used = used


def _span(box):
    return box[2] - box[0], box[3] - box[1]


class Column:
    """Parts stacked bottom to top in one compartment of a well group's row, with a tap strap between them."""

    def __init__(self, parts):
        self.parts = list(parts)


def column(*parts):
    return Column(parts)


def _members(entry):
    return entry.parts if isinstance(entry, Column) else [entry]


def well_group(name, rows, exports=None, lines_above=False, line_order=()):
    """One guard ring around parts that share a body net: rows of parts, with tap straps between.

    exports names the nets that leave the group; by default every net does.
    Their lines run under the ring, or above it, in line_order from the ring.
    """
    return WellGroup(name, rows, exports, lines_above, line_order)


def _sizes(length_um, finger_width_um):
    return check_length(length_um), check_finger_width(finger_width_um)


def _with_dummies(body):
    return DUMMY + body + DUMMY


def finger_row_part(name, device, fingers, length_um, finger_width_um):
    """One device in one strip, with a dummy finger at both ends."""
    length, width = _sizes(length_um, finger_width_um)
    check_fingers(device.name, fingers)
    strip = Strip(_with_dummies("A" * fingers), {"A": device})
    array = Array(name, device.kind, length, width, [[strip]], device.b)
    return Part(array, device.kind, device.b, [[device.name]], "finger row")


def centred_pattern(counts, devices):
    """A drawable pattern with the same fingers of each device on both sides of the centre.

    The left half is searched finger by finger, keeping only orders in which
    neighbouring fingers share a source or drain net; the right half mirrors
    it. Each count must be even, except that one device may be odd when it
    takes the middle finger.
    """
    letters = sorted(counts)
    for letter in letters:
        check_fingers(devices[letter].name, counts[letter])
    odd = [letter for letter in letters if counts[letter] % 2]
    if len(odd) > 1:
        names = ", ".join(devices[letter].name for letter in odd)
        raise ParameterError(f"finger counts of {names} are odd: the pattern cannot be balanced")
    middle = odd[0] if odd else ""
    half = {letter: counts[letter] // 2 for letter in letters}
    total = sum(half.values())

    def ends(letter):
        device = devices[letter]
        return {device.s: device.d, device.d: device.s}

    def extend(prefix, nets):
        if len(prefix) == total:
            pattern = "".join(prefix) + middle + "".join(reversed(prefix))
            try:
                assign_columns(Strip(pattern, devices), None)
            except ParameterError:
                return None
            return pattern
        order = sorted((letter for letter in letters if half[letter]), key=lambda l: (-half[l], l))
        if prefix:
            order.sort(key=lambda l: l != prefix[-1] and len(prefix) % 2 == 1)
        for letter in order:
            table = ends(letter)
            following = {table[net] for net in nets if net in table} if nets is not None else set(table.values())
            if not following:
                continue
            half[letter] -= 1
            prefix.append(letter)
            found = extend(prefix, following)
            prefix.pop()
            half[letter] += 1
            if found:
                return found
        return None

    pattern = extend([], None)
    if pattern is None:
        names = ", ".join(f"{devices[l].name} x {counts[l]}" for l in letters)
        raise ParameterError(f"no balanced pattern of {names} shares a net between every pair of neighbours")
    return pattern


def mirrored_strips(devices, counts):
    """Strips for devices that share no source or drain net, in the order a b ... b a.

    Each device gets two strips of half its fingers, and each strip needs an
    even count so that it ends on its source at both sides.
    """
    letters = sorted(devices)
    for letter in letters:
        count = check_fingers(devices[letter].name, counts[letter])
        if count % 4:
            raise ParameterError(
                f"device {devices[letter].name}: {count} fingers cannot be split into two strips "
                "of an even count each")
    half = [Strip(_with_dummies(letter * (counts[letter] // 2)), {letter: devices[letter]}) for letter in letters]
    return half + half[::-1]


def interdigitated_array_part(name, kind, devices, counts, length_um, finger_width_um, body, rows=1):
    """Several devices interdigitated in one or more rows, each row with dummies at both ends.

    devices maps a pattern letter to a Device, counts maps the letter to the
    device's total fingers, which are shared evenly among the rows.
    """
    length, width = _sizes(length_um, finger_width_um)
    if DUMMY in devices:
        raise ParameterError(f"the letter {DUMMY} marks a dummy finger and cannot name device {devices[DUMMY].name}")
    for letter, device in devices.items():
        if device.kind != kind:
            raise ParameterError(f"device {device.name} is {device.kind}-type in a {kind}-type array")
        if device.b != body:
            raise ParameterError(f"device {device.name} has body {device.b}, the ring is on {body}")
    if set(counts) != set(devices):
        raise ParameterError(f"finger counts name {sorted(counts)} but the devices are {sorted(devices)}")
    if rows < 1:
        raise ParameterError(f"rows = {rows}, at least one is needed")
    per_row = {}
    for letter, count in counts.items():
        check_fingers(devices[letter].name, count)
        if count % rows:
            raise ParameterError(f"device {devices[letter].name}: {count} fingers do not split into {rows} rows")
        per_row[letter] = count // rows
    pattern = centred_pattern(per_row, devices)
    patterns = [_with_dummies(pattern) for _ in range(rows)]
    check_balance([list(p) for p in patterns])
    strips = [[Strip(p, devices)] for p in patterns]
    array = Array(name, kind, length, width, strips, body)
    groups = [[device.name for device in devices.values()]]
    return Part(array, kind, body, groups, "interdigitated array")


def matched_mirror_part(name, kind, reference, outputs, fingers, length_um, finger_width_um,
                   body, cascode=None):
    """A mirror of integer ratio as an interdigitated array, with an optional cascode row.

    reference and outputs are Devices; fingers gives each device's finger
    count by name, so a ratio of 1:2 is 2 and 4 fingers. cascode, if given,
    is a list of Devices for a second row, balanced the same way.
    """
    devices = {}
    counts = {}
    letters = [letter for letter in "ABCEFGHIJK" if letter != DUMMY]
    if len(outputs) + 1 > len(letters):
        raise ParameterError(f"a mirror of {len(outputs) + 1} devices has more than {len(letters)}")
    for letter, device in zip(letters, [reference] + list(outputs)):
        devices[letter] = device
        counts[letter] = check_fingers(device.name, fingers.get(device.name, 0))
    length, width = _sizes(length_um, finger_width_um)
    for letter, device in devices.items():
        if device.kind != kind or device.b != body:
            raise ParameterError(f"device {device.name} does not belong in a {kind}-type mirror on {body}")
        if device.g != reference.g:
            raise ParameterError(f"device {device.name} has gate {device.g}, the mirror gate is {reference.g}")
    rows = [[Strip(_with_dummies(centred_pattern(counts, devices)), devices)]]
    groups = [[d.name for d in devices.values()]]
    if cascode:
        cas_devices = {}
        cas_counts = {}
        for letter, device in zip("abcdefgh", cascode):
            if device.kind != kind or device.b != body:
                raise ParameterError(f"cascode {device.name} does not belong in a {kind}-type mirror on {body}")
            cas_devices[letter] = device
            cas_counts[letter] = check_fingers(device.name, fingers.get(device.name, 0))
        try:
            rows.append([Strip(_with_dummies(centred_pattern(cas_counts, cas_devices)), cas_devices)])
        except ParameterError:
            rows.append(mirrored_strips(cas_devices, cas_counts))
        groups.append([d.name for d in cas_devices.values()])
    check_balance([[token for strip in strips for token in strip.pattern] for strips in rows])
    array = Array(name, kind, length, width, rows, body)
    return Part(array, kind, body, groups, "matched mirror")


def cascode_stack_part(name, lower, upper, fingers, length_um, finger_width_um, matched=None):
    """Two devices in series sharing the middle diffusion, finger by finger.

    Alone the stack is drawn as ABBA. With matched, a second stack (lower,
    upper) that must match the first, the four devices share one strip in a
    centred pattern in which each upper device meets its lower one on their
    shared net, such as M15 M16 M10 M9 M9 M10 M16 M15.
    """
    stacks = [(lower, upper)] + ([tuple(matched)] if matched else [])
    for low, high in stacks:
        if low.kind != lower.kind or high.kind != lower.kind or low.b != lower.b or high.b != lower.b:
            raise ParameterError(f"cascode {high.name} and {low.name} differ in kind or body from {lower.name}")
        if high.s != low.d:
            raise ParameterError(f"cascode {high.name} source {high.s} is not {low.name} drain {low.d}")
    check_fingers(lower.name, fingers)
    length, width = _sizes(length_um, finger_width_um)
    if not matched:
        pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(fingers))
        strip = Strip(_with_dummies(pattern), {"A": lower, "B": upper})
        groups = [[lower.name], [upper.name]]
    else:
        devices = {"A": lower, "B": upper, "C": matched[0], "E": matched[1]}
        pattern = centred_pattern({letter: fingers for letter in devices}, devices)
        strip = Strip(_with_dummies(pattern), devices)
        groups = [[lower.name, matched[0].name], [upper.name, matched[1].name]]
    array = Array(name, lower.kind, length, width, [[strip]], lower.b)
    return Part(array, lower.kind, lower.b, groups, "cascode stack")


def common_centroid_pair_part(name, kind, first, second, fingers, length_um, finger_width_um, body):
    """Two devices that share no source or drain, on separate strips in a 2 x 2 common centroid.

    first and second are each one Device, drawn as two strips of half its
    fingers (A B over B A), or a pair of Devices that are two instances of one
    device, each drawn as two strips of half its fingers in four rows, A1 B1,
    B2 A2, A2 B2 and B1 A1 from the top, so that the block keeps the width of
    the one-device pair. fingers is one count for every instance, or a count
    for each by instance name, so that a ratioed pair such as 8 over 16 can be
    drawn. Every strip holds an even count so that it ends on its source, and
    the two instances of a device hold one count.
    """
    length, width = _sizes(length_um, finger_width_um)
    sides = [tuple(side) if isinstance(side, (tuple, list)) else (side,) for side in (first, second)]
    if any(len(side) not in (1, 2) for side in sides) or len(sides[0]) != len(sides[1]):
        shown = " and ".join("+".join(device.name for device in side) for side in sides)
        raise ParameterError(f"pair {shown}: each side must be one device, or both two instances")
    names = [device.name for side in sides for device in side]
    if len(set(names)) != len(names):
        raise ParameterError(f"pair {', '.join(names)}: an instance is named twice")
    counts = fingers if isinstance(fingers, dict) else {device_name: fingers for device_name in names}
    if set(counts) != set(names):
        raise ParameterError(f"finger counts name {sorted(counts)}, the pair is {', '.join(names)}")
    for side in sides:
        for device in side:
            count = check_fingers(device.name, counts[device.name])
            if count % 4:
                raise ParameterError(
                    f"device {device.name}: {count} fingers cannot be split into two strips of an even count each")
            if device.kind != kind or device.b != body:
                raise ParameterError(f"device {device.name} does not belong in a {kind}-type pair on {body}")
        if len({counts[device.name] for device in side}) != 1:
            raise ParameterError(f"instances {' and '.join(device.name for device in side)} of one device have "
                                 f"{' and '.join(str(counts[device.name]) for device in side)} fingers")
    strip = lambda device: Strip(_with_dummies("A" * (counts[device.name] // 2)), {"A": device})
    if len(sides[0]) == 1:
        a, b = strip(first), strip(second)
        rows = [[a, b], [b, a]]
    else:
        (a1, a2), (b1, b2) = [[strip(device) for device in side] for side in sides]
        rows = [[a1, b1], [b2, a2], [a2, b2], [b1, a1]]
    array = Array(name, kind, length, width, rows, body)
    return Part(array, kind, body, [names], "common-centroid pair")


# the primitives, each with its own ring

def finger_row(*arguments, **options):
    return Primitive.of(finger_row_part(*arguments, **options))


def interdigitated_array(*arguments, **options):
    return Primitive.of(interdigitated_array_part(*arguments, **options))


def matched_mirror(*arguments, **options):
    return Primitive.of(matched_mirror_part(*arguments, **options))


def cascode_stack(*arguments, **options):
    return Primitive.of(cascode_stack_part(*arguments, **options))


def common_centroid_pair(*arguments, **options):
    return Primitive.of(common_centroid_pair_part(*arguments, **options))



# the differential pair

# the repeated unit of each row, bottom row first; a letter of the pattern's name stands for two fingers
PAIR_PATTERNS = {
    "ABBA": ("AABBBBAA",),
    "ABBA/BAAB": ("AABBBBAA", "BBAAAABB"),
}


@dataclass(frozen=True)
class PairPart(Part):
    matching: dict


class PairArray(Array):
    """Rows in which the drain columns and the gates of both devices reach the farther of the two devices' tracks.

    Each drain column of either device then carries the same metal 1 and
    crosses the other drain's track once, and so does each gate.
    """

    def __init__(self, name, kind, length, width, rows, off_rail, track_order, matched):
        self.matched = [tuple(nets) for nets in matched]
        super().__init__(name, kind, length, width, rows, off_rail, track_order)

    def _partners(self, net):
        return next((nets for nets in self.matched if net in nets), ())

    def _row_track(self, net, y_diff, below):
        """The track of net in the row being drawn: the nearest below its strip, or the nearest above."""
        rects = [rect for rect in self.tracks[net] if (rect.y1 <= y_diff if below else rect.y0 >= y_diff)]
        return max(rects, key=lambda rect: rect.y0) if below else min(rects, key=lambda rect: rect.y0)

    def _column(self, x, y_diff, net, track):
        super()._column(x, y_diff, net, track)
        nets = self._partners(net)
        if nets:
            low = min(self._row_track(other, y_diff, True).y0 for other in nets)
            if low < track[0]:
                mid = x + COLUMN // 2
                self.cell.add("metal1", mid - M1_COLUMN // 2, low - VIA_END, mid + M1_COLUMN // 2, track[0])

    def _gate(self, x, y_diff, net, track):
        super()._gate(x, y_diff, net, track)
        nets = self._partners(net)
        if nets:
            high = max(self._row_track(other, y_diff, False).y1 for other in nets)
            if high > track[1]:
                mid = x + self.length // 2
                self.cell.add("metal1", mid - M1_COLUMN // 2, track[1], mid + M1_COLUMN // 2, high + VIA_END)


def pair_rows(pattern, fingers):
    """The finger patterns of the rows of a pair, without dummies, for fingers of each device."""
    if pattern not in PAIR_PATTERNS:
        raise ParameterError(f"pattern {pattern!r} is not one of {', '.join(PAIR_PATTERNS)}")
    units = PAIR_PATTERNS[pattern]
    step = sum(unit.count("A") for unit in units)
    if fingers % step:
        raise ParameterError(f"{fingers} fingers of each device: the pattern {pattern} needs a multiple of {step}")
    return [unit * (fingers // step) for unit in units]


def diff_pair_part(name, kind, first, second, fingers, length_um, finger_width_um, body, pattern="ABBA"):
    """Two matched devices with a common source, in common centroid.

    A letter of the pattern is a unit of two fingers of one device around its
    drain column, so every row ends on the common source, where its dummies
    sit, and both drains have as many columns. ABBA is one row, and needs a
    multiple of 4 fingers of each device. ABBA/BAAB is two rows, ABBA under
    BAAB, and needs a multiple of 8. More fingers repeat the unit along each row.
    """
    if kind not in ring.TAPS:
        raise ParameterError(f"unknown device kind {kind!r} for a pair (n or p)")
    for device in (first, second):
        if device.kind != kind or device.b != body:
            raise ParameterError(f"device {device.name} does not belong in a {kind}-type pair on {body}")
    if first.name == second.name:
        raise ParameterError(f"pair {first.name}: a device cannot be matched with itself")
    if first.s != second.s:
        raise ParameterError(f"pair {first.name} and {second.name}: sources {first.s} and {second.s}, "
                             "a differential pair has one common source")
    if first.d == second.d or first.s in (first.d, second.d):
        raise ParameterError(f"pair {first.name} and {second.name}: drains {first.d} and {second.d} must differ "
                             f"from each other and from the source {first.s}")
    length, width = _sizes(length_um, finger_width_um)
    check_fingers(f"{first.name} and {second.name}", fingers)
    patterns = pair_rows(pattern, fingers)
    devices = {"A": first, "B": second}
    rows = [[Strip(_with_dummies(row), devices)] for row in patterns]
    check_balance([list(_with_dummies(row)) for row in patterns])
    order = [first.s, first.d, second.d, first.g, second.g, body]
    matched = [(first.d, second.d), (first.g, second.g)]
    array = PairArray(name, kind, length, width, rows, body, order, matched)
    matching = {"devices": [first.name, second.name], "how": "common-centroid differential pair",
                "pattern": pattern, "rows": len(patterns), "common": first.s}
    return PairPart(array, kind, body, [[first.name, second.name]], "differential pair", matching)


class DiffPair(Primitive):
    """A differential pair in its own ring, its two devices' trunks mirrored about the pair's centre line."""

    def __init__(self, part):
        self.matching = part.matching
        super().__init__(part.array, part.kind, part.body, part.groups, part.primitive)

    def _join_tracks(self):
        """The first device's drain and gate on trunks left of the ring, the second's right of it, the source on both."""
        enclosure = rules.NWELL_NTAP_ENCLOSURE.value if self.kind == "p" else 0
        left = self.ring_sides[2].x0 - ring.M1_INSET - enclosure
        right = self.ring_sides[3].x1 + ring.M1_INSET + enclosure
        first, second = self.matching["devices"]
        device = {d["name"]: d for d in self.cell.devices}
        sides = [(left, -1, [device[first]["s"], device[first]["d"], device[first]["g"]]),
                 (right, 1, [device[second]["s"], device[second]["d"], device[second]["g"]])]
        trunks = {}
        for outer, sign, nets in sides:
            index = 0
            for net in nets:
                if len(self.tracks.get(net, [])) < 2 or net == self.body:
                    continue
                x = outer + sign * (routing.TRUNK_PITCH // 2 + index * routing.TRUNK_PITCH)
                trunks.setdefault(net, []).append(routing.trunk(self.cell, x, self.tracks[net]))
                index += 1
        self.used = [((trunk.x0 + trunk.x1) // 2, trunk.y0, trunk.y1) for found in trunks.values() for trunk in found]
        return {net: found[0] for net, found in trunks.items()}

    def match_record(self):
        record = super().match_record()
        record["matched"] = [self.matching]
        return record


@dataclass(frozen=True)
class CentredPart(Part):
    source: str


def centred(part):
    """The part with its common source joined on its centre line in a well group.

    A mirror whose devices must see one source voltage needs this, because a
    source track fed from one end drops more towards the far end, and the
    devices of a centred pattern sit at unlike distances from it.
    """
    sources = {device["s"] for device in part.array.cell.devices}
    if len(sources) != 1:
        raise ParameterError(f"{part.array.cell.name}: sources {sorted(sources)}, a centred part needs one")
    return CentredPart(part.array, part.kind, part.body, part.groups, part.primitive, sources.pop())


def _centre(part, dx):
    strips = [span for row in part.array.rows for span in row["x"]]
    return dx + (min(x0 for x0, _ in strips) + max(x1 for _, x1 in strips)) // 2


def matched_trunks(parts, offsets):
    """Where a well group's trunks of its pairs and centred parts go, as x by net.

    The common source lies on the part's centre line. In a differential pair
    the drains and then the gates of the two devices lie one and two trunk
    pitches either side of it, so that the pair is routed as a mirror image of
    itself.
    """
    found = {}
    for part, (dx, _) in zip(parts, offsets):
        if isinstance(part, CentredPart):
            found[part.source] = _centre(part, dx)
        if not isinstance(part, PairPart):
            continue
        centre = _centre(part, dx)
        devices = {device["name"]: device for device in part.array.cell.devices}
        first, second = (devices[name] for name in part.matching["devices"])
        found[first["s"]] = centre
        for index, terminal in enumerate(("d", "g"), start=1):
            found[first[terminal]] = centre - index * routing.TRUNK_PITCH
            found[second[terminal]] = centre + index * routing.TRUNK_PITCH
    return found


def pair_lines(part, above):
    """The order of a well group's lines, from its ring outwards, that gives both devices of a pair trunks of one length.

    The first device's drain and gate tracks lie one pitch nearer the strip
    than the second's. Above the ring its drain line therefore lies one pitch
    further out than the second's and its gate line one pitch nearer, and
    below the ring the other way round.
    """
    devices = {device["name"]: device for device in part.array.cell.devices}
    first, second = (devices[name] for name in part.matching["devices"])
    if above:
        return [second["d"], first["d"], first["g"], second["g"]]
    return [first["d"], second["d"], second["g"], first["g"]]


def diff_pair(*arguments, **options):
    return DiffPair(diff_pair_part(*arguments, **options))
