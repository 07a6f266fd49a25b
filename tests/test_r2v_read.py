import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import ngspice_jobs  # noqa: E402
import r2v_read  # noqa: E402
from arete import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 3.3


def ramp_wave(knots, stop, step=0.1 * NS):
    """Samples of the piecewise-linear waveform through knots (time, value), held flat at both ends."""
    times = [index * step for index in range(round(stop / step) + 1)]
    values = []
    for moment in times:
        if moment <= knots[0][0]:
            values.append(knots[0][1])
            continue
        for (start, low), (end, high) in zip(knots, knots[1:]):
            if start <= moment <= end:
                values.append(low + (high - low) * (moment - start) / (end - start))
                break
        else:
            values.append(knots[-1][1])
    return times, values


def toggled(stop, before, after, delay, edge, toggles):
    """A waveform that starts at before and moves by a linear edge centred delay after each toggle."""
    knots = [(0.0, before)]
    level = before
    for moment in toggles:
        centre = moment + delay(level)
        other = after if level == before else before
        knots += [(centre - edge(level) / 2, level), (centre + edge(level) / 2, other)]
        level = other
    knots.append((stop, level))
    return ramp_wave(knots, stop)


TOGGLES = [50 * NS, 100 * NS, 150 * NS, 200 * NS, 250 * NS]
STOP = 290 * NS


# crossings and levels

def test_crossing_of_a_ramp_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    found = r2v_read.crossings(times, values, 0.25)
    assert found[0] == (pytest.approx(0.25), 1)
    assert found[1] == (pytest.approx(2.75), -1)


def test_a_sample_exactly_at_the_level_counts_once():
    found = r2v_read.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5)
    assert found == [(pytest.approx(1.0), 1)]


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, math.nan]),
    ([0.0], [0.0]),
])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.crossings(times, values, 0.5)


def test_value_at_interpolates_and_refuses_outside():
    assert r2v_read.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.value_at([0.0, 2.0], [1.0, 3.0], 2.1)


# edge counting

def toggle_list():
    return [(moment, 1 if index % 2 == 0 else -1) for index, moment in enumerate(TOGGLES)]


def clean_edges(delay=5 * NS):
    return [(moment + delay, -direction) for moment, direction in toggle_list()]


def test_one_edge_per_toggle_passes():
    count = r2v_read.count_edges(toggle_list(), clean_edges(), STOP)
    assert count.ok and count.edges == 5 and count.toggles == 5


def test_glitch_in_a_window_fails():
    edges = clean_edges() + [(120 * NS, -1), (121 * NS, 1)]
    count = r2v_read.count_edges(toggle_list(), sorted(edges), STOP)
    assert not count.ok
    assert count.misses == ["toggle at 100.00 ns gave rfr"]


def test_missing_edge_fails():
    edges = [edge for edge in clean_edges() if edge[0] < 140 * NS or edge[0] > 160 * NS]
    count = r2v_read.count_edges(toggle_list(), edges, STOP)
    assert count.misses == ["toggle at 150.00 ns gave none"] and count.edges == 4


def test_edge_of_the_wrong_direction_fails():
    edges = clean_edges()
    edges[0] = (edges[0][0], 1)
    assert r2v_read.count_edges(toggle_list(), edges, STOP).misses == ["toggle at 50.00 ns gave r"]


def test_edge_before_the_first_toggle_fails():
    edges = [(10 * NS, -1), (11 * NS, 1)] + clean_edges()
    count = r2v_read.count_edges(toggle_list(), edges, STOP)
    assert not count.ok
    assert count.misses == ["2 edge(s) before the first toggle at 50.00 ns"]


def test_edge_window_ends_at_the_next_toggle():
    # an edge 1 ps before the next toggle still belongs to this one, and one at the toggle to the next
    edges = clean_edges()
    edges[1] = (150 * NS - 1e-12, 1)
    assert r2v_read.count_edges(toggle_list(), edges, STOP).ok
    edges[1] = (150 * NS, 1)
    assert r2v_read.count_edges(toggle_list(), edges, STOP).misses == [
        "toggle at 100.00 ns gave none", "toggle at 150.00 ns gave rf"]


