import json
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from arete import magic, primitives, rules
from arete.devices import Device, ParameterError, kind_of_model
from arete.geometry import Cell
from arete.mos import DUMMY

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
RING_NAMES = {"n": "p tap", "p": "n tap"}
TAP_LAYERS = {"n": ("mvpsd", "mvpsc"), "p": ("mvnsd", "mvnsc")}
DEVICE_LAYERS = ("mvndiff", "mvpdiff", "mvnmos", "mvpmos", "poly")
METAL_LAYERS = ("metal1", "metal2", "metal3")


def makers(devices):
    m = devices
    return {
        "finger_row": lambda length, width: primitives.finger_row("row", m["M1"], 2, length, width),
        "interdigitated_array": lambda length, width: primitives.interdigitated_array(
            "array", "p", {"A": m["M1"], "B": m["M4"]}, {"A": 2, "B": 2}, length, width, "VDD"),
        "matched_mirror": lambda length, width: primitives.matched_mirror(
            "mirror", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2}, length, width, "VDD"),
        "cascode_stack": lambda length, width: primitives.cascode_stack(
            "stack", m["M1"], m["M2"], 2, length, width),
        "common_centroid_pair": lambda length, width: primitives.common_centroid_pair(
            "pair", "n", m["M3"], m["M6"], 4, length, width, "VSS"),
    }


MAKER_NAMES = ["finger_row", "interdigitated_array", "matched_mirror", "cascode_stack", "common_centroid_pair"]


