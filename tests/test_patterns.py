import pytest

from arete import primitives
from arete.devices import ParameterError
from arete.mos import DUMMY, Strip, assign_columns, check_balance
from arete.primitives import centred_pattern, mirrored_strips


def check_drawable(strip, columns, gates, off_rail):
    """Every finger spans its own source and drain, and the end dummies are shorted to the end column."""
    tokens = strip.tokens()
    assert len(columns) == len(tokens) + 1
    assert len(gates) == len(tokens)
    real = [index for index, token in enumerate(tokens) if token != DUMMY]
    first, last = real[0], real[-1]

    for index in real:
        device = strip.devices[tokens[index]]
        left, right = columns[index], columns[index + 1]
        assert {left, right} == {device.s, device.d}, (strip.pattern, index)
        assert gates[index] == (device.name, device.g, left == device.s)

    for index in range(first):
        assert columns[index] == columns[index + 1] == columns[first]
        assert gates[index] == (DUMMY, off_rail, True)
    for index in range(last + 1, len(tokens)):
        assert columns[index] == columns[index + 1] == columns[last + 1]
        assert gates[index] == (DUMMY, off_rail, True)


def sides(pattern):
    half = len(pattern) // 2
    return pattern[:half], pattern[len(pattern) - half:]


# mirrors that share only the source

@pytest.mark.parametrize("first, second", [(2, 2), (4, 4), (2, 4), (4, 2)])
def test_mirror_pattern_is_balanced_and_drawable(devices, first, second):
    pair = {"A": devices["M1"], "B": devices["M4"]}
    pattern = centred_pattern({"A": first, "B": second}, pair)
    left, right = sides(pattern)
    assert (pattern.count("A"), pattern.count("B")) == (first, second)
    for letter in "AB":
        assert left.count(letter) == right.count(letter)

    strip = Strip(DUMMY + pattern + DUMMY, pair)
    columns, gates = assign_columns(strip, "VDD")
    check_drawable(strip, columns, gates, "VDD")


@pytest.mark.parametrize("first, second", [(4, 4), (2, 4), (4, 8)])
def test_mirror_ends_on_sources(devices, first, second):
    pair = {"A": devices["M1"], "B": devices["M4"]}
    pattern = centred_pattern({"A": first, "B": second}, pair)
    columns, _ = assign_columns(Strip(DUMMY + pattern + DUMMY, pair), "VDD")
    assert columns[1] == columns[-2] == "VDD"


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_finger_row_ends_on_sources(devices, fingers):
    strip = Strip(DUMMY + "A" * fingers + DUMMY, {"A": devices["M3"]})
    columns, gates = assign_columns(strip, "VSS")
    check_drawable(strip, columns, gates, "VSS")
    assert columns[0] == columns[1] == columns[-2] == columns[-1] == "MTJ"


def test_single_device_odd_count_takes_the_middle(devices):
    assert centred_pattern({"A": 3}, {"A": devices["M1"]}) == "AAA"


# cascode stacks

@pytest.mark.parametrize("pattern", ["DABD", "DABBAD", "DABBAABD"])
def test_cascode_pattern_is_drawable(devices, pattern):
    strip = Strip(pattern, {"A": devices["M1"], "B": devices["M2"]})
    columns, gates = assign_columns(strip, "VDD")
    check_drawable(strip, columns, gates, "VDD")


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_cascode_stack_pattern_is_drawable(devices, fingers):
    stack = primitives.cascode_stack("stack", devices["M1"], devices["M2"], fingers, 0.5, 1.0)
    row = stack.cell.match["rows"][0]
    strip = Strip(row["patterns"][0], {"A": devices["M1"], "B": devices["M2"]})
    columns, gates = assign_columns(strip, "VDD")
    check_drawable(strip, columns, gates, "VDD")
    assert row["columns"][0] == columns
    assert columns[1] == "VDD"


# balance check

def test_balance_accepts_a_centred_row():
    check_balance([list("DABBAD"), list("DBAABD")])


def test_balance_refuses_more_fingers_on_the_left():
    with pytest.raises(ParameterError, match=r"device A has 2 fingers left .* and 1 right"):
        check_balance([list("DAABAD")])


def test_balance_refuses_more_fingers_on_the_right():
    with pytest.raises(ParameterError, match=r"device A has 1 fingers left .* and 2 right"):
        check_balance([list("DABAAD")])


def test_balance_counts_over_all_rows():
    check_balance([list("DAABAD"), list("DABAAD")])
    with pytest.raises(ParameterError, match=r"device A has 4 fingers left .* and 2 right"):
        check_balance([list("DAABAD"), list("DAABAD")])


# devices that share no net

def test_unshared_pair_has_no_centred_pattern(devices):
    with pytest.raises(ParameterError, match=r"M3 .* M6"):
        centred_pattern({"A": 2, "B": 2}, {"A": devices["M3"], "B": devices["M6"]})


def test_unshared_neighbours_are_refused(devices):
    strip = Strip("DABD", {"A": devices["M3"], "B": devices["M6"]})
    with pytest.raises(ParameterError, match="share no source or drain net"):
        assign_columns(strip, "VSS")