def test_no_toggle_fails():
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.count_edges([], clean_edges(), STOP)


# delays

@pytest.mark.parametrize("first, second", [(5 * NS, 7 * NS), (7 * NS, 5 * NS)])
def test_delay_worst_is_the_largest(first, second):
    toggles = toggle_list()
    edges = [(toggles[0][0] + first, -1), (toggles[1][0] + 4 * NS, 1), (toggles[2][0] + second, -1),
             (toggles[3][0] + 3 * NS, 1), (toggles[4][0] + 6 * NS, -1)]
    found = r2v_read.delays(toggles, edges)
    assert max(found["rise2fall"]) == pytest.approx(7 * NS)
    assert max(found["fall2rise"]) == pytest.approx(4 * NS)
    assert sorted(found["rise2fall"]) == pytest.approx([5 * NS, 6 * NS, 7 * NS])


def test_delay_without_an_edge_fails():
    with pytest.raises(r2v_read.MeasurementError, match="150.00 ns"):
        r2v_read.delays(toggle_list(), clean_edges()[:2])


def test_chain_splits_the_delay_and_picks_the_slowest_toggle():
    toggles = toggle_list()[:3]
    first = [(moment + 1 * NS, -direction) for moment, direction in toggles]
    second = [(moment + (3 if index == 0 else 4) * NS, -direction)
              for index, (moment, direction) in enumerate(toggles)]
    third = [(moment + (5 if index == 0 else 6) * NS, -direction)
             for index, (moment, direction) in enumerate(toggles)]
    rows = r2v_read.chain(toggles, [first, second, third])
    assert rows[0][1] == pytest.approx([1 * NS, 2 * NS, 2 * NS])
    assert r2v_read.worst_chain(rows, 1) == pytest.approx([1 * NS, 3 * NS, 2 * NS])
    assert r2v_read.worst_chain(list(reversed(rows)), 1) == pytest.approx([1 * NS, 3 * NS, 2 * NS])
    assert r2v_read.worst_chain([rows[1], rows[0]], 1) == pytest.approx([1 * NS, 2 * NS, 2 * NS])
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.worst_chain([row for row in rows if row[0] > 0], -1)


# edge times

def test_rise_and_fall_times_of_linear_edges():
    # 0 to VDD in 1 ns and back in 0.5 ns: 10 to 90 % takes 0.8 and 0.4 ns
    times, values = ramp_wave([(0, 0), (10 * NS, 0), (11 * NS, VDD), (20 * NS, VDD), (20.5 * NS, 0)], 30 * NS,
                              step=0.01 * NS)
    rises, falls = r2v_read.transition_times(times, values, 0.1 * VDD, 0.9 * VDD)
    assert rises == [pytest.approx(0.8 * NS)]
    assert falls == [pytest.approx(0.4 * NS)]


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_worst_rise_is_the_slowest(first, second):
    knots = [(0, 0), (10 * NS, 0), ((10 + first) * NS, VDD), (20 * NS, VDD), (20.5 * NS, 0),
             (30 * NS, 0), ((30 + second) * NS, VDD), (40 * NS, VDD)]
    times, values = ramp_wave(knots, 40 * NS, step=0.01 * NS)
    rises, _ = r2v_read.transition_times(times, values, 0.1 * VDD, 0.9 * VDD)
    assert max(rises) == pytest.approx(0.96 * NS)
    # an edge just past the 1 ns limit is a miss, one just inside a pass
    assert r2v_read.verdict(max(rises), r2v_read.EDGE_MAX) == "pass"
    assert r2v_read.verdict(1.001 * NS, r2v_read.EDGE_MAX) == "miss"


def test_partial_swing_is_not_an_edge():
    times, values = ramp_wave([(0, 0), (10 * NS, 0), (11 * NS, 0.5 * VDD), (12 * NS, 0)], 20 * NS)
    assert r2v_read.transition_times(times, values, 0.1 * VDD, 0.9 * VDD) == ([], [])