def parse_subcircuit(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    assert lines[0][0] == ".subckt"
    assert lines[-1] == [".ends"]
    instances = {}
    for tokens in lines[1:-1]:
        name, drain, gate, source, body, model, *parameters = tokens
        assert name not in instances
        instances[name] = {
            "d": drain, "g": gate, "s": source, "b": body, "model": model,
            **{key: value for key, value in (parameter.split("=") for parameter in parameters)},
        }
    return lines[0][1], lines[0][2:], instances


def box(rect):
    return rect.x0, rect.y0, rect.x1, rect.y1


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def outline(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def raster(shapes, targets):
    """Compressed grid over every edge, with one free cell of margin around it."""
    xs = sorted({b[k] for b in shapes + targets for k in (0, 2)})
    ys = sorted({b[k] for b in shapes + targets for k in (1, 3)})
    xs = [xs[0] - 1] + xs + [xs[-1] + 1]
    ys = [ys[0] - 1] + ys + [ys[-1] + 1]
    filled = set()
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            cell = (xs[i], ys[j], xs[i + 1], ys[j + 1])
            if any(contains(shape, cell) for shape in shapes):
                filled.add((i, j))
    return xs, ys, filled


def cells_inside(xs, ys, target):
    return [(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
            if contains(target, (xs[i], ys[j], xs[i + 1], ys[j + 1]))]


def enclosed(walls, target):
    """True when no path from outside reaches the target without crossing a wall.

    The fill steps diagonally too, so walls that only touch at a corner leak.
    """
    xs, ys, filled = raster(walls, [target])
    reached = {(0, 0)}
    todo = [(0, 0)]
    while todo:
        i, j = todo.pop()
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                step = (i + di, j + dj)
                if (0 <= step[0] < len(xs) - 1 and 0 <= step[1] < len(ys) - 1
                        and step not in filled and step not in reached):
                    reached.add(step)
                    todo.append(step)
    return not reached.intersection(cells_inside(xs, ys, target))


def covered(shapes, target):
    xs, ys, filled = raster(shapes, [target])
    return all(cell in filled for cell in cells_inside(xs, ys, target))


def layer_boxes(cell, *layers):
    return [box(rect) for rect in cell.rects if rect.layer in layers]


def device_box(cell):
    return outline(layer_boxes(cell, *DEVICE_LAYERS))


# parameter limits

@pytest.mark.parametrize("maker", MAKER_NAMES)
def test_length_under_minimum_fails(devices, maker):
    with pytest.raises(ParameterError, match=r"\bL = 0\.495 um"):
        makers(devices)[maker](0.495, 1.0)


@pytest.mark.parametrize("maker", MAKER_NAMES)
def test_length_at_minimum_passes(devices, maker):
    built = makers(devices)[maker](0.5, 1.0)
    assert {device["l_um"] for device in built.cell.match["devices"]} == {0.5}


@pytest.mark.parametrize("maker", MAKER_NAMES)
def test_finger_width_under_minimum_fails(devices, maker):
    with pytest.raises(ParameterError, match=r"finger width = 0\.415 um"):
        makers(devices)[maker](0.5, 0.415)


@pytest.mark.parametrize("maker", MAKER_NAMES)
def test_finger_width_at_minimum_passes(devices, maker):
    built = makers(devices)[maker](0.5, 0.42)
    assert {device["finger_width_um"] for device in built.cell.match["devices"]} == {0.42}


def test_length_off_grid_fails_naming_length(devices):
    with pytest.raises(ParameterError, match=r"\bL\b"):
        primitives.finger_row("row", devices["M1"], 2, 0.5025, 1.0)


def test_finger_width_off_grid_fails_naming_finger_width(devices):
    with pytest.raises(ParameterError, match="finger width"):
        primitives.finger_row("row", devices["M1"], 2, 0.5, 1.0025)


def wide(devices, case, finger_width):
    m = devices
    if case == "finger_row":
        return primitives.finger_row("row", m["M1"], 10, 0.5, finger_width)
    if case == "single_finger":
        return primitives.finger_row("row", m["M1"], 1, 0.5, finger_width)
    if case == "interdigitated_array_two_rows":
        return primitives.interdigitated_array(
            "array", "n", {"A": m["M9"], "B": m["M10"]}, {"A": 4, "B": 4}, 0.5, finger_width, "VSS", rows=2)
    return primitives.common_centroid_pair("pair", "n", m["M3"], m["M6"], 4, 1.0, finger_width, "VSS")


@pytest.mark.parametrize("case, finger_width, total", [
    ("finger_row", 10.05, "100.5"), ("interdigitated_array_two_rows", 25.125, "100.5"),
    ("common_centroid_pair", 25.125, "100.5"), ("single_finger", 100.005, "100.005")])
def test_instance_over_100um_fails(devices, case, finger_width, total):
    with pytest.raises(ParameterError, match=rf"device M\d+: W = {re.escape(total)} um is over"):
        wide(devices, case, finger_width)


@pytest.mark.parametrize("case, finger_width", [
    ("finger_row", 10.0), ("interdigitated_array_two_rows", 25.0), ("common_centroid_pair", 25.0),
    ("single_finger", 100.0)])
def test_instance_of_100um_passes(devices, case, finger_width):
    built = wide(devices, case, finger_width)
    assert max(device["w_um"] for device in built.cell.match["devices"]) == pytest.approx(100.0)


def test_dummy_instances_stay_within_100um(devices):
    m = devices
    mirror = primitives.matched_mirror(
        "mirror", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2, "M2": 4, "M5": 4}, 0.5, 20.0, "VDD",
        cascode=[m["M2"], m["M5"]])
    _, _, instances = parse_subcircuit(mirror.subcircuit())
    for name, instance in instances.items():
        assert float(instance["W"]) <= 100.0, (name, instance["W"])


@pytest.mark.parametrize("build_zero", [
    lambda m: primitives.finger_row("row", m["M1"], 0, 0.5, 1.0),
    lambda m: primitives.cascode_stack("stack", m["M1"], m["M2"], 0, 0.5, 1.0),
    lambda m: primitives.common_centroid_pair("pair", "n", m["M3"], m["M6"], 0, 1.0, 1.0, "VSS"),
    lambda m: primitives.matched_mirror("mirror", "p", m["M1"], [m["M4"]], {"M1": 2}, 0.5, 1.0, "VDD"),
    lambda m: primitives.interdigitated_array(
        "array", "p", {"A": m["M1"], "B": m["M4"]}, {"A": 2, "B": 0}, 0.5, 1.0, "VDD"),
], ids=["finger_row", "cascode_stack", "common_centroid_pair", "matched_mirror", "interdigitated_array"])
def test_zero_fingers_fail(devices, build_zero):
    with pytest.raises(ParameterError, match=r"fingers = 0"):
        build_zero(devices)


def test_one_finger_passes(devices):
    row = primitives.finger_row("row", devices["M1"], 1, 0.5, 1.0)
    stack = primitives.cascode_stack("stack", devices["M1"], devices["M2"], 1, 0.5, 1.0)
    assert row.cell.match["devices"][0]["fingers"] == 1
    assert [device["fingers"] for device in stack.cell.match["devices"]] == [1, 1]


@pytest.mark.parametrize("kind", ["q", "N", "nokit", ""])
def test_unknown_kind_fails(kind):
    with pytest.raises(ParameterError, match=r"M1: unknown device kind"):
        Device("M1", kind, d="A", g="G", s="VSS", b="VSS")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_known_kind_passes(kind):
    assert Device("M1", kind, d="A", g="G", s="S", b="B").model == MODELS[kind]


def test_unknown_model_fails():
    with pytest.raises(ParameterError, match="nokit_nfet"):
        kind_of_model("nokit_nfet")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_kit_model_is_known(kind):
    assert kind_of_model(MODELS[kind]) == kind


# match record

def test_record_lists_every_device(build):
    record = build.primitive.cell.match
    assert {device["name"]: device["fingers"] for device in record["devices"]} == build.fingers
    assert len(record["devices"]) == len(build.fingers)
    for device in record["devices"]:
        assert device["kind"] == build.kind
        assert device["b"] == build.body
        assert device["finger_width_um"] == pytest.approx(build.finger_width)
        assert device["w_um"] == pytest.approx(device["fingers"] * build.finger_width)
        assert device["l_um"] == pytest.approx(build.length)


def test_record_ring_body_and_dummies(build):
    record = build.primitive.cell.match
    assert record["kind"] == build.kind
    assert record["ring"] == RING_NAMES[build.kind]
    assert record["body"] == build.body
    patterns = [pattern for row in record["rows"] for pattern in row["patterns"]]
    assert len(patterns) == build.strips
    assert record["dummies"] == 2 * build.strips
    for pattern in patterns:
        assert pattern[0] == pattern[-1] == DUMMY
        assert DUMMY not in pattern[1:-1]


def test_record_is_written_beside_the_subcircuit(builds, tmp_path):
    mirror = builds["matched_mirror_cascode"].primitive
    mirror.write(tmp_path)
    assert json.loads((tmp_path / "mirror_m1_m5.match.json").read_text()) == mirror.cell.match
    assert (tmp_path / "mirror_m1_m5.spice").read_text() == mirror.subcircuit()


# subcircuit

def test_subcircuit_has_one_line_per_device(build):
    primitive = build.primitive
    name, _, instances = parse_subcircuit(primitive.subcircuit())
    assert name == primitive.cell.name
    devices = {device["name"]: device for device in primitive.cell.match["devices"]}
    assert {key for key in instances if not key.startswith("XMD")} == {"X" + key for key in devices}
    for key, device in devices.items():
        instance = instances["X" + key]
        assert [instance[terminal] for terminal in "dgsb"] == [device[terminal] for terminal in "dgsb"]
        assert instance["model"] == MODELS[build.kind]
        assert float(instance["L"]) == pytest.approx(build.length)
        assert float(instance["W"]) == pytest.approx(build.fingers[key] * build.finger_width)
        assert int(instance["nf"]) == build.fingers[key]
        assert "m" not in instance


def test_subcircuit_dummies_are_shorted_to_the_row_ends(build):
    primitive = build.primitive
    _, _, instances = parse_subcircuit(primitive.subcircuit())
    dummies = {key: value for key, value in instances.items() if key.startswith("XMD")}
    assert all(re.fullmatch(r"XMD\d+", key) for key in dummies)

    expected = Counter()
    for row in primitive.cell.match["rows"]:
        for columns in row["columns"]:
            expected[columns[0]] += 1
            expected[columns[-1]] += 1

    found = Counter()
    for dummy in dummies.values():
        assert dummy["d"] == dummy["s"]
        assert dummy["g"] == dummy["b"] == build.body
        assert dummy["model"] == MODELS[build.kind]
        assert float(dummy["L"]) == pytest.approx(build.length)
        assert float(dummy["W"]) == pytest.approx(int(dummy["nf"]) * build.finger_width)
        found[dummy["d"]] += int(dummy["nf"])
    assert found == expected
    assert sum(found.values()) == primitive.cell.match["dummies"]


def test_dummy_gate_off_the_rail_fails(devices):
    mirror = primitives.matched_mirror("mirror", "p", devices["M1"], [devices["M4"]],
                                       {"M1": 2, "M4": 2}, 0.5, 1.0, "VDD")
    mirror.subcircuit()
    mirror.array.dummies[0] = dict(mirror.array.dummies[0], gate="PGATE")
    with pytest.raises(ParameterError, match="dummy gate is on PGATE"):
        mirror.subcircuit()


# ring

def test_ring_tap_is_closed(build):
    cell = build.primitive.cell
    tap, _ = TAP_LAYERS[build.kind]
    other_tap, other_contact = TAP_LAYERS["p" if build.kind == "n" else "n"]
    taps = layer_boxes(cell, tap)
    assert len(taps) >= 4
    assert not layer_boxes(cell, other_tap, other_contact)
    assert enclosed(taps, device_box(cell))


def test_ring_tap_sides_overlap_at_the_corners(build):
    cell = build.primitive.cell
    tap, _ = TAP_LAYERS[build.kind]
    taps = layer_boxes(cell, tap)
    x0, y0, x1, y1 = outline(taps)
    width = rules.TAP_WIDTH.value
    for corner in ((x0, y0), (x1 - width, y0), (x0, y1 - width), (x1 - width, y1 - width)):
        square = (corner[0], corner[1], corner[0] + width, corner[1] + width)
        assert sum(contains(side, square) for side in taps) >= 2, corner


def test_ring_is_contacted_on_every_side(build):
    cell = build.primitive.cell
    tap, contact = TAP_LAYERS[build.kind]
    taps = layer_boxes(cell, tap)
    x0, y0, x1, y1 = outline(taps)
    width = rules.TAP_WIDTH.value
    sides = {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }
    for layer in (contact, "viali"):
        strips = [shape for shape in layer_boxes(cell, layer) if any(contains(side, shape) for side in taps)]
        for name, side in sides.items():
            assert any(contains(side, shape) for shape in strips), (layer, name)


@pytest.mark.parametrize("layer", ["locali", "metal1"])
def test_ring_strap_is_closed(build, layer):
    cell = build.primitive.cell
    tap, _ = TAP_LAYERS[build.kind]
    taps = layer_boxes(cell, tap)
    bands = [shape for shape in layer_boxes(cell, layer) if any(contains(side, shape) for side in taps)]
    assert enclosed(bands, device_box(cell))


def test_nwell_covers_the_ring(build):
    cell = build.primitive.cell
    wells = layer_boxes(cell, "nwell")
    if build.kind == "n":
        assert not wells
        return
    tap, _ = TAP_LAYERS[build.kind]
    x0, y0, x1, y1 = outline(layer_boxes(cell, tap))
    grow = rules.NWELL_NTAP_ENCLOSURE.value
    assert covered(wells, (x0 - grow, y0 - grow, x1 + grow, y1 + grow))


def test_ring_with_a_gap_is_found_open(builds):
    cell = builds["finger_row_n"].primitive.cell
    taps = layer_boxes(cell, "mvpsd")
    bottom = min(taps, key=lambda shape: shape[1])
    x_mid = (bottom[0] + bottom[2]) // 2
    cut = [shape for shape in taps if shape != bottom]
    cut += [(bottom[0], bottom[1], x_mid, bottom[3]), (x_mid + 1, bottom[1], bottom[2], bottom[3])]
    assert enclosed(taps, device_box(cell))
    assert not enclosed(cut, device_box(cell))


# shapes and labels

def test_coordinates_are_integers(build):
    cell = build.primitive.cell
    for rect in cell.rects + [label.rect for label in cell.labels]:
        assert all(type(value) is int for value in box(rect)), rect


def test_every_port_has_a_label_on_metal(build):
    cell = build.primitive.cell
    _, ports, _ = parse_subcircuit(build.primitive.subcircuit())
    assert len(ports) == len(set(ports))
    labelled = {label.text for label in cell.labels if label.port}
    assert set(ports) <= labelled
    for label in cell.labels:
        assert label.rect.layer in METAL_LAYERS
        assert any(rect.layer == label.rect.layer and contains(box(rect), box(label.rect))
                   for rect in cell.rects), label.text


# magic script

def painted(text):
    lines = text.splitlines()
    shapes = Counter()
    for previous, line in zip(lines, lines[1:]):
        if line.startswith("paint "):
            words = previous.split()
            assert words[:2] == ["box", "values"]
            shapes[(line.split()[1], *map(int, words[2:]))] += 1
    return shapes


def test_script_paints_every_rectangle_once(builds, tmp_path):
    cell = builds["finger_row_n"].primitive.cell
    text = magic.script(cell, tmp_path / "mag", tmp_path / "gds")
    assert painted(text) == Counter((rect.layer, *box(rect)) for rect in cell.rects)


def test_script_knows_every_layer(builds):
    layers = {rect.layer for build in builds.values() for rect in build.primitive.cell.rects}
    assert layers <= set(magic.PAINT_ORDER)


def test_script_writes_mag_and_gds(builds, tmp_path):
    cell = builds["finger_row_n"].primitive.cell
    lines = magic.script(cell, tmp_path / "mag", tmp_path / "gds").splitlines()
    assert f"save {cell.name}" in lines
    assert f"gds write {tmp_path / 'gds' / cell.name}.gds" in lines


def test_script_labels_every_port(builds, tmp_path):
    primitive = builds["finger_row_n"].primitive
    cell = primitive.cell
    lines = magic.script(cell, tmp_path / "mag", tmp_path / "gds").splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("label ")]
    assert len(found) == len(cell.labels)
    for index, label in zip(found, cell.labels):
        rect = label.rect
        words = lines[index].split()
        assert lines[index - 1] == f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}"
        assert (words[1], words[-1]) == (label.text, rect.layer)
        assert lines[index + 1].startswith("port make")
    _, ports, _ = parse_subcircuit(primitive.subcircuit())
    assert set(ports) <= {lines[index].split()[1] for index in found}


