"""The layout primitives. Each returns a cell with its ring, dummies, ports, subcircuit and match record."""

import json

from . import ring, routing, rules
from .devices import INSTANCE_WIDTH_MAX_UM, Device, ParameterError, check_finger_width, check_fingers, check_length
from .geometry import um
from .mos import DUMMY, Array, Strip, assign_columns, check_balance


class Primitive:
    """A generated cell with what is written beside it."""

    def __init__(self, array, kind, body, groups, kind_name):
        self.array = array
        self.cell = array.cell
        self.kind = kind
        self.body = body
        self.tracks = array.tracks
        self.ring_sides = ring.add_ring(self.cell, kind, body, label=False)
        for rect in self.tracks.get(body, []):
            ring.strap_track(self.cell, rect, self.ring_sides)
        self.trunks = self._join_tracks()
        self.groups = groups
        self.primitive = kind_name
        for net, rects in self.tracks.items():
            self.cell.label(net, rects[0])
        if body not in self.tracks:
            self.cell.label(body, self.ring_sides[0])
        self.cell.match = self.match_record()

    def _join_tracks(self):
        """Join every net drawn on more than one track with a metal 3 trunk left of the ring."""
        outer = self.ring_sides[2].x0 - ring.EDGE + 6
        if self.kind == "p":
            outer -= rules.NWELL_NTAP_ENCLOSURE.value
        trunks = {}
        nets = [net for net, rects in self.tracks.items() if len(rects) > 1 and net != self.body]
        for index, net in enumerate(nets):
            x = outer - routing.TRUNK_PITCH // 2 - index * routing.TRUNK_PITCH
            trunks[net] = routing.trunk(self.cell, x, self.tracks[net])
        return trunks

    def devices(self):
        width = self.array.width
        rows = []
        for device in self.cell.devices:
            fingers = self.array.fingers[device["name"]]
            rows.append(dict(device, fingers=fingers, finger_width_um=um(width),
                             w_um=um(width * fingers), l_um=um(self.array.length)))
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
        """Dummy fingers by the net of their source and drain; LVS merges each group in parallel."""
        groups = {}
        for dummy in self.array.dummies:
            if dummy["gate"] != self.body:
                raise ParameterError(f"a dummy gate is on {dummy['gate']}, not on the off rail {self.body}")
            groups[dummy["net"]] = groups.get(dummy["net"], 0) + 1
        return groups

    def dummy_instances(self, first=1):
        """The dummies as schematic instances, one for each net that they sit on.

        A group wider than an instance may be is split into equal instances.
        """
        rows = []
        finger = self.array.width
        most = max(1, int(INSTANCE_WIDTH_MAX_UM / um(finger) + 1e-9))
        number = first
        for net, count in self.dummy_groups().items():
            pieces = -(-count // most)
            for piece in range(pieces):
                fingers = count // pieces + (piece < count % pieces)
                rows.append({"name": f"MD{number}", "kind": self.kind, "d": net, "g": self.body, "s": net,
                             "b": self.body, "fingers": fingers, "finger_width_um": um(finger),
                             "w_um": um(finger * fingers), "l_um": um(self.array.length)})
                number += 1
        return rows

    def match_record(self):
        dummies = sum(row_pattern.count(DUMMY) for row in self.array.rows for row_pattern in row["patterns"])
        return {
            "cell": self.cell.name,
            "primitive": self.primitive,
            "kind": self.kind,
            "ring": ring.TAPS[self.kind]["name"],
            "body": self.body,
            "devices": self.devices(),
            "groups": self.groups,
            "rows": [{"patterns": row["patterns"], "columns": row["columns"]} for row in self.array.rows],
            "dummies": dummies,
        }

    def write(self, folder):
        (folder / f"{self.cell.name}.match.json").write_text(json.dumps(self.cell.match, indent=1) + "\n")
        (folder / f"{self.cell.name}.spice").write_text(self.subcircuit())


def _sizes(length_um, finger_width_um):
    return check_length(length_um), check_finger_width(finger_width_um)


def _with_dummies(body):
    return DUMMY + body + DUMMY


def finger_row(name, device, fingers, length_um, finger_width_um):
    """One device in one strip, with a dummy finger at both ends."""
    length, width = _sizes(length_um, finger_width_um)
    check_fingers(device.name, fingers)
    strip = Strip(_with_dummies("A" * fingers), {"A": device})
    array = Array(name, device.kind, length, width, [[strip]], device.b)
    return Primitive(array, device.kind, device.b, [[device.name]], "finger row")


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


def interdigitated_array(name, kind, devices, counts, length_um, finger_width_um, body, rows=1):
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
    return Primitive(array, kind, body, groups, "interdigitated array")


def matched_mirror(name, kind, reference, outputs, fingers, length_um, finger_width_um,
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
    return Primitive(array, kind, body, groups, "matched mirror")


def cascode_stack(name, lower, upper, fingers, length_um, finger_width_um):
    """Two devices in series sharing the middle diffusion, finger by finger."""
    if lower.kind != upper.kind or lower.b != upper.b:
        raise ParameterError(f"cascode {upper.name} and {lower.name} differ in kind or body")
    if upper.s != lower.d:
        raise ParameterError(f"cascode {upper.name} source {upper.s} is not {lower.name} drain {lower.d}")
    check_fingers(lower.name, fingers)
    length, width = _sizes(length_um, finger_width_um)
    pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(fingers))
    strip = Strip(_with_dummies(pattern), {"A": lower, "B": upper})
    array = Array(name, lower.kind, length, width, [[strip]], lower.b)
    return Primitive(array, lower.kind, lower.b, [[lower.name], [upper.name]], "cascode stack")


def common_centroid_pair(name, kind, first, second, fingers, length_um, finger_width_um, body):
    """Two devices that share no source or drain, on separate strips in a 2 x 2 common centroid.

    fingers is one count for both devices, or a count for each by device
    name, so that a ratioed pair such as 8 over 16 can be drawn. Each device
    has two strips of half its fingers, which must be even so that every
    strip ends on its source.
    """
    length, width = _sizes(length_um, finger_width_um)
    counts = fingers if isinstance(fingers, dict) else {first.name: fingers, second.name: fingers}
    if set(counts) != {first.name, second.name}:
        raise ParameterError(f"finger counts name {sorted(counts)}, the pair is {first.name} and {second.name}")
    for device in (first, second):
        count = check_fingers(device.name, counts[device.name])
        if count % 4:
            raise ParameterError(
                f"device {device.name}: {count} fingers cannot be split into two strips of an even count each")
        if device.kind != kind or device.b != body:
            raise ParameterError(f"device {device.name} does not belong in a {kind}-type pair on {body}")
    a = Strip(_with_dummies("A" * (counts[first.name] // 2)), {"A": first})
    b = Strip(_with_dummies("A" * (counts[second.name] // 2)), {"A": second})
    rows = [[a, b], [b, a]]
    array = Array(name, kind, length, width, rows, body)
    return Primitive(array, kind, body, [[first.name, second.name]], "common-centroid pair")