def test_edge_levels_in_the_wrong_order_fail():
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.transition_times([0.0, 1.0], [0.0, 1.0], 0.9, 0.1)


# power

def test_power_of_a_constant_current():
    times = [index * NS for index in range(301)]
    power = r2v_read.average_power(times, [3.0] * 301, [1e-3] * 301, 50 * NS, 100 * NS, 2)
    assert power == pytest.approx(3e-3)


def test_power_of_a_square_current_over_whole_periods():
    # 1 mA in the first half of each 100 ns period and 0.2 mA in the second: 0.6 mA at 3.3 V
    times, current = ramp_wave([(0, 1e-3), (49.95 * NS, 1e-3), (50.05 * NS, 0.2e-3), (99.95 * NS, 0.2e-3),
                                (100.05 * NS, 1e-3), (149.95 * NS, 1e-3), (150.05 * NS, 0.2e-3),
                                (199.95 * NS, 0.2e-3), (200.05 * NS, 1e-3)], 250 * NS, step=0.05 * NS)
    power = r2v_read.average_power(times, [VDD] * len(times), current, 25 * NS, 100 * NS, 2)
    assert power == pytest.approx(VDD * 0.6e-3, rel=1e-6)
    assert r2v_read.verdict(power, r2v_read.POWER_MAX) == "pass"
    assert r2v_read.verdict(2.501e-3, r2v_read.POWER_MAX) == "miss"


def test_power_of_a_sine_over_whole_periods_is_its_offset():
    times = [index * 0.1 * NS for index in range(3001)]
    current = [1e-3 + 0.5e-3 * math.sin(2 * math.pi * moment / (100 * NS)) for moment in times]
    power = r2v_read.average_power(times, [2.0] * len(times), current, 25 * NS, 100 * NS, 2)
    assert power == pytest.approx(2e-3, rel=1e-5)


@pytest.mark.parametrize("start, periods", [(150 * NS, 2), (0.0, 1.5), (0.0, 0)])
def test_power_window_must_be_whole_periods_inside_the_run(start, periods):
    times = [index * NS for index in range(301)]
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.average_power(times, [3.0] * 301, [1e-3] * 301, start, 100 * NS, periods)


def test_power_with_short_current_record_fails():
    times = [index * NS for index in range(301)]
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.average_power(times, [3.0] * 301, [1e-3] * 300, 0.0, 100 * NS, 2)


# N1 rest levels and swing

@pytest.mark.parametrize("highs", [(3.1, 3.0, 3.05), (3.0, 3.1, 3.05)])
def test_rest_levels_per_state(highs):
    lows = (0.30, 0.25)
    knots = [(0.0, highs[0])]
    levels = [highs[0], lows[0], highs[1], lows[1], highs[2]]
    for index, moment in enumerate(TOGGLES):
        knots += [(moment - 0.5 * NS, levels[index]), (moment + 3 * NS, levels[index + 1] if index + 1 < 5 else 0.3)]
    times, values = ramp_wave(knots, STOP)
    high, low = r2v_read.rest_levels(times, values, toggle_list(), 1 * NS)
    assert high == pytest.approx(list(highs))
    assert low == pytest.approx(list(lows))
    assert min(high) == pytest.approx(3.0) and max(low) == pytest.approx(0.30)


def test_rest_levels_need_both_states():
    times, values = ramp_wave([(0.0, 3.0), (STOP, 3.0)], STOP)
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.rest_levels(times, values, toggle_list()[:1], 1 * NS)


def test_swing_in_a_window():
    times, values = ramp_wave([(0, 1.0), (10 * NS, 3.0), (20 * NS, 0.5), (30 * NS, 2.0)], 30 * NS)
    assert r2v_read.swing(times, values, 5 * NS, 30 * NS) == pytest.approx(2.5)
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.swing(times, values, 31 * NS, 40 * NS)


# 3 dB search

POINTS = [(10e6, 2.0), (50e6, 2.0), (100e6, 1.5), (200e6, 1.0)]


