"""The layout primitives. Each returns a cell with its ring, dummies, ports, subcircuit and match record."""

import json
from dataclasses import dataclass

from . import ring, routing, rules
from .devices import INSTANCE_WIDTH_MAX_UM, Device, ParameterError, check_finger_width, check_fingers, check_length
from .geometry import Cell, um
from .mos import DUMMY, TRACK, TRACK_PITCH, Array, Strip, assign_columns, check_balance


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
        for net, tracks in sorted(wanted, key=lambda item: min(t.x1 for t in item[1]) - max(t.x0 for t in item[1])):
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