def test_script_ends_with_quit(builds, tmp_path):
    cell = builds["finger_row_n"].primitive.cell
    lines = [line for line in magic.script(cell, tmp_path, tmp_path).splitlines() if line.strip()]
    assert lines[-1].split()[0] == "quit"


def test_script_refuses_a_label_that_is_not_a_net_name(tmp_path):
    cell = Cell("bus")
    cell.label("D[0]", cell.add("metal1", 0, 0, 10, 10))
    with pytest.raises(ValueError, match=r"D\[0\]"):
        magic.script(cell, tmp_path, tmp_path)


def fake_magic(monkeypatch, tmp_path, returncode, writes):
    def run(command, **options):
        name = Path(command[-1]).stem
        if writes:
            (tmp_path / "mag" / f"{name}.mag").write_text("magic\ntech sky130A\n")
            (tmp_path / "gds" / f"{name}.gds").write_bytes(b"\0")
        return subprocess.CompletedProcess(command, returncode)

    monkeypatch.setattr(magic, "rcfile", lambda: tmp_path / "sky130A.magicrc")
    monkeypatch.setattr(magic.subprocess, "run", run)


def test_build_fails_when_magic_fails(builds, monkeypatch, tmp_path):
    fake_magic(monkeypatch, tmp_path, 1, writes=True)
    with pytest.raises(RuntimeError, match="row_m3"):
        magic.build([builds["finger_row_n"].primitive.cell], tmp_path, jobs=1)