def test_three_db_by_hand():
    # target 2 / sqrt(2) = 1.4142; between 100 and 200 MHz at (1.5 - 1.4142) / 0.5 of the log step
    expected = 100e6 * 2 ** ((1.5 - 2 / math.sqrt(2)) / 0.5)
    assert expected == pytest.approx(112.6e6, rel=1e-3)
    assert r2v_read.three_db(POINTS, 2.0) == pytest.approx(expected)
    assert r2v_read.three_db(list(reversed(POINTS)), 2.0) == pytest.approx(expected)


def test_three_db_takes_the_first_fall():
    points = POINTS + [(150e6, 1.3), (300e6, 1.6), (400e6, 0.5)]
    found = r2v_read.three_db(points, 2.0)
    assert 100e6 < found < 150e6


def test_three_db_just_past_the_target():
    target = 2.0 / math.sqrt(2)
    assert r2v_read.three_db([(10e6, 2.0), (100e6, target * (1 - 1e-9)), (200e6, 0.5)], 2.0) == pytest.approx(
        100e6, rel=1e-6)
    assert r2v_read.three_db([(10e6, 2.0), (100e6, target * 1.001), (200e6, 0.5)], 2.0) > 100e6
    assert r2v_read.three_db([(10e6, 2.0), (100e6, target * 0.999), (200e6, 0.5)], 2.0) < 100e6
    assert r2v_read.verdict(104.9e6, r2v_read.F3DB_GOAL, above=True) == "miss"
    assert r2v_read.verdict(105.1e6, r2v_read.F3DB_GOAL, above=True) == "pass"


@pytest.mark.parametrize("points, reference", [
    ([(10e6, 2.0), (100e6, 1.9), (200e6, 1.8)], 2.0),
    ([(10e6, 1.0), (100e6, 0.9)], 2.0),
    ([(10e6, 2.0), (10e6, 1.0)], 2.0),
    ([(10e6, 2.0), (100e6, math.nan)], 2.0),
    ([(-10e6, 2.0), (100e6, 1.0)], 2.0),
    ([(10e6, 2.0)], 2.0),
    (POINTS, 0.0),
    (POINTS, math.nan),
])
def test_three_db_refuses_bad_sweeps(points, reference):
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.three_db(points, reference)


def test_bracket_and_refine():
    assert r2v_read.bracket(POINTS, 2.0) == (100e6, 200e6)
    found = r2v_read.refine(100e6, 200e6, 3)
    assert found == pytest.approx([100e6 * 2 ** 0.25, 100e6 * 2 ** 0.5, 100e6 * 2 ** 0.75])
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.refine(200e6, 100e6, 3)


# supply step

@pytest.mark.parametrize("late", [0.1 * NS, -0.3 * NS])
def test_edge_shift_is_the_largest_difference(late):
    steady = [(55 * NS, -1), (104 * NS, 1), (155 * NS, -1)]
    stepped = [(55 * NS, -1), (104 * NS + late, 1), (155 * NS - 0.2 * NS, -1)]
    assert r2v_read.edge_shift(stepped, steady, 100 * NS) == pytest.approx(max(abs(late), 0.2 * NS))


def test_edge_shift_ignores_edges_before_the_step():
    steady = [(55 * NS, -1), (104 * NS, 1)]
    stepped = [(57 * NS, -1), (104.1 * NS, 1)]
    assert r2v_read.edge_shift(stepped, steady, 100 * NS) == pytest.approx(0.1 * NS)
    assert r2v_read.verdict(1.001 * NS, r2v_read.SHIFT_MAX) == "miss"


def test_edge_shift_with_a_glitch_fails():
    steady = [(55 * NS, -1), (104 * NS, 1)]
    with pytest.raises(r2v_read.MeasurementError, match="3 edges"):
        r2v_read.edge_shift(steady + [(106 * NS, -1)], steady, 100 * NS)
    with pytest.raises(r2v_read.MeasurementError, match="opposite"):
        r2v_read.edge_shift([(55 * NS, -1), (104 * NS, -1)], steady, 100 * NS)
    with pytest.raises(r2v_read.MeasurementError, match="no MCLK edge"):
        r2v_read.edge_shift(steady, steady, 200 * NS)


