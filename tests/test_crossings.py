import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from arete import crossings  # noqa: E402
import crossings as crossing_study  # noqa: E402

CASES = ROOT / "tests" / "cases"
TECH = CASES / "crossings_tech.tech"


def tech_with(tmp_path, old, new):
    text = TECH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sky130A.tech"
    path.write_text(text.replace(old, new))
    return path


# crossing table

def test_every_crossing_lies_on_a_locked_corner_and_moves_it():
    limits = tomllib.loads((ROOT / "signoff" / "r2v.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    names = [item.name for item in crossings.CROSSINGS + crossings.WIRE_POINTS]
    assert len(names) == len(set(names))
    for crossing in crossings.CROSSINGS:
        corner = corners[crossing.corner]
        assert crossing.at
        assert any(corner[key] != value for key, value in crossing.at)
    for point in crossings.WIRE_POINTS:
        assert point.corner in corners and point.extreme in ("high", "low")


def test_crossings_are_those_asked_for():
    found = {(corners := crossings.CROSSINGS[index]).name: (corners.corner, dict(corners.at))
             for index in range(len(crossings.CROSSINGS))}
    assert found["ss_3v6_cold"] == ("ss_cold", {"vdd": 3.6})
    assert found["ff_3v0_hot"] == ("ff_hot", {"vdd": 3.0})
    assert found["fs_3v0_hot"] == ("fs_cold", {"temp": 125.0})
    assert found["ss_2v9_hot"] == ("ss_hot", {"vdd": 2.9})
    assert crossings.CROSSINGS[0].arguments() == ["--at", "vdd=3.6"]


# wire factors

def test_factors_of_the_stand_in_technology_file():
    high = crossings.wire_factors("high", TECH)
    assert high.resistance.statement == "contact m2c"
    assert high.resistance.ratio == pytest.approx(3.0)
    assert high.capacitance.statement == "defaultoverlap allm2 metal2 allm1 metal1"
    assert high.capacitance.ratio == pytest.approx(2.0)
    low = crossings.wire_factors("low", TECH)
    assert low.resistance.statement == "contact m3c"
    assert low.resistance.ratio == pytest.approx(0.1)
    assert low.capacitance.ratio == pytest.approx(0.6)
    # the sidewall, whose corner values come with another offset, and the deep n-well are left out
    assert not any("sidewall" in entry.statement or "dnwell" in entry.statement for entry in high.entries)


@pytest.mark.parametrize("extreme, old, new, statement, ratio", [
    # the deciding statement last among the resistances, then first
    ("high", None, None, "contact m2c", 3.0),
    ("high", " resist (nwell)/well 1200\n", " resist (nwell)/well 4000\n", "resist (nwell)/well", 4.0),
    ("low", None, None, "contact m3c", 0.1),
    ("low", " resist (nwell)/well 800\n", " resist (nwell)/well 50\n", "resist (nwell)/well", 0.05),
])
def test_the_extreme_ratio_wins_wherever_it_stands(tmp_path, extreme, old, new, statement, ratio):
    path = tech_with(tmp_path, old, new) if old else TECH
    found = crossings.wire_factors(extreme, path)
    assert found.resistance.statement == statement
    assert found.resistance.ratio == pytest.approx(ratio)


def test_routing_selection_takes_sheets_and_substrate_capacitance():
    high = crossings.wire_factors("high", TECH, selection="routing")
    assert high.resistance.ratio == pytest.approx(1.2)
    assert high.capacitance.statement == "defaultareacap allm1 metal1"
    assert high.capacitance.ratio == pytest.approx(1.3)
    assert len(high.entries) == 12


@pytest.mark.parametrize("old, new, message", [
    (" contact m3c 0.4\n", "", "no value for"),
    (" contact m2c 5\n", "", "no value for"),
    (" resist (allm3)/metal3 0.6\n", " resist (allm3)/metal3 0.6x\n", "cannot read"),
    (" contact pc,xpc 150\n", " contact pc,xpc 0\n", "nominal"),
])
def test_a_lost_or_garbled_statement_fails(tmp_path, old, new, message):
    with pytest.raises(crossings.CrossingError, match=message):
        path = tech_with(tmp_path, old, new)
        crossings.wire_factors("low", path)
        crossings.wire_factors("high", path)


def test_a_layer_missing_from_every_variant_fails(tmp_path):
    text = "\n".join(line for line in TECH.read_text().splitlines() if "contact mcon" not in line)
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match="no contact mcon"):
        crossings.wire_factors("high", path)


def test_a_technology_file_without_an_extract_section_fails(tmp_path):
    path = tmp_path / "sky130A.tech"
    path.write_text("tech\n format 35\nend\n")
    with pytest.raises(crossings.CrossingError, match="0 extract sections"):
        crossings.wire_factors("high", path)


def test_an_unknown_extreme_fails():
    with pytest.raises(crossings.CrossingError, match="neither high nor low"):
        crossings.wire_factors("typical", TECH)


def test_factors_of_the_kit():
    high = crossings.wire_factors("high")
    assert high.resistance.statement == "contact m2c"
    assert high.resistance.ratio == pytest.approx(15000 / 4500)
    assert high.capacitance.ratio == pytest.approx(313.0 / 133.86)
    low = crossings.wire_factors("low")
    assert low.resistance.ratio == pytest.approx(500 / 3410)
    assert low.capacitance.statement == "defaultoverlap allm2 metal2 allm1 metal1"


# netlist and deck

CELLS = """* r2v, extracted by Magic
.subckt r2v VDD VSS MCLK
X0 MCLK VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Rw0 VDD VDD__label1xn1 2.5
Rw1 MCLK MCLK__label2xn3 1.5k
Cw0 MCLK__label2xn3 VSS 1e-15
Cw1 MCLK VDD 2f
.ends r2v
"""


def test_wire_is_scaled_and_devices_stay():
    text, counts = crossings.scaled_wire(CELLS, 2.0, 0.5)
    assert counts == {"R": 2, "C": 2}
    lines = text.splitlines()
    assert lines[2] == "X0 MCLK VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5"
    assert lines[3] == "Rw0 VDD VDD__label1xn1 5.000000e+00"
    assert lines[4] == "Rw1 MCLK MCLK__label2xn3 3.000000e+03"
    assert lines[5] == "Cw0 MCLK__label2xn3 VSS 5.000000e-16"
    assert lines[6] == "Cw1 MCLK VDD 1.000000e-15"


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 VDD VDD__label1xn1 2.5\nRw1 MCLK MCLK__label2xn3 1.5k\n", "", "no wire resistor"),
    ("Cw0 MCLK__label2xn3 VSS 1e-15\nCw1 MCLK VDD 2f\n", "", "no wire capacitor"),
    ("Rw1 MCLK MCLK__label2xn3 1.5k", "Rw1 MCLK MCLK__label2xn3 1.5q", "not a number"),
    ("Cw1 MCLK VDD 2f", "Cw1 MCLK VDD", "cut short"),
    ("Cw1 MCLK VDD 2f", "C1 MCLK VDD 2f", "not a wire element"),
    ("Rw0 VDD VDD__label1xn1 2.5", "Rw0 VDD VDD__label1xn1 -2.5", "not a positive value"),
])
def test_a_netlist_that_cannot_be_scaled_fails(old, new, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.scaled_wire(CELLS.replace(old, new), 2.0, 0.5)


DECK = """* run at ss, 3 V, 125 C, res high, cap high
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.temp 125
.include cells.spice
xr2v VDD GND VBIAS MTJ ITH MCLK r2v
.end
"""


def test_deck_takes_the_other_extreme_and_the_scaled_cells():
    deck = crossings.wire_deck(DECK, "low", "/runs/cells__ss_hot_wire_low.spice")
    lines = deck.splitlines()
    assert lines[0] == "* run at ss, 3 V, 125 C, res low, cap low, wire low (study/crossings.py)"
    assert lines[1] == ".include /kit/combined/continuous/parameters_fet_ss.spice"
    assert lines[2] == ".include /kit/combined/continuous/parameters_res_low.spice"
    assert lines[3] == ".include /kit/combined/continuous/parameters_cap_low.spice"
    assert lines[4] == ".include /kit/combined/rescap/res_low__cap_low.spice"
    assert lines[5] == ".include /kit/combined/rescap/res_low__cap_low__lin.spice"
    assert lines[7] == ".include /runs/cells__ss_hot_wire_low.spice"


def test_typical_deck_takes_the_high_extreme():
    typical = (DECK.replace("res_high__cap_high", "res_typical__cap_typical").replace("res_high.spice", "res_nom.spice")
               .replace("cap_high.spice", "cap_nom.spice").replace(", res high, cap high", ""))
    deck = crossings.wire_deck(typical, "high", "/runs/cells.spice")
    assert deck.count("res_high__cap_high") == 2 and "parameters_res_high.spice" in deck
    assert deck.splitlines()[0] == "* run at ss, 3 V, 125 C, res high, cap high, wire high (study/crossings.py)"


@pytest.mark.parametrize("old, new, message", [
    (".include /kit/combined/continuous/parameters_cap_high.spice\n", "", "parameters_cap_"),
    (".include /kit/combined/rescap/res_high__cap_high__lin.spice\n", "", "rescap"),
    (".include cells.spice\n", "", "cells.spice exactly once"),
    (".include cells.spice\n", ".include cells.spice\n.include cells.spice\n", "cells.spice exactly once"),
    ("* run at ss, 3 V, 125 C, res high, cap high\n", "", "title"),
])
def test_a_deck_that_cannot_be_switched_fails(old, new, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.wire_deck(DECK.replace(old, new), "low", "/runs/cells.spice")


# judging and reading

@pytest.mark.parametrize("value, expected", [(125.0, "met"), (125.001, "missed"), (75.0, "met"), (74.999, "missed"),
                                             (float("nan"), "missed")])
def test_verdict_just_inside_and_just_past_each_limit(value, expected):
    assert crossings.verdict({"name": "window", "min": 75, "max": 125}, value) == expected


def test_figures_of_a_log():
    log = "vmtj_500_max_mv = 1.173513e+02\nedge_shift_ns = 0.5\n"
    assert crossings.figures_of_log(log, ["vmtj_500_max_mv", "edge_shift_ns"], "log") == {
        "vmtj_500_max_mv": pytest.approx(117.3513), "edge_shift_ns": 0.5}


@pytest.mark.parametrize("log, message", [
    ("edge_shift_ns = 0.5\n", "printed 0 times"),
    ("vmtj_500_max_mv = 117\nvmtj_500_max_mv = 118\nedge_shift_ns = 0.5\n", "printed 2 times"),
    ("vmtj_500_max_mv = 11x7\nedge_shift_ns = 0.5\n", "cannot read"),
    ("vmtj_500_max_mv = nan\nedge_shift_ns = 0.5\n", "not a finite number"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.figures_of_log(log, ["vmtj_500_max_mv", "edge_shift_ns"], "log")


def test_rows_of_a_bench_leave_out_rows_at_their_own_supply():
    config = crossings.load_config(CASES / "characterise_config.toml")
    assert [row["name"] for row in crossings.bench_rows(config, "read")] == ["high", "low", "delay"]
    with pytest.raises(crossings.CrossingError, match="no row"):
        crossings.bench_rows(config, "supply")


def test_nominal_figures_of_a_values_file():
    config = crossings.load_config(CASES / "characterise_config.toml")
    rows = crossings.bench_rows(config, "read")
    values = crossing_study.read_values(CASES / "characterise_values_nominal.csv")
    assert crossing_study.nominal_figures(values, rows, "read") == {"delay": 7.5}
    with pytest.raises(crossings.CrossingError, match="no value of delay"):
        crossing_study.nominal_figures([], rows, "read")


@pytest.mark.parametrize("name, message", [("characterise_values_garbled.csv", "cannot read the value"),
                                           ("characterise_values_cut.csv", "3 fields"),
                                           ("characterise_values_absent.csv", "missing")])
def test_a_garbled_or_missing_values_file_fails(name, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossing_study.read_values(CASES / name)


@pytest.mark.parametrize("hold, resistor, capacitor", [(None, "8.333333e+00", "2.338264e-15"),
                                                       ("R", "2.500000e+00", "2.338264e-15"),
                                                       ("C", "8.333333e+00", "1.000000e-15")])
def test_wire_decks_scale_a_copy_of_the_corner_cells(tmp_path, hold, resistor, capacitor):
    folder = tmp_path / "corners" / "spec" / "read" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    point = next(point for point in crossings.WIRE_POINTS if point.name == "ss_hot_wire_high")
    decks, factors = crossing_study.wire_decks({}, "read", [point], tmp_path / "corners", tmp_path / "cells",
                                               hold=hold)
    cells = tmp_path / "cells" / "read__ss_hot_wire_high.spice"
    assert f".include {cells}" in decks["ss_hot_wire_high"]
    lines = cells.read_text().splitlines()
    assert lines[3] == f"Rw0 VDD VDD__label1xn1 {resistor}"
    assert lines[5] == f"Cw0 MCLK__label2xn3 VSS {capacitor}"
    assert (folder / "cells.spice").read_text() == CELLS
    assert factors["high"].resistance.statement == "contact m2c"


def test_a_corner_without_its_deck_fails(tmp_path):
    point = next(point for point in crossings.WIRE_POINTS if point.name == "tt_wire_low")
    with pytest.raises(crossings.CrossingError, match="no run.sp and cells.spice"):
        crossing_study.wire_decks({}, "read", [point], tmp_path, tmp_path / "cells")