def test_build_fails_when_nothing_is_written(builds, monkeypatch, tmp_path):
    fake_magic(monkeypatch, tmp_path, 0, writes=False)
    with pytest.raises(RuntimeError, match="row_m3"):
        magic.build([builds["finger_row_n"].primitive.cell], tmp_path, jobs=1)


def test_build_fails_on_stale_views(builds, monkeypatch, tmp_path):
    for folder, suffix in (("mag", ".mag"), ("gds", ".gds")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"row_m3{suffix}").write_text("stale\n")
    fake_magic(monkeypatch, tmp_path, 0, writes=False)
    with pytest.raises(RuntimeError, match="row_m3"):
        magic.build([builds["finger_row_n"].primitive.cell], tmp_path, jobs=1)


def test_magic_writes_a_two_finger_row(devices, tmp_path):
    row = primitives.finger_row("row_two", devices["M3"], 2, 0.5, 1.0)
    written = magic.build([row.cell], tmp_path, jobs=1)
    mag = tmp_path / "mag" / "row_two.mag"
    gds = tmp_path / "gds" / "row_two.gds"
    assert [Path(path).resolve() for path in written] == [mag.resolve()]
    assert mag.is_file() and gds.is_file()
    assert gds.stat().st_size > 0
    assert "tech sky130A" in mag.read_text().splitlines()[:3]
    assert gds_structure_names(gds) == ["row_two"]