# mismatch spread

@pytest.mark.parametrize("values", [[5e-9, 6e-9, 4e-9], [4e-9, 6e-9, 5e-9]])
def test_spread_of_samples(values):
    assert r2v_read.spread(values, "delay") == (4e-9, 6e-9)


@pytest.mark.parametrize("values", [[5e-9, 5e-9, 5e-9], []])
def test_spread_without_variation_fails(values):
    with pytest.raises(r2v_read.MeasurementError):
        r2v_read.spread(values, "delay")


# a whole read record

def write_read_record(folder, rows):
    folder.mkdir(parents=True)
    (folder / "read.txt").write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def read_rows():
    """R_mtj rise: supply current falls 1 ns later, N1 reaches 1.65 V 2 ns after that and MCLK 2 ns later."""
    toggle = toggled(STOP, 0.0, 1.0, lambda level: 0.0, lambda level: 1 * NS, TOGGLES)
    n1 = toggled(STOP, 3.0, 0.3, lambda level: 3 * NS, lambda level: 0.2 * NS, TOGGLES)
    mclk = toggled(STOP, VDD, 0.0, lambda level: 5 * NS if level == VDD else 4 * NS,
                   lambda level: 1 * NS if level == VDD else 0.5 * NS, TOGGLES)
    supply = toggled(STOP, -0.6e-3, -0.4e-3, lambda level: 1 * NS, lambda level: 0.2 * NS, TOGGLES)
    rows = []
    for index, moment in enumerate(toggle[0]):
        rows.append((moment, toggle[1][index], n1[1][index], mclk[1][index], VDD, supply[1][index],
                     0.1e-3, 0.02e-3, 0.075e-3))
    return rows


def test_measure_read_record(tmp_path, monkeypatch):
    monkeypatch.setattr(r2v_read, "OUTPUT", tmp_path)
    write_read_record(tmp_path / "clean", read_rows())
    midpoint = (0.6e-3 + 0.4e-3) / 2 - 0.1e-3 - 0.02e-3 - 0.075e-3
    result = r2v_read.measure_read("clean", threshold=1.65, conveyor_midpoint=midpoint)
    assert result.edges.ok and result.problem == ""
    assert result.rise2fall == pytest.approx(5 * NS, abs=1e-12)
    assert result.fall2rise == pytest.approx(4 * NS, abs=1e-12)
    assert result.fall == pytest.approx(0.8 * NS, abs=1e-12)
    assert result.rise == pytest.approx(0.4 * NS, abs=1e-12)
    assert result.high == pytest.approx(3.0) and result.low == pytest.approx(0.3)
    assert result.power == pytest.approx(VDD * 0.5e-3, rel=1e-6)
    assert result.branches["threshold"] == pytest.approx(VDD * 0.075e-3)
    assert result.branches["conveyor"] == pytest.approx(VDD * (0.5e-3 - 0.195e-3), rel=1e-6)
    assert result.parts["rise2fall"] == pytest.approx([1 * NS, 2 * NS, 2 * NS], abs=1e-12)
    assert result.parts["fall2rise"] == pytest.approx([1 * NS, 2 * NS, 1 * NS], abs=1e-12)


def test_measure_read_reports_a_missing_edge(tmp_path, monkeypatch):
    monkeypatch.setattr(r2v_read, "OUTPUT", tmp_path)
    rows = [row[:3] + (VDD,) + row[4:] if row[0] > 140 * NS else row for row in read_rows()]
    write_read_record(tmp_path / "stuck", rows)
    result = r2v_read.measure_read("stuck")
    assert not result.edges.ok and result.rise2fall is None
    assert result.problem == ("toggle at 150.00 ns gave none; toggle at 200.00 ns gave none; "
                              "toggle at 250.00 ns gave none")


