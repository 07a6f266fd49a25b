import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import margins_edge  # noqa: E402
import ngspice_jobs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "margins_edge_cells.spice").read_text()
EXTRACTED = (CASES / "margins_edge_extracted.spice").read_text()
CANDIDATES = {candidate.name: candidate for candidate in margins_edge.CANDIDATES}

DECK = """* run at ff, 3.6 V, 125 C
.option seed=14
.temp 125
.param vdd=3.6
.include cells.spice
xr2v VDD GND VBIAS MTJ ITH MCLK r2v
Vdd VDD GND {vdd}
Vstate STATE GND pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1)
Ith VDD ITH 75u
Cload MCLK GND 600f m=1
.control
tran 0.2n 350n
print tp_rise2fall_ns
.endc
.param vdd=3.6
.end
"""


def device(text, subcircuit, name):
    found = [item for item in margins_edge.transistors(text, subcircuit) if item.name == name]
    assert len(found) == 1
    return found[0]


# cells file

def test_transistor_line_reads_back():
    line = "XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1"
    transistor = margins_edge.parse_transistor(line)
    assert transistor.kind == "p" and transistor.nodes == ["P7", "PGATE", "VDD", "VDD"]
    assert transistor.size("w") == 57 and transistor.line() == line


@pytest.mark.parametrize("line, message", [
    ("XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w57", "not KEY=VALUE"),
    ("XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=57", "not a thick-oxide"),
    ("Cwire N1 VSS 10f", "not a thick-oxide"),
])
def test_garbled_transistor_fails(line, message):
    with pytest.raises(margins_edge.DeckError, match=message):
        margins_edge.parse_transistor(line)


@pytest.mark.parametrize("value", ["x", "0", "-5", "nan"])
def test_garbled_size_fails(value):
    transistor = margins_edge.parse_transistor(f"XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={value}")
    with pytest.raises(margins_edge.DeckError):
        transistor.size("w")
    with pytest.raises(margins_edge.DeckError, match="no l="):
        transistor.size("l")


@pytest.mark.parametrize("text, message", [
    (CELLS.replace(".subckt r2v_buffer", ".subckt r2v_other"), "no subcircuit r2v_buffer"),
    (CELLS + CELLS[CELLS.index(".subckt r2v_buffer"):], "r2v_buffer is defined 2 times"),
    (CELLS.replace(".ends r2v_buffer", "* no end"), "has no .ends"),
])
def test_garbled_subcircuits_fail(text, message):
    with pytest.raises(margins_edge.DeckError, match=message):
        margins_edge.transistors(text, "r2v_buffer")


def test_wire_goes_into_the_subcircuit_of_its_net():
    text = margins_edge.with_wire(CELLS, {"n1": 32.646, "x3_n2": 28.856, "x2_p7": 47.334})
    lines = text.splitlines()
    start, end = margins_edge.subcircuit_span(lines, "r2v_buffer")
    assert "Cwire_x3_n2 N2 VSS 28.8560f" in lines[start:end]
    start, end = margins_edge.subcircuit_span(lines, "r2v")
    assert "Cwire_n1 N1 VSS 32.6460f" in lines[start:end]
    start, end = margins_edge.subcircuit_span(lines, "r2v_comparator")
    assert "Cwire_x2_p7 P7 VSS 47.3340f" in lines[start:end]


@pytest.mark.parametrize("wire, message", [
    ({"x9_absent": 10.0}, "no place"),
    ({"n1": 0.0}, "is 0.0 fF"),
    ({"n1": -1.0}, "is -1.0 fF"),
    ({"n1": math.nan}, "is nan fF"),
])
def test_garbled_wire_fails(wire, message):
    with pytest.raises(margins_edge.DeckError, match=message):
        margins_edge.with_wire(CELLS, wire)


def test_wire_on_a_net_that_is_not_there_fails():
    with pytest.raises(margins_edge.DeckError, match="has no net N2"):
        margins_edge.with_wire(CELLS.replace(" N2 ", " N2X "), {"x3_n2": 10.0})


def test_junctions_by_the_symbol_formula():
    # M7, 57 um in 8 fingers of 7.125 um: 4 drain and 5 source columns of 0.29 um
    found = margins_edge.junctions(57, 8)
    assert found["ad"] == pytest.approx(4 * 7.125 * 0.29)
    assert found["as"] == pytest.approx(5 * 7.125 * 0.29)
    assert found["pd"] == pytest.approx(2 * 4 * 7.415)
    assert found["ps"] == pytest.approx(2 * 5 * 7.415)
    text = margins_edge.with_junctions(CELLS)
    assert float(device(text, "r2v_comparator", "XM7").parameters["ad"]) == pytest.approx(8.265)
    assert len(margins_edge.transistors(text, "r2v_buffer")) == 9


