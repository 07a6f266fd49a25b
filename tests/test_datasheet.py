import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

MAX_ROW = {"name": "tp", "min": None, "max": 10.0}
MIN_ROW = {"name": "vmin", "min": 75.0, "max": None}
BOTH_ROW = {"name": "offset", "min": -3.0, "max": 3.0}


def values_file(tmp_path, lines, header="row,where,value,unit,netlist"):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


@pytest.mark.parametrize("values", [[9.9, 10.1], [10.1, 9.9]])
def test_worst_under_a_max_is_the_greatest_in_either_order(values):
    assert datasheet.worst(values, MAX_ROW) == 10.1


@pytest.mark.parametrize("values", [[74.9, 75.1], [75.1, 74.9]])
def test_worst_under_a_min_is_the_least_in_either_order(values):
    assert datasheet.worst(values, MIN_ROW) == 74.9


@pytest.mark.parametrize("values", [[-3.1, 2.9], [2.9, -3.1]])
def test_worst_between_two_limits_is_the_furthest_from_the_middle(values):
    assert datasheet.worst(values, BOTH_ROW) == -3.1


def test_worst_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], MAX_ROW)


def test_values_are_read(tmp_path):
    path = values_file(tmp_path, ["tp,tt,7.1,ns,layout", "tp,tt sample 1,7.3,ns,layout"])
    assert datasheet.read_values(path) == [("tp", "tt", 7.1), ("tp", "tt sample 1", 7.3)]


@pytest.mark.parametrize("lines, header", [
    (["tp,tt,seven,ns,layout"], "row,where,value,unit,netlist"),
    (["tp,tt,7.1,ns"], "row,where,value,unit,netlist"),
    (["tp,tt,nan,ns,layout"], "row,where,value,unit,netlist"),
    (["tp,tt,7.1,ns,layout"], "row,value"),
    ([], "row,where,value,unit,netlist"),
])
def test_garbled_values_fail(tmp_path, lines, header):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values_file(tmp_path, lines, header))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_typical_takes_the_nominal_run_then_the_mean_of_the_samples_then_a_lone_layout_figure():
    entries = [("tp", "tt", 7.0), ("tp", "ss_hot", 8.0), ("vmin", "tt sample 1", 100.0),
               ("vmin", "tt sample 2", 102.0), ("vmin", "ss_hot sample 1", 90.0), ("area", "the box", 5000.0)]
    assert datasheet.typical(entries, "tp") == 7.0
    assert datasheet.typical(entries, "vmin") == 101.0
    assert datasheet.typical(entries, "area") == 5000.0
    assert datasheet.typical(entries, "other") is None


def test_two_nominal_values_at_tt_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.typical([("tp", "tt", 7.0), ("tp", "tt", 7.1)], "tp")


def test_worst_corner_is_the_longest_delay_in_either_order():
    for order in ([("ss_hot", 8.6), ("ff_hot", 8.2)], [("ff_hot", 8.2), ("ss_hot", 8.6)]):
        entries = [("read_tp_rise2fall_corners", corner, value) for corner, value in order]
        assert datasheet.worst_corner(entries) == "ss_hot"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_corner([("tp", "tt", 7.0)])


def test_spec_lines_fail_on_a_row_the_signoff_run_lacks():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spec_lines([("vmtj_500_min", "tt", 100.0)], [])


def run_folder(tmp_path, deck):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* cells\n")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    return folder, spiceinit


DECK = "* read\n.param vdd=3.3\n.include cells.spice\n.control\ntran 0.2n 350n\nprint x\n.endc\n.end\n"


def test_deck_copy_sets_the_supply_and_writes_the_waves(tmp_path):
    run, spiceinit = run_folder(tmp_path, DECK)
    folder = datasheet.deck_copy(run, tmp_path / "copy", spiceinit, supply=2.9, waves=True)
    text = (folder / "run.sp").read_text()
    assert ".param vdd=2.9\n" in text and ".param vdd=3.3" not in text
    assert "tran 0.2n 350n\nwrdata waves.txt v(mtj) v(mclk) v(state)\n" in text
    assert f".include {(run / 'cells.spice').resolve()}" in text
    assert (folder / ".spiceinit").is_file()


@pytest.mark.parametrize("deck", [DECK.replace(".include cells.spice\n", ""),
                                  DECK.replace(".param vdd=3.3\n", ""),
                                  DECK.replace("print x\n", "tran 1n 10n\n")])
def test_deck_copy_refuses_a_deck_it_cannot_edit(tmp_path, deck):
    run, spiceinit = run_folder(tmp_path, deck)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.deck_copy(run, tmp_path / "copy", spiceinit, supply=2.9, waves=True)


def test_waves_need_six_numeric_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 3.3 0 0\n1e-9 0.1 1e-9 3.3 1e-9 1\n")
    assert datasheet.waves(path) == [(0.0, 0.1, 3.3, 0.0), (1e-9, 0.1, 3.3, 1.0)]
    path.write_text("0 0.1 0 3.3\n1e-9 0.1 1e-9 3.3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.waves(path)
    path.write_text("0 0.1 0 3.3 0 x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.waves(path)


def test_figures_fail_on_a_missing_or_garbled_line():
    assert datasheet.figures("tp_rise2fall_ns = 7.1\n", ["tp_rise2fall_ns"], "log") == {"tp_rise2fall_ns": 7.1}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures("tp_fall2rise_ns = 7.1\n", ["tp_rise2fall_ns"], "log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures("tp_rise2fall_ns = seven\n", ["tp_rise2fall_ns"], "log")


def test_sweep_point_must_repeat_signoffs_delay():
    entries = [("read_tp_rise2fall_corners", "tt", 7.0), ("read_tp_fall2rise_corners", "tt", 6.0)]
    datasheet.check_against_signoff({"tp_rise2fall_ns": 7.06, "tp_fall2rise_ns": 5.95}, entries)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_against_signoff({"tp_rise2fall_ns": 7.08, "tp_fall2rise_ns": 6.0}, entries)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_against_signoff({"tp_rise2fall_ns": 7.0, "tp_fall2rise_ns": 5.93}, entries)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_against_signoff({"tp_rise2fall_ns": 7.0, "tp_fall2rise_ns": 6.0}, entries[:1])