def test_measure_read_of_a_late_edge_is_a_delay_miss(tmp_path, monkeypatch):
    # MCLK held high from 140 to 200 ns falls when it is released, 50 ns after its toggle
    monkeypatch.setattr(r2v_read, "OUTPUT", tmp_path)
    rows = [row[:3] + (VDD,) + row[4:] if 140 * NS < row[0] < 200 * NS else row for row in read_rows()]
    write_read_record(tmp_path / "late", rows)
    result = r2v_read.measure_read("late")
    assert result.edges.ok
    assert result.rise2fall == pytest.approx(49.95 * NS, abs=0.06 * NS)
    assert r2v_read.verdict(result.rise2fall, r2v_read.DELAY_MAX) == "miss"
    assert r2v_read.verdict(10.001 * NS, r2v_read.DELAY_MAX) == "miss"
    assert r2v_read.verdict(9.999 * NS, r2v_read.DELAY_MAX) == "pass"


def test_measure_read_of_garbled_records_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(r2v_read, "OUTPUT", tmp_path)
    rows = read_rows()
    write_read_record(tmp_path / "short", [row[:-1] if index == 100 else row for index, row in enumerate(rows)])
    with pytest.raises(ngspice_jobs.SimulationError, match="columns"):
        r2v_read.measure_read("short")
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "read.txt").write_text("")
    with pytest.raises(ngspice_jobs.SimulationError, match="no data"):
        r2v_read.measure_read("empty")
    with pytest.raises(FileNotFoundError):
        r2v_read.measure_read("missing")
    (tmp_path / "text").mkdir()
    (tmp_path / "text" / "read.txt").write_text("time toggle n1 mclk vdd ivdd icomparator ibuffer ithreshold\n")
    with pytest.raises(ValueError):
        r2v_read.measure_read("text")


# design files

CONVEYOR = netlist.Subcircuit("r2v_conveyor", ["VDD", "VSS", "VBIAS", "MTJ", "PGATE", "PCASC"], {
    "M1A": netlist.Instance("M1A", "p", "P1", "PGATE", "VDD", "VDD", 57.0, 0.5, 8),
    "M1B": netlist.Instance("M1B", "p", "P1", "PGATE", "VDD", "VDD", 57.0, 0.5, 8)})

COMPARATOR = """.subckt r2v_comparator VDD VSS PGATE PCASC ITH N1
XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM15 ITH ITH N15 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
.ends
"""


def comparator_file(tmp_path, text=COMPARATOR):
    path = tmp_path / "r2v_comparator.spice"
    path.write_text(text)
    return path


def test_comparator_reads_and_scales(tmp_path):
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path), "r2v_comparator")
    r2v_read.check_rules(comparator, CONVEYOR)
    assert r2v_read.scale_of(comparator, CONVEYOR) == 0.5
    full = r2v_read.scaled_comparator(comparator, 2)
    assert [(item.name, item.w_um, item.nf) for item in full.instances.values() if item.name.startswith("M7")] == [
        ("M7A", 57.0, 8), ("M7B", 57.0, 8)]
    assert (full.instances["M9"].w_um, full.instances["M9"].nf) == (10.0, 4)
    assert r2v_read.scale_of(full, CONVEYOR) == 1.0
    half = r2v_read.scaled_comparator(full, 0.5)
    assert (half.instances["M7"].w_um, half.instances["M7"].nf) == (57.0, 8)


def test_render_adds_finger_row_junctions(tmp_path):
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path), "r2v_comparator")
    line = next(line for line in r2v_read.render(comparator).splitlines() if line.startswith("XM9 "))
    # two fingers of 2.5 um: one drain column and two source columns of 0.29 um
    assert "ad=0.725 as=1.45 pd=5.58 ps=11.16" in line
    line = next(line for line in r2v_read.render(comparator).splitlines() if line.startswith("XM8 "))
    assert "ad=8.265 as=10.33" in line