def test_junctions_twice_or_on_nothing_fail():
    with pytest.raises(margins_edge.DeckError, match="already"):
        margins_edge.with_junctions(margins_edge.with_junctions(CELLS))
    with pytest.raises(margins_edge.DeckError, match="no transistor"):
        margins_edge.with_junctions("* empty\n.subckt r2v A\n.ends r2v\n")


def test_resized_changes_one_device():
    text = margins_edge.resized(CELLS, "r2v_comparator", "XM10", {"w": 10, "l": 1, "nf": 2})
    changed = device(text, "r2v_comparator", "XM10")
    assert (changed.size("w"), changed.size("l"), changed.size("nf")) == (10, 1, 2)
    assert device(text, "r2v_comparator", "XM16").size("l") == 0.5


@pytest.mark.parametrize("sizes, good", [
    ({"l": 0.5}, True), ({"l": 0.495}, False),
    ({"w": 0.42, "nf": 1}, True), ({"w": 0.415, "nf": 1}, False),
    ({"w": 100, "nf": 16}, True), ({"w": 100.5, "nf": 16}, False),
])
def test_device_rules_just_past_each_limit(sizes, good):
    if good:
        margins_edge.resized(CELLS, "r2v_comparator", "XM8", sizes)
    else:
        with pytest.raises(margins_edge.DeckError, match="breaks the device rules"):
            margins_edge.resized(CELLS, "r2v_comparator", "XM8", sizes)


@pytest.mark.parametrize("name, sizes, message", [
    ("XM99", {"w": 1}, "0 devices XM99"),
    ("XM8", {"ad": 1}, "not a size"),
    ("XM8", {"w": 0}, "w = 0"),
])
def test_garbled_resize_fails(name, sizes, message):
    with pytest.raises(margins_edge.DeckError, match=message):
        margins_edge.resized(CELLS, "r2v_comparator", name, sizes)


def test_added_device_under_a_name_in_use_fails():
    line = "XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 m=1"
    with pytest.raises(margins_edge.DeckError, match="has XM8 already"):
        margins_edge.with_lines(CELLS, "r2v_comparator", [line])


def test_every_candidate_applies_to_the_cells():
    for candidate in margins_edge.CANDIDATES:
        text = candidate.cells(CELLS)
        for subcircuit in ("r2v_comparator", "r2v_buffer"):
            assert margins_edge.transistors(text, subcircuit)


def test_scaled_comparator_repeats_m7_and_m8():
    three_quarters = margins_edge.scaled(0.75)
    assert three_quarters["scale"] == 0.75
    text = margins_edge.Candidate("e", "", three_quarters["sizes"], three_quarters["added"]).cells(CELLS)
    assert device(text, "r2v_comparator", "XM7").size("w") == 57
    assert device(text, "r2v_comparator", "XM31").size("w") == 28.5
    assert device(text, "r2v_comparator", "XM32").nodes[:3] == ["N1", "PCASC", "P7"]
    assert device(text, "r2v_comparator", "XM10").size("nf") == 3
    assert margins_edge.Candidate("e", "", **three_quarters).threshold_current == pytest.approx(112.5e-6)
    with pytest.raises(margins_edge.DeckError, match="no whole number"):
        margins_edge.scaled(0.6)


# read deck

def test_deck_edits():
    deck = margins_edge.with_cells(DECK, "cells/a.spice")
    assert ".include cells/a.spice" in deck and ".include cells.spice" not in deck
    deck = margins_edge.with_threshold_current(deck, 112.5e-6)
    assert "Ith VDD ITH 112.5u" in deck
    deck = margins_edge.with_waveforms(deck)
    assert deck.index("wrdata edge.txt v(xr2v.n1)") < deck.index(".endc") < deck.index(".param vdd=3.6\n.end")
    assert ".control\nsave all @m.xr2v.x2.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]\ntran" in deck


