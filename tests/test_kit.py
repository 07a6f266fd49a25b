import math
import os
from pathlib import Path

import pytest

from arete import kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "r2v.limits.toml"

TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
HOT_SS = '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 3.0\ntemp = 127\n'

# square-law stand-ins for the kit: K and |V_T| per section, V_TN falling 1 mV/K above 27 C
STAND_IN_LIBRARY = """* square-law stand-in of the kit
.lib tt
.param kn=100u vn=0.7 kp=50u vp=0.9
.include devices.spice
.endl tt
.lib ss
.param kn=80u vn=0.8 kp=40u vp=1.0
.include devices.spice
.endl ss
"""
STAND_IN_DEVICES = """.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1 nf=1
bdrain d s i = 0.5 * kn * w / l * pow(max(v(g, s) - vn + 0.001 * (temper - 27), 0), 2)
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1 nf=1
bdrain s d i = 0.5 * kp * w / l * pow(max(v(s, g) - vp, 0), 2)
.ends
"""
DEAD_DEVICES = """.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1 nf=1
idrain d s 0
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1 nf=1
idrain s d 0
.ends
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def stand_in_kit(tmp_path, monkeypatch, devices=STAND_IN_DEVICES):
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(STAND_IN_LIBRARY)
    (folder / "devices.spice").write_text(devices)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def square_law(k_value, threshold, aspect, polarity=1):
    return [(polarity * index * 0.005, 0.5 * k_value * aspect * max(index * 0.005 - threshold, 0.0) ** 2)
            for index in range(kit.SWEEP_POINTS)]


def write_sweep(path, rows):
    path.write_text("".join(f" {gate:.8e}  {current:.8e} \n" for gate, current in rows))
    return path


# a real sweep against a hand calculation

def test_extract_matches_hand_reading_of_a_real_pfet_sweep(tmp_path):
    table = kit.parameters(limits(tmp_path, TT), {"pfet": (0.5, 7.125)}, tmp_path / "runs", jobs=1)
    run = tmp_path / "runs" / "tt_pfet"
    assert "set num_threads=1" in (run / ".spiceinit").read_text()
    rows = kit.read_sweep(run / "sweep.txt")

    # read from the sweep: 35.78 uA at |V_GS| = 1.130 V and 53.52 uA at 1.180 V
    assert rows[226] == pytest.approx((1.130, 35.78e-6), rel=1e-3)
    assert rows[236] == pytest.approx((1.180, 53.52e-6), rel=1e-3)

    # sqrt(I_D) 5.982e-3 and 7.316e-3, slope 26.68e-3 per V over 0.05 V
    # |V_T| = 1.130 - 5.982 / 26.68 = 0.906 V, K = 2 * 26.68e-3 ** 2 / (14.25 / 0.5) = 49.96 uA/V2
    found = table[("tt", "pfet")]
    assert found.k == pytest.approx(49.96e-6, rel=0.03)
    assert found.vt == pytest.approx(0.906, abs=0.01)
    assert kit.extract(rows, 28.5) == found


# extraction

@pytest.mark.parametrize("polarity", [1, -1])
def test_extract_recovers_a_square_law(polarity):
    found = kit.extract(square_law(95.4e-6, 0.769, 12.5, polarity), 12.5)
    assert found.k == pytest.approx(95.4e-6, rel=1e-3)
    assert found.vt == pytest.approx(0.769, abs=0.003)


def test_fit_recovers_a_square_law_and_has_no_gate_error():
    rows = square_law(47.5e-6, 0.897, 28.5, -1)
    found = kit.fit(rows, 28.5, 0.1, 0.5)
    assert found.k == pytest.approx(47.5e-6, rel=1e-6)
    assert found.vt == pytest.approx(0.897, abs=1e-6)
    assert max(abs(error) for error in kit.gate_errors(rows, found, 28.5)) < 1e-4


def test_gate_error_of_a_low_threshold():
    rows = square_law(95.4e-6, 0.769, 12.5)
    errors = kit.gate_errors(rows, kit.Parameters(95.4e-6, 0.759), 12.5)
    assert errors == pytest.approx([0.010] * len(kit.CHECK_OVERDRIVES), abs=2e-4)


def test_gate_error_past_the_end_of_the_sweep_fails():
    rows = square_law(95.4e-6, 3.3, 12.5)
    with pytest.raises(kit.KitError, match="never reaches"):
        kit.gate_errors(rows, kit.Parameters(95.4e-6, 3.3), 12.5, run="late")


def two_slopes(first, second):
    """sqrt(I_D) rising at slope first from 0.5 V and at slope second from 2 V."""
    rows = []
    for index in range(kit.SWEEP_POINTS):
        gate = index * 0.005
        root = first * max(min(gate, 2.0) - 0.5, 0.0) + second * max(gate - 2.0, 0.0)
        rows.append((gate, root * root))
    return rows


@pytest.mark.parametrize("first, second, threshold", [(0.01, 0.004, 0.5), (0.004, 0.01, 2.0 - 0.006 / 0.01)])
def test_extract_takes_the_steeper_part(first, second, threshold):
    found = kit.extract(two_slopes(first, second), 10.0)
    assert found.k == pytest.approx(2 * 0.01 ** 2 / 10.0, rel=1e-6)
    assert found.vt == pytest.approx(threshold, abs=1e-6)


@pytest.mark.parametrize("threshold, passes", [(0.005, True), (-0.005, False)])
def test_threshold_at_the_start_of_the_sweep(threshold, passes):
    rows = [(index * 0.005, (0.01 * max(index * 0.005 - threshold, 0.0)) ** 2) for index in range(kit.SWEEP_POINTS)]
    if passes:
        assert kit.extract(rows, 10.0).vt == pytest.approx(threshold, abs=1e-9)
    else:
        with pytest.raises(kit.KitError, match="outside the sweep"):
            kit.extract(rows, 10.0, run="early")


def test_sweep_without_current_fails():
    rows = [(index * 0.005, 0.0) for index in range(kit.SWEEP_POINTS)]
    with pytest.raises(kit.KitError, match="flat: no rising"):
        kit.extract(rows, 10.0, run="flat")


def test_fit_window_without_points_fails():
    rows = square_law(95.4e-6, 0.769, 12.5)
    with pytest.raises(kit.KitError, match="fewer than 3 points"):
        kit.fit(rows, 12.5, 0.1, 0.105)


def test_comparison_of_a_square_law_agrees():
    rows = square_law(95.4e-6, 0.769, 12.5)
    lines = kit.comparison({("tt", "nfet"): kit.Sweep("tt_nfet", rows, 12.5)})
    assert len(lines) == 3 + len(kit.FIT_WINDOWS)
    for line in lines[1:-1]:
        fields = line.split()
        assert float(fields[-4]) == pytest.approx(95.4, abs=0.1)
        assert float(fields[-3]) == pytest.approx(0.769, abs=0.003)
        assert abs(float(fields[-2])) < 1 and abs(float(fields[-1])) < 1


# corners

def test_corners_of_the_specification():
    corners = kit.read_corners(LIMITS)
    assert len(corners) == 7
    assert kit.Corner("ss_cold", "ss", 3.0, -40.0) in corners


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="absent.toml"):
        kit.read_corners(tmp_path / "absent.toml")


def test_limits_without_corners_fail(tmp_path):
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.read_corners(limits(tmp_path, 'kind = "analog"\n'))


def test_corner_with_unknown_process_fails(tmp_path):
    text = TT + '[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 3.3\ntemp = 27\n'
    with pytest.raises(kit.KitError, match="corner odd has process 'nokit'"):
        kit.read_corners(limits(tmp_path, text))


@pytest.mark.parametrize("text", [TT.replace("temp = 27\n", ""), TT.replace("3.3", '"high"'), "[[corner]\n", TT + TT])
def test_garbled_corners_fail(tmp_path, text):
    with pytest.raises(kit.KitError):
        kit.read_corners(limits(tmp_path, text))


# runs

def test_parameters_of_a_stand_in_kit(tmp_path, monkeypatch):
    stand_in_kit(tmp_path, monkeypatch)
    table = kit.parameters(limits(tmp_path, TT + HOT_SS), kit.CONVEYOR_DEVICES, tmp_path / "runs")
    assert list(table) == [("tt", "nfet"), ("tt", "pfet"), ("ss_hot", "nfet"), ("ss_hot", "pfet")]
    expected = {("tt", "nfet"): (100e-6, 0.7), ("tt", "pfet"): (50e-6, 0.9),
                ("ss_hot", "nfet"): (80e-6, 0.7), ("ss_hot", "pfet"): (40e-6, 1.0)}
    for key, (k_value, threshold) in expected.items():
        assert table[key].k == pytest.approx(k_value, rel=1e-4)
        assert table[key].vt == pytest.approx(threshold, abs=1e-4)


def test_command_line_writes_a_table_that_reads_back(tmp_path, monkeypatch):
    stand_in_kit(tmp_path, monkeypatch)
    out = tmp_path / "parameters.csv"
    arguments = ["--limits", str(limits(tmp_path, TT)), "--out", str(out), "--runs", str(tmp_path / "runs")]
    assert kit.main(arguments) == 0
    assert out.read_text().splitlines()[0] == "# generated by python -m arete.kit " + " ".join(arguments[:2])
    table = kit.read_table(out)
    assert table[("tt", "nfet")].k == pytest.approx(100e-6)
    assert table[("tt", "pfet")].vt == pytest.approx(0.9)


def test_stand_in_without_current_fails_naming_the_run(tmp_path, monkeypatch):
    stand_in_kit(tmp_path, monkeypatch, DEAD_DEVICES)
    with pytest.raises(kit.KitError, match="tt_nfet: no rising sqrt"):
        kit.parameters(limits(tmp_path, TT), {"nfet": (1.0, 6.25)}, tmp_path / "runs")


def test_ngspice_failure_names_the_run(tmp_path, monkeypatch):
    stand_in_kit(tmp_path, monkeypatch, "* no devices\n")
    with pytest.raises(kit.KitError, match="tt_pfet"):
        kit.parameters(limits(tmp_path, TT), {"pfet": (0.5, 7.125)}, tmp_path / "runs")


@pytest.mark.parametrize("script, message", [
    ("echo 'garbled output' > sweep.txt\n", "sweep.txt: line 1 is not numeric"),
    ("exit 0\n", "sweep.txt: no sweep output"),
    ("exit 1\n", "ngspice exited with 1"),
])
def test_broken_ngspice_run_names_the_run(tmp_path, monkeypatch, script, message):
    stand_in_kit(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(kit.KitError, match=f"tt_nfet.*{message}"):
        kit.parameters(limits(tmp_path, TT), {"nfet": (1.0, 6.25)}, tmp_path / "runs")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no model library"):
        kit.parameters(limits(tmp_path, TT), kit.CONVEYOR_DEVICES, tmp_path / "runs")


@pytest.mark.parametrize("devices, jobs", [({"mosfet": (1.0, 1.0)}, 2), ({}, 2), ({"nfet": (0.0, 6.25)}, 2),
                                           (kit.CONVEYOR_DEVICES, 0)])
def test_bad_request_fails(tmp_path, devices, jobs):
    with pytest.raises(kit.KitError):
        kit.parameters(limits(tmp_path, TT), devices, tmp_path / "runs", jobs)


# sweep output

@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "720 points"),
    (lambda rows: rows + rows[-1:], "722 points"),
    (lambda rows: rows[:100] + [(0.6, math.nan)] + rows[101:], "line 101"),
    (lambda rows: rows[:100] + rows[101:] + [(3.605, 1e-3)], "point 101"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    path = write_sweep(tmp_path / "sweep.txt", change(square_law(95.4e-6, 0.769, 12.5)))
    with pytest.raises(kit.KitError, match=message):
        kit.read_sweep(path)


def test_sweep_with_three_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0 0\n" * kit.SWEEP_POINTS)
    with pytest.raises(kit.KitError, match="one voltage and one current"):
        kit.read_sweep(path)


def test_pfet_sweep_reads_as_magnitudes(tmp_path):
    rows = kit.read_sweep(write_sweep(tmp_path / "sweep.txt", square_law(47.5e-6, 0.897, 28.5, -1)))
    assert rows[-1][0] == pytest.approx(3.6)


# table

def test_table_round_trip(tmp_path):
    table = {("tt", "nfet"): kit.Parameters(99.82e-6, 0.7715), ("tt", "pfet"): kit.Parameters(50.07e-6, 0.9061)}
    path = tmp_path / "parameters.csv"
    kit.write_table(table, path, "python -m arete.kit")
    assert path.read_text().splitlines()[:3] == ["# generated by python -m arete.kit", kit.TABLE_HEADER,
                                                 "tt,nfet,99.82,0.7715"]
    back = kit.read_table(path)
    assert back[("tt", "nfet")].k == pytest.approx(99.82e-6)
    assert back[("tt", "pfet")].vt == pytest.approx(0.9061)


@pytest.mark.parametrize("text, message", [
    (f"{kit.TABLE_HEADER}\ntt,nfet,99.82,0.7715\n", "generated"),
    ("# generated by hand\ncorner,k,vt\n", "header"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\n", "no parameters"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\ntt,nfet,99.82\n", "3 fields"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\ntt,mosfet,99.82,0.7715\n", "unknown device"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\ntt,nfet,ninety,0.7715\n", "not numeric"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\ntt,pfet,50.07,-0.9061\n", "positive"),
    (f"# generated by hand\n{kit.TABLE_HEADER}\ntt,nfet,99.82,0.7715\ntt,nfet,99.82,0.7715\n", "twice"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "parameters.csv"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such parameter table"):
        kit.read_table(tmp_path / "absent.csv")