@pytest.mark.parametrize("old, new, message", [
    ("XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5", "XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.45",
     "M9: .*device rules"),
    ("L=0.5 W=5 nf=2\nXM10", "L=0.5 W=0.8 nf=2\nXM10", "M9: .*device rules"),
    ("XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8",
     "XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=101 nf=8", "M7: .*device rules"),
    ("XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8",
     "XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=56 nf=8", "finger widths"),
    ("XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2",
     "XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=2", "M9, M10, M15, M16"),
    ("XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2\n", "", "lacks M16"),
    ("XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2\n",
     "XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2\n"
     "XM33 VDD ITH N1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1\n", "M33 outside the paper's"),
])
def test_comparator_rule_breaks_fail(tmp_path, old, new, message):
    assert old in COMPARATOR
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path, COMPARATOR.replace(old, new, 1)),
                                          "r2v_comparator")
    with pytest.raises(SystemExit, match=message):
        r2v_read.check_rules(comparator, CONVEYOR)


@pytest.mark.parametrize("text, message", [
    (COMPARATOR.replace("W=57 nf=8\nXM8", "W=57 nf=8 m=2\nXM8"), "m=2"),
    (COMPARATOR.replace("ITH N1\n", "N1 ITH\n", 1), "ports"),
    (COMPARATOR.replace("r2v_comparator", "comparator"), "no subcircuit"),
    (COMPARATOR.replace("sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2\nXM16", "nokit L=0.5 W=5 nf=2\nXM16"),
     "unknown device"),
    (COMPARATOR.replace(".ends", "xinner VDD VSS inner\n.ends") + ".subckt inner A B\n.ends\n", "holds subcircuits"),
])
def test_garbled_subcircuit_file_fails(tmp_path, text, message):
    with pytest.raises(SystemExit, match=message):
        r2v_read.read_subcircuit(comparator_file(tmp_path, text), "r2v_comparator")


def test_comparator_swing_limiters_are_named_additions(tmp_path):
    limiters = ("XM31 VSS PCASC N1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=7.125 nf=1\n"
                "XM32 VDD ITH N1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1\n.ends")
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path, COMPARATOR.replace(".ends", limiters)),
                                          "r2v_comparator")
    assert {"M31", "M32"} <= set(comparator.instances)
    r2v_read.check_rules(comparator, CONVEYOR)


def test_missing_subcircuit_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="absent.spice is missing; run make netlists first"):
        r2v_read.read_subcircuit(tmp_path / "absent.spice", "r2v_comparator")


def test_missing_netlists_ask_for_make(tmp_path, monkeypatch):
    monkeypatch.setattr(r2v_read, "CONVEYOR", tmp_path / "r2v_conveyor.spice")
    with pytest.raises(SystemExit, match="run make netlists first"):
        r2v_read.load_design(comparator_file(tmp_path), tmp_path / "r2v_buffer.spice")


def test_netlisted_instances_with_m_of_one_and_dummies_are_read(tmp_path):
    text = COMPARATOR.replace("nf=2\n", "nf=2 m=1\n").replace(
        ".ends", "XMD1 ITH VSS ITH VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2 m=1\n.ends")
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path, text), "r2v_comparator")
    assert sorted(comparator.instances) == ["M10", "M15", "M16", "M7", "M8", "M9"]
    r2v_read.check_rules(comparator, CONVEYOR)