@pytest.mark.parametrize("deck, edit, message", [
    (DECK.replace(".include cells.spice", "* none"), lambda text: margins_edge.with_cells(text, "x"), "0 lines"),
    (DECK + ".include cells.spice\n", lambda text: margins_edge.with_cells(text, "x"), "2 lines"),
    (DECK.replace("Ith VDD ITH 75u", "Ith ITH 75u"),
     lambda text: margins_edge.with_threshold_current(text, 75e-6), "0 I_th"),
    (DECK, lambda text: margins_edge.with_threshold_current(text, 0.0), "I_th of 0.0"),
    (DECK.replace(".control", "* no control"), margins_edge.with_waveforms, "0 .control"),
    (DECK.replace(".endc", ".endc\n.endc"), margins_edge.with_waveforms, "2 .endc"),
    (DECK.replace(".include cells.spice", "* none"), lambda text: margins_edge.threshold_deck(text, 3.6),
     "no cells include"),
    (DECK.replace("Vstate STATE GND pwl", "Vstate STATE GND dc 0 *"),
     lambda text: margins_edge.operating_deck(text, CELLS, 1, [3.0, 2.0]), "0 STATE"),
])
def test_garbled_deck_fails(deck, edit, message):
    with pytest.raises(margins_edge.DeckError, match=message):
        edit(deck)


def test_threshold_deck_sweeps_the_buffer_alone():
    deck = margins_edge.threshold_deck(DECK, 3.6)
    assert "xprobe VDD GND PROBE PROBE_OUT r2v_buffer" in deck and "xr2v " not in deck
    assert "meas dc threshold when v(xprobe.n2)=1.8" in deck and ".temp 125" in deck
    assert deck.rstrip().endswith(".end")


def test_operating_deck_holds_state_and_levels():
    deck = margins_edge.operating_deck(DECK, CELLS, 1, [3.35, 2.0])
    assert "Vstate STATE GND dc 1" in deck and "pwl" not in deck and "tran" not in deck
    assert "alter v.xr2v.vhold dc = 3.35" in deck and "alter v.xr2v.vhold dc = 2" in deck
    assert "@m.xr2v.x2.xm8.msky130_fd_pr__pfet_g5v0d10v5[cdd]" in deck
    assert "@m.xr2v.x3.xm11.msky130_fd_pr__pfet_g5v0d10v5[cgg]" in deck
    assert "xmd3" not in deck
    assert "Vhold N1 VSS dc 0" in margins_edge.held_cells(CELLS)


def test_capacitance_terms_by_terminal():
    terms = margins_edge.capacitance_terms(CELLS, "N1")
    assert set(terms) == {"XM8", "XM9", "XM11", "XM12"}
    assert "[capbd]" in terms["XM8"] and "[cgg]" in terms["XM11"]
    terms = margins_edge.capacitance_terms(CELLS, "P7")
    assert set(terms) == {"XM7", "XM8"} and "[css]" in terms["XM8"]
    with pytest.raises(margins_edge.DeckError, match="no transistor on N5"):
        margins_edge.capacitance_terms(CELLS, "N5")


# extracted netlist

def test_flat_nets():
    assert margins_edge.flat_net(CELLS, "r2v_comparator", "P7") == "x2_p7"
    assert margins_edge.flat_net(CELLS, "r2v_comparator", "PCASC") == "pcasc"
    assert margins_edge.flat_net(CELLS, "r2v_buffer", "N1") == "n1"
    assert margins_edge.flat_net(CELLS, "r2v_buffer", "N2") == "x3_n2"
    with pytest.raises(margins_edge.DeckError, match="does not place"):
        margins_edge.flat_net(CELLS.replace("x3 VDD VSS N1 MCLK r2v_buffer", "x4 VDD VSS N1 MCLK r2v_buffer"),
                              "r2v_buffer", "N1")


def test_candidate_on_the_extracted_netlist():
    text = margins_edge.extracted_cells(EXTRACTED, CELLS, CANDIDATES["g2"])
    lines = text.splitlines()
    first = margins_edge.parse_transistor(next(line for line in lines if line.startswith("X18 ")))
    assert first.size("w") == pytest.approx(5.0) and first.size("ad") == pytest.approx(0.725)
    assert first.size("pd") == pytest.approx(5.29)
    for name in ("X24", "X36"):
        finger = margins_edge.parse_transistor(next(line for line in lines if line.startswith(name + " ")))
        assert finger.size("w") == pytest.approx(7.125 * 0.75) and finger.size("ad") == pytest.approx(1.03313 * 0.75)
    dummy = next(line for line in lines if line.startswith("X90 "))
    assert "w=7.125" in dummy
    added = [line for line in lines if line.startswith("XM3")]
    assert added[0].split()[1:5] == ["VSS", "pcasc__label7xt47", "n1__label11xt11", "VDD"]
    assert added[1].split()[1:5] == ["VDD", "ITH", "n1__label11xt11", "VSS"]
    assert lines.index(added[1]) + 1 == lines.index(".ends r2v")