@pytest.mark.parametrize("fingers", [4, 8])
def test_mirrored_strips_end_on_sources(devices, fingers):
    pair = {"A": devices["M3"], "B": devices["M6"]}
    strips = mirrored_strips(pair, {"A": fingers, "B": fingers})
    assert [set(strip.devices) for strip in strips] == [{"A"}, {"B"}, {"B"}, {"A"}]
    for strip in strips:
        (letter, device), = strip.devices.items()
        assert strip.pattern == DUMMY + letter * (fingers // 2) + DUMMY
        columns, gates = assign_columns(strip, "VSS")
        check_drawable(strip, columns, gates, "VSS")
        assert columns[1] == columns[-2] == device.s


@pytest.mark.parametrize("fingers", [2, 6])
def test_mirrored_strips_need_a_multiple_of_four(devices, fingers):
    pair = {"A": devices["M3"], "B": devices["M6"]}
    with pytest.raises(ParameterError, match=rf"M3: {fingers} fingers"):
        mirrored_strips(pair, {"A": fingers, "B": 4})


@pytest.mark.parametrize("fingers", [4, 8])
def test_common_centroid_pair_ends_on_sources(devices, fingers):
    pair = primitives.common_centroid_pair("pair", "n", devices["M3"], devices["M6"], fingers, 1.0, 1.0, "VSS")
    rows = pair.cell.match["rows"]
    ends = [[(columns[1], columns[-2]) for columns in row["columns"]] for row in rows]
    assert ends == [[("MTJ", "MTJ"), ("VBIAS", "VBIAS")], [("VBIAS", "VBIAS"), ("MTJ", "MTJ")]]
    for row in rows:
        for pattern in row["patterns"]:
            assert pattern == DUMMY + "A" * (fingers // 2) + DUMMY


@pytest.mark.parametrize("fingers", [2, 6])
def test_common_centroid_pair_needs_a_multiple_of_four(devices, fingers):
    with pytest.raises(ParameterError, match=rf"{fingers} fingers"):
        primitives.common_centroid_pair("pair", "n", devices["M3"], devices["M6"], fingers, 1.0, 1.0, "VSS")


@pytest.mark.parametrize("first, second", [(8, 16), (16, 8)])
def test_common_centroid_pair_of_unequal_counts(devices, first, second):
    pair = primitives.common_centroid_pair("pair", "n", devices["M3"], devices["M6"],
                                           {"M3": first, "M6": second}, 1.0, 1.0, "VSS")
    rows = pair.cell.match["rows"]
    assert [row["patterns"] for row in rows] == [
        [DUMMY + "A" * (first // 2) + DUMMY, DUMMY + "A" * (second // 2) + DUMMY],
        [DUMMY + "A" * (second // 2) + DUMMY, DUMMY + "A" * (first // 2) + DUMMY]]
    ends = [[(columns[1], columns[-2]) for columns in row["columns"]] for row in rows]
    assert ends == [[("MTJ", "MTJ"), ("VBIAS", "VBIAS")], [("VBIAS", "VBIAS"), ("MTJ", "MTJ")]]
    fingers = {device["name"]: device["fingers"] for device in pair.devices()}
    assert fingers == {"M3": first, "M6": second}

    # each device's strips sit at mirrored places about the centre of the pair
    spans = [row["x"] for row in pair.array.rows]
    centre = (spans[0][0][0] + spans[0][-1][1]) / 2
    for device, (top, bottom) in (("M3", (0, 1)), ("M6", (1, 0))):
        middle = ((spans[0][top][0] + spans[0][top][1]) + (spans[1][bottom][0] + spans[1][bottom][1])) / 4
        assert middle == pytest.approx(centre), device


@pytest.mark.parametrize("counts, message", [({"M3": 8, "M6": 6}, "M6: 6 fingers"),
                                             ({"M3": 6, "M6": 8}, "M3: 6 fingers"),
                                             ({"M3": 8}, "finger counts name"),
                                             ({"M3": 8, "M6": 8, "M9": 4}, "finger counts name")])
def test_common_centroid_pair_of_unequal_counts_needs_fours(devices, counts, message):
    with pytest.raises(ParameterError, match=message):
        primitives.common_centroid_pair("pair", "n", devices["M3"], devices["M6"], counts, 1.0, 1.0, "VSS")


# a pair whose devices are two instances each, two strips apiece in four rows: A1 B1, B2 A2, A2 B2, B1 A1

def instances(devices, name):
    from dataclasses import replace
    return tuple(replace(devices[name], name=name + letter) for letter in "AB")


@pytest.mark.parametrize("first, second", [(8, 16), (16, 8), (16, 16)])
def test_common_centroid_pair_of_instances(devices, first, second):
    m3, m6 = instances(devices, "M3"), instances(devices, "M6")
    counts = {"M3A": first, "M3B": first, "M6A": second, "M6B": second}
    pair = primitives.common_centroid_pair("pair", "n", m3, m6, counts, 1.0, 1.0, "VSS")
    rows = pair.cell.match["rows"]
    a, b = DUMMY + "A" * (first // 2) + DUMMY, DUMMY + "A" * (second // 2) + DUMMY
    assert [row["patterns"] for row in rows] == [[a, b], [b, a], [a, b], [b, a]]
    ends = [[(columns[1], columns[-2]) for columns in row["columns"]] for row in rows]
    assert ends == [[("MTJ", "MTJ"), ("VBIAS", "VBIAS")], [("VBIAS", "VBIAS"), ("MTJ", "MTJ")]] * 2
    assert {device["name"]: device["fingers"] for device in pair.devices()} == counts
    assert pair.cell.match["groups"] == [["M3A", "M3B", "M6A", "M6B"]]

    # every instance has one strip in an upper and one in a lower row, on opposite sides, so that the
    # centre of each instance, and of each device, is the centre of the pair
    spans = [row["x"] for row in pair.array.rows]
    assert len(spans) == 4
    places = {"M3A": ((0, 0), (3, 1)), "M6A": ((0, 1), (3, 0)), "M6B": ((1, 0), (2, 1)), "M3B": ((1, 1), (2, 0))}
    centre_x = (spans[0][0][0] + spans[0][-1][1]) / 2
    for name, ((row_1, side_1), (row_2, side_2)) in places.items():
        middle = (sum(spans[row_1][side_1]) + sum(spans[row_2][side_2])) / 4
        assert middle == pytest.approx(centre_x), name
        assert (row_1 + row_2) / 2 == pytest.approx(1.5), name
        strips = [rows[row_1]["patterns"][side_1], rows[row_2]["patterns"][side_2]]
        assert strips[0] == strips[1], name


@pytest.mark.parametrize("counts, message", [
    ({"M3A": 8, "M3B": 8, "M6A": 6, "M6B": 6}, "M6A: 6 fingers cannot be split into two strips"),
    ({"M3A": 10, "M3B": 10, "M6A": 8, "M6B": 8}, "M3A: 10 fingers cannot be split into two strips"),
    ({"M3A": 8, "M3B": 12, "M6A": 8, "M6B": 8}, "M3A and M3B of one device have 8 and 12"),
    ({"M3A": 12, "M3B": 8, "M6A": 8, "M6B": 8}, "M3A and M3B of one device have 12 and 8"),
    ({"M3A": 8, "M3B": 8, "M6A": 8}, "finger counts name"),
])
def test_common_centroid_pair_of_instances_that_cannot_be_drawn(devices, counts, message):
    with pytest.raises(ParameterError, match=message):
        primitives.common_centroid_pair("pair", "n", instances(devices, "M3"), instances(devices, "M6"), counts,
                                        1.0, 1.0, "VSS")


@pytest.mark.parametrize("order", ["one first", "two first"])
def test_common_centroid_pair_of_one_device_and_two_instances_fails(devices, order):
    sides = [devices["M3"], instances(devices, "M6")]
    if order == "two first":
        sides.reverse()
    with pytest.raises(ParameterError, match="each side must be one device, or both two instances"):
        primitives.common_centroid_pair("pair", "n", *sides, 8, 1.0, 1.0, "VSS")


def test_common_centroid_pair_of_one_instance_twice_fails(devices):
    m3 = instances(devices, "M3")
    with pytest.raises(ParameterError, match="named twice"):
        primitives.common_centroid_pair("pair", "n", m3, (m3[0], m3[0]), 8, 1.0, 1.0, "VSS")


# patterns that cannot be drawn

@pytest.mark.parametrize("first, second", [(1, 1), (3, 1), (1, 3)])
def test_two_odd_counts_cannot_be_balanced(devices, first, second):
    with pytest.raises(ParameterError, match=r"finger counts of M1, M4 are odd"):
        centred_pattern({"A": first, "B": second}, {"A": devices["M1"], "B": devices["M4"]})


def test_odd_middle_without_a_shared_net_fails(devices):
    with pytest.raises(ParameterError, match=r"M1 x 1, M4 x 2"):
        centred_pattern({"A": 1, "B": 2}, {"A": devices["M1"], "B": devices["M4"]})


@pytest.mark.parametrize("pattern, message", [
    ("ADA", "dummy may only stand at the ends"),
    ("DADAD", "dummy may only stand at the ends"),
    ("DDD", "has no device finger"),
    ("", "empty pattern"),
    ("DAZD", "unknown device 'Z'"),
])
def test_bad_pattern_fails(devices, pattern, message):
    with pytest.raises(ParameterError, match=message):
        assign_columns(Strip(pattern, {"A": devices["M1"]}), "VDD")


@pytest.mark.parametrize("pattern", ["A", "DAD", "DAAD", "AAD"])
def test_pattern_inside_the_limits_passes(devices, pattern):
    strip = Strip(pattern, {"A": devices["M1"]})
    columns, gates = assign_columns(strip, "VDD")
    check_drawable(strip, columns, gates, "VDD")