def test_buffer_needs_the_paper_devices_and_n2(tmp_path):
    text = """.subckt r2v_buffer VDD VSS N1 MCLK
XM11 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.5 nf=1
XM12 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1
XM13 MCLK N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=8
XM14 MCLK N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=4
.ends
"""
    path = tmp_path / "r2v_buffer.spice"
    path.write_text(text)
    r2v_read.check_rules(r2v_read.read_subcircuit(path, "r2v_buffer"), CONVEYOR)
    path.write_text(text.replace("XM12 N2", "XM12 N5"))
    with pytest.raises(SystemExit, match="N2"):
        r2v_read.check_rules(r2v_read.read_subcircuit(path, "r2v_buffer"), CONVEYOR)
    path.write_text(text.replace("XM14", "XM20"))
    with pytest.raises(SystemExit, match="M20"):
        r2v_read.check_rules(r2v_read.read_subcircuit(path, "r2v_buffer"), CONVEYOR)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    """The comparator and buffer as make netlists writes them."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("netlist")
    found = {}
    for cell in ("r2v_comparator", "r2v_buffer"):
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                               "-o", str(folder), str(ROOT / "xschem" / f"{cell}.sch")], capture_output=True,
                              text=True, timeout=60, env=dict(os.environ, ARETE_NETLIST="cell"))
        found[cell] = folder / f"{cell}.spice"
        assert done.returncode == 0 and found[cell].is_file(), done.stdout + done.stderr
    return found


def test_the_study_reads_the_netlisted_schematics():
    assert r2v_read.COMPARATOR == ROOT / "build" / "netlist" / "r2v_comparator.spice"
    assert r2v_read.BUFFER == ROOT / "build" / "netlist" / "r2v_buffer.spice"
    assert r2v_read.CONVEYOR.parent == r2v_read.COMPARATOR.parent


def test_schematics_pass_the_rules(schematics):
    comparator = r2v_read.read_subcircuit(schematics["r2v_comparator"], "r2v_comparator")
    buffer = r2v_read.read_subcircuit(schematics["r2v_buffer"], "r2v_buffer")
    for subcircuit in (comparator, buffer):
        netlisted = netlist.read(schematics[subcircuit.name], subcircuit.name).instances
        assert all(netlisted[name] == item for name, item in subcircuit.instances.items())
        assert all(name.startswith("MD") for name in set(netlisted) - set(subcircuit.instances))
    r2v_read.check_rules(comparator, CONVEYOR)
    r2v_read.check_rules(buffer, CONVEYOR)
    r2v_read.check_rules(r2v_read.resized(buffer, r2v_read.WIDE_INPUT), CONVEYOR)


# decks

def test_toggle_source_and_threshold_current():
    assert r2v_read.toggle_source(10e6) == "vtoggle toggle 0 pulse(0 1 4.95e-08 1e-09 1e-09 4.9e-08 1e-07)"
    assert r2v_read.THRESHOLD_CURRENT == pytest.approx(150e-6)


def test_step_deck_steps_only_its_own_copy(tmp_path, monkeypatch, schematics):
    monkeypatch.setattr(ngspice_jobs, "model_library", lambda: tmp_path / "models.spice")
    comparator = r2v_read.read_subcircuit(comparator_file(tmp_path), "r2v_comparator")
    buffer = r2v_read.read_subcircuit(schematics["r2v_buffer"], "r2v_buffer")
    design = r2v_read.Design(0.5, comparator, buffer)
    deck = r2v_read.step_deck("step", ("ss_cold", "ss", 3.0, -40), design, 150e-9, -1).splitlines()
    assert "vdds VDDS 0 pwl(0 3.0 1.5e-07 3.0 1.505e-07 2.9)" in deck
    assert "vdd VDD 0 3.0" in deck
    assert "ith VDD_T ITH 7.5e-05" in deck and "ithS VDDS_T ITHS 7.5e-05" in deck
    assert "xbufferS VDDS_B 0 N1S MCLKS r2v_buffer" in deck
    assert "cloadS MCLKS 0 6e-13" in deck and "cwireS N1S 0 1e-14" in deck


# limits

def test_limits_come_from_the_specification():
    assert r2v_read.DELAY_MAX == pytest.approx(10 * NS)
    assert r2v_read.EDGE_MAX == pytest.approx(1 * NS)
    assert r2v_read.POWER_MAX == pytest.approx(2.5e-3)
    assert r2v_read.SHIFT_MAX == pytest.approx(1 * NS)
    assert r2v_read.F3DB_GOAL == pytest.approx(105e6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('figure = "read.power_mw"', 'figure = "read.power"'), "0 rows for read.power_mw"),
    (lambda text: text.replace('unit = "mW"', 'unit = "W"'), "needs one of min and max"),
    (lambda text: text.replace("max = 2.5", "min = 0\nmax = 2.5"), "needs one of min and max"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "cannot read limits"),
])
def test_garbled_limits_fail(tmp_path, edit, message):
    path = tmp_path / "limits.toml"
    path.write_text(edit(ngspice_jobs.LIMITS.read_text()))
    with pytest.raises(SystemExit, match=message):
        r2v_read.read_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read limits"):
        r2v_read.read_limits(tmp_path / "absent.toml")