def test_finger_at_the_end_of_a_row_keeps_its_zero_junction():
    text = EXTRACTED.replace("ad=1.03313 pd=7.415 as=1.03313 ps=7.415 w=7.125 l=0.5\nX36",
                             "ad=1.03313 pd=7.415 as=0 ps=0 w=7.125 l=0.5\nX36")
    lines = margins_edge.extracted_cells(text, CELLS, CANDIDATES["d1"]).splitlines()
    finger = margins_edge.parse_transistor(next(line for line in lines if line.startswith("X24 ")))
    assert finger.parameters["as"] == "0" and finger.parameters["ps"] == "0"
    assert finger.junction("ad") == pytest.approx(1.03313 * 0.75)
    assert finger.junction("pd") == pytest.approx(7.415 - 7.125 * 0.25)
    with pytest.raises(margins_edge.DeckError, match="ad=x"):
        margins_edge.extracted_cells(text.replace("ad=1.03313", "ad=x"), CELLS, CANDIDATES["d1"])


def test_candidate_without_fingers_in_the_extracted_netlist_fails():
    with pytest.raises(margins_edge.DeckError, match="no finger of XM10"):
        margins_edge.extracted_cells(EXTRACTED, CELLS, CANDIDATES["b1"])


def test_added_device_on_a_net_that_is_not_extracted_fails():
    with pytest.raises(margins_edge.DeckError, match="no net pcasc"):
        margins_edge.extracted_cells(EXTRACTED.replace("pcasc", "pcas"), CELLS, CANDIDATES["f1"])


def test_wire_sets_by_hand(tmp_path):
    # n1: 10 fF to VSS and 5 fF to P7; x3_n2: 7 + 2; x2_p7: 5 + 13
    path = tmp_path / "r2v.spice"
    path.write_text(EXTRACTED)
    wires = margins_edge.wire_sets(path)
    assert wires["extracted"] == pytest.approx({"n1": 15.0, "x3_n2": 9.0, "x3_n3": 2.0, "x3_n4": 9.0, "mtj": 20.0})
    assert wires["budget"] == pytest.approx({"n1": 15.0, "x3_n2": 15.0, "x3_n3": 15.0, "x3_n4": 15.0, "mtj": 20.0})
    assert wires["with_p7"]["x2_p7"] == pytest.approx(18.0)


def test_wire_of_a_missing_net_or_file_fails(tmp_path):
    path = tmp_path / "r2v.spice"
    path.write_text(EXTRACTED.replace("MTJ__label19xt9", "VBIAS"))
    with pytest.raises(margins_edge.parasitics.ParasiticError, match="net mtj"):
        margins_edge.wire_sets(path)
    with pytest.raises(margins_edge.parasitics.ParasiticError, match="no such file"):
        margins_edge.wire_sets(tmp_path / "absent.spice")


# waveforms

TOGGLE_TIMES = [50e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9]


NAMES = ("n1", "n2", "state", "vdd", "p7", "n9", "n15", "copy")


def waveforms(fall=(4e-9, 4e-9, 4e-9), rise=(3e-9, 3e-9, 3e-9), high=3.4, low=0.4, step=0.05e-9):
    """STATE toggling in 1 ns edges, N1 ramping linearly from each rest after its toggle over the given times
    to the other rest, N2 its inverse with a gain of 20 about 1.9 V, P7 following N1 0.5 V above it, and the
    current of M7 (negative, as ngspice gives it) stepping between 50 and 100 uA with a 1 ns time constant."""
    times, columns = [], {name: [] for name in NAMES}
    count = round(350e-9 / step)
    falls, rises = list(fall), list(rise)
    edges = []
    for index, moment in enumerate(TOGGLE_TIMES):
        duration = (falls if index % 2 == 0 else rises)[index // 2]
        edges.append((moment, index % 2 == 0, duration))
    for index in range(count + 1):
        now = index * step
        state = 0.0
        n1 = high
        for moment, rising, duration in edges:
            if now >= moment - 0.5e-9:
                part = (now - moment + 0.5e-9) / 1e-9
                state = min(1.0, part) if rising else max(0.0, 1 - part)
            if now >= moment:
                start, end = (high, low) if rising else (low, high)
                n1 = start + (end - start) * min(1.0, (now - moment) / duration)
        times.append(now)
        columns["n1"].append(n1)
        columns["n2"].append(min(3.6, max(0.0, 1.8 - 20 * (n1 - 1.9))))
        columns["state"].append(state)
        columns["vdd"].append(3.6)
        columns["p7"].append(n1 + 0.5)
        columns["n9"].append(1.0)
        columns["n15"].append(0.995)
        copy = 100e-6
        for moment, rising, _ in edges:
            if now >= moment:
                target = 50e-6 if rising else 100e-6
                copy = target + (copy - target) * math.exp(-(now - moment) / 1e-9)
        columns["copy"].append(-copy)
    return times, columns


def write_waveforms(path, times, columns):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in [moment] + [columns[name][index] for name in NAMES])
                              for index, moment in enumerate(times)) + "\n")