def gds_structure_names(path):
    """Names of the GDS structures, from the STRNAME records."""
    data = path.read_bytes()
    names = []
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        record = data[offset + 2:offset + 4]
        if length < 4:
            break
        if record == b"\x06\x06":
            names.append(data[offset + 4:offset + length].rstrip(b"\0").decode())
        offset += length
    return names


# device letters

def test_mirror_of_four_devices_draws_every_device():
    gate, supply = "PGATE", "VDD"
    devices = [Device(name, "p", drain, gate, supply, supply)
               for name, drain in (("M1A", "P1"), ("M1B", "P1"), ("M4A", "P4"), ("M4B", "P4"))]
    mirror = primitives.matched_mirror("mirror4", "p", devices[0], devices[1:],
                                       {device.name: 4 for device in devices}, 0.5, 1.0, supply)
    fingers = {device["name"]: device["fingers"] for device in mirror.cell.match["devices"]}
    assert fingers == {"M1A": 4, "M1B": 4, "M4A": 4, "M4B": 4}
    pattern = mirror.cell.match["rows"][0]["patterns"][0]
    assert pattern.startswith(DUMMY) and pattern.endswith(DUMMY)
    assert pattern.count(DUMMY) == 2


def test_array_device_named_like_a_dummy_fails(devices):
    with pytest.raises(ParameterError, match="marks a dummy"):
        primitives.interdigitated_array("array", "p", {"D": devices["M1"], "B": devices["M4"]},
                                        {"D": 2, "B": 2}, 0.5, 1.0, "VDD")