def test_toggles_rests_and_stage_levels():
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    assert [moment for moment, _ in toggles] == pytest.approx(TOGGLE_TIMES, abs=1e-12)
    high, low = margins_edge.rest_levels(times, columns["n1"], toggles)
    assert high == pytest.approx([3.4] * 3) and low == pytest.approx([0.4] * 3)
    levels = margins_edge.stage_levels(times, columns["n1"], columns["n2"], 3.6, toggles)
    assert min(levels) == pytest.approx(1.9, abs=0.01) and max(levels) == pytest.approx(1.9, abs=0.01)


def test_wrong_toggles_fail():
    times, columns = waveforms()
    state = [value if moment < 290e-9 else 1.0 for moment, value in zip(times, columns["state"])]
    with pytest.raises(margins_edge.MeasurementError, match="5 R_mtj toggles"):
        margins_edge.toggles_of(times, state)
    with pytest.raises(margins_edge.MeasurementError, match="toggle 1 runs the wrong way"):
        margins_edge.toggles_of(times, [1 - value for value in columns["state"]])


def test_stage_that_never_switches_fails():
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    with pytest.raises(margins_edge.MeasurementError, match="N2 does not cross"):
        margins_edge.stage_levels(times, columns["n1"], [0.0] * len(times), 3.6, toggles)


@pytest.mark.parametrize("fall", [(4e-9, 5e-9, 4.5e-9), (5e-9, 4e-9, 4.5e-9)])
def test_slowest_slew_in_both_orders(fall):
    times, columns = waveforms(fall=fall)
    toggles = margins_edge.toggles_of(times, columns["state"])
    found = margins_edge.slew_times(times, columns["n1"], {"p7": columns["p7"]}, toggles, 1.9)
    # a linear ramp of 3 V over 5 ns leaves its rest by 50 mV at 0.0833 ns and reaches 1.9 V at 2.5 ns
    assert found["fall"][0] == pytest.approx(5e-9 * (1.5 - 0.05) / 3.0, abs=0.06e-9)
    assert found["rise"][0] == pytest.approx(3e-9 * (1.5 - 0.05) / 3.0, abs=0.06e-9)
    rest, crossing = found["fall"][1]["p7"]
    assert rest == pytest.approx(3.9) and crossing == pytest.approx(2.4, abs=0.01)


def test_rest_within_the_departure_of_the_threshold_fails():
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    with pytest.raises(margins_edge.MeasurementError, match="within 0.05 V"):
        margins_edge.slew_times(times, columns["n1"], {}, toggles, 3.36)


def test_threshold_outside_the_swing_fails():
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    with pytest.raises(margins_edge.MeasurementError, match="does not reach"):
        margins_edge.slew_times(times, columns["n1"], {}, toggles, 0.3)


def test_copy_settling_by_hand():
    # a step with a 1 ns time constant reaches 90 % after ln(10) ns
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    found = margins_edge.copy_settling(times, [abs(value) for value in columns["copy"]], toggles)
    assert found["up"] == pytest.approx(math.log(10) * 1e-9, abs=0.06e-9)
    assert found["down"] == pytest.approx(math.log(10) * 1e-9, abs=0.06e-9)


@pytest.mark.parametrize("delays", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_slowest_copy_settling_in_both_orders(delays):
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    current = []
    for now in times:
        value = 100e-6
        for index, (moment, direction) in enumerate(toggles):
            if now >= moment:
                late = delays[0] if index == 1 else delays[1] if index == 3 else 0.5e-9
                value = (50e-6 if direction > 0 else 100e-6) if now >= moment + late else value
        current.append(value)
    found = margins_edge.copy_settling(times, current, toggles)
    assert found["up"] == pytest.approx(3e-9, abs=0.06e-9)
    assert found["down"] == pytest.approx(0.5e-9, abs=0.06e-9)


def test_copy_that_does_not_follow_fails():
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    with pytest.raises(margins_edge.MeasurementError, match="moves by 0.000 uA"):
        margins_edge.copy_settling(times, [75e-6] * len(times), toggles)
    with pytest.raises(margins_edge.MeasurementError, match="moves by"):
        margins_edge.copy_settling(times, [-abs(value) for value in columns["copy"]], toggles)


def test_copy_settling_takes_the_extreme_of_the_state():
    # after the rise to 100 uA the copy drops back to 75 uA, as when M7 falls into triode at the high rest
    times, columns = waveforms()
    toggles = margins_edge.toggles_of(times, columns["state"])
    current = [abs(value) - (25e-6 if any(moment + 10e-9 <= now < moment + 49e-9 for moment, direction in toggles
                                             if direction < 0) else 0.0)
               for now, value in zip(times, columns["copy"])]
    found = margins_edge.copy_settling(times, current, toggles)
    assert found["up"] == pytest.approx(math.log(10) * 1e-9, abs=0.06e-9)


def test_edge_figures_from_a_file(tmp_path):
    times, columns = waveforms(high=3.3, low=0.35)
    write_waveforms(tmp_path / "edge.txt", times, columns)
    found = margins_edge.edge_figures(tmp_path / "edge.txt", threshold=1.9)
    assert found["n1_high"] == pytest.approx(3.3) and found["n1_low"] == pytest.approx(0.35)
    assert found["m7_headroom"] == pytest.approx(3.6 - 2.4, abs=0.01)
    assert found["p7_fall"] == pytest.approx(-1.4, abs=0.01) and found["n9_rise"] == pytest.approx(0.0)
    assert found["n15"] == pytest.approx(0.995) and found["copy_up_ns"] == pytest.approx(2.30, abs=0.06)
    assert "slew_fall_ns" not in margins_edge.edge_figures(tmp_path / "edge.txt")


@pytest.mark.parametrize("garble", ["columns", "nan", "empty"])
def test_garbled_waveform_file_fails(tmp_path, garble):
    times, columns = waveforms()
    path = tmp_path / "edge.txt"
    write_waveforms(path, times, columns)
    lines = path.read_text().splitlines()
    if garble == "columns":
        lines[10] = " ".join(lines[10].split()[:-1])
        error = ngspice_jobs.SimulationError
    elif garble == "nan":
        lines[10] = " ".join(lines[10].split()[:1] + ["nan"] + lines[10].split()[2:])
        error = margins_edge.MeasurementError
    else:
        lines = []
        error = ngspice_jobs.SimulationError
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(error):
        margins_edge.edge_figures(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(OSError):
        margins_edge.edge_figures(tmp_path / "edge.txt")


# figures over runs

@pytest.mark.parametrize("first, second", [(10.2, 9.8), (9.8, 10.2)])
def test_worst_in_both_orders(first, second):
    runs = {"a": {"delay": first}, "b": {"delay": second}}
    assert margins_edge.worst(runs, "delay") == ("a" if first > second else "b", 10.2)
    assert margins_edge.worst(runs, "delay", greatest=False) == ("b" if first > second else "a", 9.8)


def test_worst_of_nothing_fails():
    with pytest.raises(margins_edge.MeasurementError, match="no run"):
        margins_edge.worst({}, "delay")


@pytest.mark.parametrize("value, count", [(10.001, 1), (10.0, 0), (9.999, 0)])
def test_count_just_past_the_limit(value, count):
    assert margins_edge.past({"a": {"delay": value}, "b": {"delay": 5.0}}, "delay", 10.0) == count


def test_centre_by_hand():
    # swing 0.34 to 3.40 V, middle 1.87 V: a threshold of 2.009 V lies 4.5 % of the swing above it
    assert margins_edge.centre(3.40, 0.34, 2.009) == pytest.approx(4.54, abs=0.01)
    with pytest.raises(margins_edge.MeasurementError, match="swing"):
        margins_edge.centre(0.34, 3.40, 2.0)


def test_spec_limit_is_the_specifications():
    assert margins_edge.spec_limit("read.tp_rise2fall_ns") == 10
    assert margins_edge.spec_limit("read.power_mw") == 2.5


def test_spec_limit_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "read.x"\nmax = 1\n[[spec]]\nfigure = "read.x"\nmax = 2\n')
    with pytest.raises(margins_edge.DeckError, match="2 bounds"):
        margins_edge.spec_limit("read.x", path)
    with pytest.raises(margins_edge.DeckError, match="0 bounds"):
        margins_edge.spec_limit("read.y", path)
    path.write_text("[[spec]\n")
    with pytest.raises(margins_edge.DeckError, match="cannot read"):
        margins_edge.spec_limit("read.x", path)


# calculation

def test_levels_from_rest_to_threshold():
    # 50 mV off a rest of 3.35 V, then 1.3 V to the threshold in three steps
    expected = [3.3, 3.3 - 1.3 / 3, 2.0 + 1.3 / 3, 2.0]
    assert margins_edge.calculation_levels(3.35, 2.0, count=4) == pytest.approx(expected)
    levels = margins_edge.calculation_levels(0.4, 2.0, count=5)
    assert levels[0] == pytest.approx(0.45) and levels[-1] == pytest.approx(2.0)
    with pytest.raises(margins_edge.MeasurementError, match="within"):
        margins_edge.calculation_levels(2.04, 2.0)
    with pytest.raises(margins_edge.MeasurementError, match="fewer than two"):
        margins_edge.calculation_levels(3.0, 2.0, count=1)


def calculation_inputs(copy=50e-6, sink=75e-6):
    levels = [3.0, 2.5, 2.0]
    capacitances = {"n1": [30e-15, 40e-15, 50e-15], "p7": [70e-15] * 3, "n9": [8e-15] * 3}
    return levels, capacitances, {"p7": -0.5, "n9": -0.05}, [copy] * 3, [sink] * 3


def test_slew_by_hand():
    # (40 + 30) fF over 1 V, 70 fF over 0.5 V and 8 fF over 0.05 V, 105.4 fC at 25 uA
    levels, capacitances, swings, copies, sinks = calculation_inputs()
    found = margins_edge.slew_calculation(levels, capacitances, swings, copies, sinks, 30e-15)
    assert found["c_n1_ff"] == pytest.approx(70.0) and found["i_ua"] == pytest.approx(25.0)
    assert found["t_ns"] == pytest.approx(105.4e-15 / 25e-6 * 1e9)


@pytest.mark.parametrize("copy, sink", [(75e-6, 75e-6), (80e-6, 75e-6)])
def test_slew_current_that_does_not_drive_n1_fails(copy, sink):
    levels, capacitances, swings, copies, sinks = calculation_inputs(copy, sink)
    with pytest.raises(margins_edge.MeasurementError, match="does not drive"):
        margins_edge.slew_calculation(levels, capacitances, swings, copies, sinks, 30e-15)


def test_garbled_calculation_inputs_fail():
    levels, capacitances, swings, copies, sinks = calculation_inputs()
    with pytest.raises(margins_edge.MeasurementError, match="differ in number"):
        margins_edge.slew_calculation(levels, capacitances, swings, copies[:2], sinks, 30e-15)
    with pytest.raises(margins_edge.MeasurementError, match="not of P7 and N9"):
        margins_edge.slew_calculation(levels, capacitances, {"p7": -0.5}, copies, sinks, 30e-15)
    capacitances["p7"][1] = 0.0
    with pytest.raises(margins_edge.MeasurementError, match="on p7 is not positive"):
        margins_edge.slew_calculation(levels, capacitances, swings, copies, sinks, 30e-15)


# area

def test_row_area_by_hand():
    # M8: 10 fingers of pitch 0.79 um, 7.125 + 0.9 um high
    assert margins_edge.row_area(57, 0.5, 8) == pytest.approx(10 * 0.79 * 8.025)


def test_area_of_the_chosen_candidate_by_hand():
    # M31 in 3 fingers of 8.025 um, M32 in 3 of 1.9 um, M11 from 3 to 4 fingers of 3.4 um, M8 from 10 to 8 fingers
    expected = 0.79 * (3 * 8.025 + 3 * 1.9 + (4 - 3) * 3.4 + (8 - 10) * 8.025)
    assert margins_edge.area_change(CELLS, CANDIDATES["g2"].cells(CELLS)) == pytest.approx(expected)
    assert margins_edge.area_change(CELLS, CANDIDATES["a"].cells(CELLS)) == 0.0


# runs

def test_decks_that_are_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(margins_edge, "OUTPUT", tmp_path)
    with pytest.raises(ngspice_jobs.SimulationError, match="run with --decks first"):
        margins_edge.deck_folders()


@pytest.mark.parametrize("code, last, good", [
    (0, "Not a sign-off. Schematic of r2v", True),
    (1, "Not a sign-off. Schematic of r2v", True),
    (2, "Not a sign-off. Schematic of r2v", False),
    (1, "SIGNOFF ERROR", False),
])
def test_signoff_decks_judge_the_exit(tmp_path, monkeypatch, code, last, good):
    monkeypatch.setattr(margins_edge, "OUTPUT", tmp_path)
    monkeypatch.setattr(margins_edge.subprocess, "run",
                        lambda *args, **options: subprocess.CompletedProcess(args, code, f"row x\n{last}\n", ""))
    if good:
        margins_edge.signoff_decks(2)
    else:
        with pytest.raises(ngspice_jobs.SimulationError, match=f"exited with {code}"):
            margins_edge.signoff_decks(2)


def bench_log(**figures):
    values = {name: 1.0 for name in margins_edge.FIGURES}
    values.update(figures)
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


def test_measure_lists_a_run_without_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(margins_edge, "OUTPUT", tmp_path)
    times, columns = waveforms()
    for deck in ("tt", "ss_hot_sample_1"):
        (tmp_path / "runs" / "a" / "extracted" / deck).mkdir(parents=True)
        write_waveforms(tmp_path / "runs" / "a" / "extracted" / deck / "edge.txt", times, columns)
    logs = {"a/extracted/tt": bench_log(tp_rise2fall_ns=7.5), "a/extracted/threshold_tt": "threshold = 1.9\n",
            "a/extracted/ss_hot_sample_1": bench_log().replace("power_mw", "power")}
    results, problems = margins_edge.measure(logs)
    assert results[("a", "extracted", "tt")]["tp_rise2fall_ns"] == 7.5
    assert results[("a", "extracted", "tt")]["threshold"] == 1.9
    assert ("a", "extracted", "ss_hot_sample_1") not in results
    assert len(problems) == 1 and "missing power_mw" in problems[0]


def extracted_runs(folder, names, log=True):
    for name in names:
        (folder / name).mkdir(parents=True)
        (folder / name / "run.sp").write_text(DECK)
        (folder / name / "cells.spice").write_text(EXTRACTED)
        if log:
            (folder / name / "run.log").write_text(bench_log(tp_rise2fall_ns=11.4 if "sample" in name else 9.9))


def test_confirmation_beside_the_decks_own_logs(tmp_path, monkeypatch):
    monkeypatch.setattr(margins_edge, "OUTPUT", tmp_path / "out")
    names = margins_edge.full_cases()
    extracted_runs(tmp_path / "read", names)
    decks = {}

    def run(given):
        decks.update(given)
        return {key: bench_log(tp_rise2fall_ns=7.6) for key in given}

    monkeypatch.setattr(margins_edge, "run", run)
    plans = [(CANDIDATES["a"], ("ff_hot",)), (CANDIDATES["g2"], names)]
    lines, count = margins_edge.confirmation(tmp_path / "read", plans, CELLS, 10.0)
    assert count == 1 + len(names) and len(decks) == count
    assert "a on ff_hot: rise2fall 7.600 ns" in lines[0] and "against the log's 9.900" in lines[0]
    assert any(line.startswith("  as extracted (the decks' own logs), ff_hot samples: rise2fall 11.40 ns")
               and "20 above 10" in line for line in lines)
    assert any(line.startswith("  with g2, ff_hot samples: rise2fall 7.60 ns") and "0 above 10" in line
               for line in lines)
    deck = decks["g2/on_extracted/ff_hot_sample_3"]
    assert "cells.spice" not in deck and "on_extracted_" in deck
    cells = Path(deck.split(".include ")[1].split()[0]).read_text()
    assert "XM32 VDD ITH n1__label11xt11 VSS" in cells


def test_confirmation_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(margins_edge, "OUTPUT", tmp_path / "out")
    extracted_runs(tmp_path / "read", ["ff_hot"], log=False)
    with pytest.raises(ngspice_jobs.SimulationError, match="run.log is missing"):
        margins_edge.confirmation(tmp_path / "read", [(CANDIDATES["g2"], ("ff_hot",))], CELLS, 10.0)


def test_paths_in_the_report_start_at_build():
    assert margins_edge.shown("/somewhere/checkout/build/extracted/r2v.spice") == "build/extracted/r2v.spice"
    assert margins_edge.shown("r2v.spice") == "r2v.spice"


def test_runner_writes_the_given_spiceinit(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setattr(ngspice_jobs, "BUILD", tmp_path)
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    logs = ngspice_jobs.run_decks({"one/divider": deck}, "group", processes=1, spiceinit=margins_edge.SPICEINIT)
    assert (tmp_path / "group" / "one" / "divider" / ".spiceinit").read_text() == margins_edge.SPICEINIT
    assert "ng_nomodcheck" not in margins_edge.SPICEINIT
    assert ngspice_jobs.values(logs["one/divider"].replace("v(b)", "vb"), ["vb"], "divider")["vb"] == 0.5
