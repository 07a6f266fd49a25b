import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import margins_clamp as study  # noqa: E402
import ngspice_jobs  # noqa: E402
from arete import parasitics  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "margins_clamp_cells.spice").read_text()
READ_DECK = (CASES / "margins_clamp_read.sp").read_text()
# strict, so that a miss that is mended fails until it is taken off the list
LIMITS = {"vmtj_max": 125.0, "vmtj_min": 75.0, "delay": 10.0, "power": 2.5}
WIRES = {"n1": 32.6, "x3_n2": 28.9, "x3_n3": 31.0, "x3_n4": 36.8, "mtj": 41.2}


def subcircuit_lines(text, cell):
    lines = text.splitlines()
    start, end = study.subcircuit_span(lines, cell)
    return lines[start:end + 1]


# limits and wire

def test_limits_of_the_specification():
    limits = study.read_limits()
    assert limits == {"vmtj_max": 125, "vmtj_min": 75, "delay": 10, "power": 2.5}


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vmtj_500_max"\nfigure = "read.vmtj_500_max_mv"\nmax = 125\n')
    with pytest.raises(study.StudyError, match="no row"):
        study.read_limits(path)


def test_wire_summed_as_the_parasitic_table_sums_it():
    wires = study.wire_values(CASES / "margins_clamp_extracted.spice")
    assert wires["n1"] == pytest.approx(10 + 2)
    assert wires["x3_n2"] == pytest.approx(7 + 2)
    assert wires["x3_n3"] == pytest.approx(9)
    assert wires["x3_n4"] == pytest.approx(11.25)
    assert wires["mtj"] == pytest.approx(40 + 1.5)


def test_wire_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="no such file"):
        study.wire_values(tmp_path / "r2v.spice")


def test_wire_of_a_net_without_capacitors_fails(tmp_path):
    path = tmp_path / "r2v.spice"
    path.write_text(".subckt r2v VDD VSS\nC0 n1 VSS 1f\n.ends\n")
    with pytest.raises(parasitics.ParasiticError, match="x3_n2"):
        study.wire_values(path)


def test_wire_of_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "r2v.spice"
    path.write_text(".subckt r2v VDD VSS\nC0 n1 VSS one_femto\n.ends\n")
    with pytest.raises(parasitics.ParasiticError, match="not a number"):
        study.wire_values(path)


# editing the cells

def test_wire_goes_to_vss_in_the_cell_of_each_net():
    text = study.with_wire(CELLS, WIRES)
    assert "Cwire_n1 N1 VSS 32.6000f" in subcircuit_lines(text, "r2v")
    assert "Cwire_mtj MTJ VSS 41.2000f" in subcircuit_lines(text, "r2v")
    buffer = subcircuit_lines(text, "r2v_buffer")
    for net, node in (("x3_n2", "N2"), ("x3_n3", "N3"), ("x3_n4", "N4")):
        assert f"Cwire_{net} {node} VSS {WIRES[net]:.4f}f" in buffer
    assert not any(line.startswith("Cwire") for line in subcircuit_lines(text, "r2v_conveyor"))
    assert buffer[-1].startswith(".ends")


def test_wire_of_an_unknown_net_fails():
    with pytest.raises(study.StudyError, match="x2_p7"):
        study.with_wire(CELLS, {"x2_p7": 3.0})


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_wire_without_capacitance_fails(value):
    with pytest.raises(study.StudyError, match="wire of n1"):
        study.with_wire(CELLS, {"n1": value})


def test_missing_subcircuit_fails():
    with pytest.raises(study.StudyError, match="no subcircuit r2v_buffer"):
        study.add_to(CELLS.replace("r2v_buffer", "r2v_output"), "r2v_buffer", ["C1 N2 VSS 1f"])


def test_subcircuit_without_ends_fails():
    text = CELLS.replace(".ends r2v\n", "")
    with pytest.raises(study.StudyError, match="no .ends"):
        study.add_to(text, "r2v", ["C1 MTJ VSS 1p"])


def test_subcircuit_defined_twice_fails():
    with pytest.raises(study.StudyError, match="defined 2 times"):
        study.subcircuit_span((CELLS + CELLS).splitlines(), "r2v")


def test_exposed_nodes_join_the_conveyor_to_r2v():
    text = study.exposed(CELLS)
    header = subcircuit_lines(text, "r2v_conveyor")[0].split()
    assert header[-3:] == ["NGATE", "N3", "N6"]
    call = [line for line in subcircuit_lines(text, "r2v") if line.startswith("x1 ")][0].split()
    assert call[-4:] == ["X1_NGATE", "X1_N3", "X1_N6", "r2v_conveyor"]
    assert len(call) == len(header) - 1 + 1


def test_exposing_twice_fails():
    with pytest.raises(study.StudyError, match="already"):
        study.exposed(study.exposed(CELLS))


def test_exposing_without_the_conveyor_instance_fails():
    with pytest.raises(study.StudyError, match="no single instance x1"):
        study.exposed(CELLS.replace("x1 VDD", "x9 VDD"))


def test_repeated_instances_sit_on_the_exposed_nodes():
    lines = study.repeated(CELLS, 2)
    assert lines == [
        "XM3B X1_N3 X1_NGATE MTJ VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1",
        "XM6B X1_N6 X1_NGATE VBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1",
    ]
    assert [line.split()[0] for line in study.repeated(CELLS, 4)] == ["XM3B", "XM3C", "XM3D", "XM6B", "XM6C", "XM6D"]


def test_added_devices_come_after_the_buffer():
    variant = study.Variant("x", "test", width_factor=2, capacitor=study.Capacitor(1e-12))
    lines = subcircuit_lines(variant.r2v_cells(CELLS, WIRES), "r2v")
    names = [line.split()[0] for line in lines[1:-1]]
    assert names.index("x3") < names.index("XM3B") < names.index("C31")
    assert "C31 MTJ VSS 1e-12" in lines


def test_conveyor_variant_keeps_to_the_conveyor():
    variant = study.Variant("x", "test", width_factor=2, capacitor=study.NMOS_CAPACITOR,
                            resize=study.START_DETECTOR)
    lines = subcircuit_lines(variant.conveyor_cells(CELLS, WIRES), "r2v_conveyor")
    assert "XM3B N3 NGATE MTJ VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1" in lines
    assert "Cwire_mtj MTJ VSS 41.2000f" in lines
    assert any(line.startswith("XM31 VSS MTJ VSS VSS") for line in lines)
    assert "XM25 NSTART NGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8 nf=2 m=1" in lines


@pytest.mark.parametrize("factor", [1.5, 0])
def test_width_factor_that_is_not_whole_fails(factor):
    with pytest.raises(study.StudyError, match="whole number"):
        study.repeated(CELLS, factor)


def test_repeating_a_device_wider_than_a_bin_fails():
    wide = CELLS.replace("l=1 w=100 nf=16", "l=1 w=100.5 nf=16", 1)
    with pytest.raises(study.StudyError, match="wider than 100"):
        study.repeated(wide, 2)


def test_resized_just_past_the_widest_instance_fails():
    assert "XM25 NSTART NGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1" in \
        study.resized(CELLS, "r2v_conveyor", "XM25", 100, 16)
    with pytest.raises(study.StudyError, match="wider than 100"):
        study.resized(CELLS, "r2v_conveyor", "XM25", 100.5, 16)


def test_garbled_instance_line_fails():
    with pytest.raises(study.StudyError, match="not NAME=VALUE"):
        study.repeated(CELLS.replace("l=1 w=100 nf=16 m=1", "l=1 w100 nf=16 m=1", 1), 2)


def test_missing_instance_fails():
    with pytest.raises(study.StudyError, match="0 instances XM3"):
        study.repeated(CELLS.replace("XM3 ", "XM33 "), 2)


def test_capacitor_device_lines():
    capacitor = study.Capacitor(model=study.PFET, width=96, length=4, fingers=8, instances=2)
    assert capacitor.lines() == [
        "XM31 VSS MTJ VSS VSS sky130_fd_pr__pfet_g5v0d10v5 l=4 w=96 nf=8 m=1",
        "XM32 VSS MTJ VSS VSS sky130_fd_pr__pfet_g5v0d10v5 l=4 w=96 nf=8 m=1",
    ]


# deck editing

def test_steady_values_follow_the_transient():
    deck = study.with_steady(READ_DECK)
    lines = deck.splitlines()
    tran = lines.index("tran 0.2n 350n")
    assert lines[tran + 1] == "meas tran vmtj_500_steady find v(mtj) at=149.5n"
    assert "print vmtj_1k_steady_mv" in lines


@pytest.mark.parametrize("deck", [READ_DECK.replace("tran 0.2n 350n", "tran 0.2n 300n"),
                                  READ_DECK.replace("tran 0.2n 350n", "tran 0.2n 350n\ntran 0.2n 350n")])
def test_deck_without_one_read_transient_fails(deck):
    with pytest.raises(study.StudyError, match="tran 0.2n 350n"):
        study.with_steady(deck)


def test_control_block_replaced_once():
    deck = study.with_control(READ_DECK, ".control\nop\n.endc")
    assert "tran" not in deck and "\nop\n" in deck


def test_deck_without_control_fails():
    with pytest.raises(study.StudyError, match="control"):
        study.with_control(READ_DECK.replace(".control", "*"), ".control\nop\n.endc")


def test_held_state():
    deck = study.held_state(READ_DECK, 1)
    assert "Vstate STATE GND 1\n" in deck and "pwl" not in deck


def test_held_state_without_the_pattern_fails():
    with pytest.raises(study.StudyError, match="Vstate"):
        study.held_state(READ_DECK.replace("Vstate STATE GND pwl", "Vstate STATE GND dc 0 pwl"), 0)


def test_deck_pair_reads_run_and_cells(tmp_path):
    folder = tmp_path / "ff_hot"
    folder.mkdir()
    (folder / "run.sp").write_text(READ_DECK)
    (folder / "cells.spice").write_text(CELLS)
    deck, cells = study.deck_pair(tmp_path, "ff_hot")
    assert deck == READ_DECK and cells == CELLS


def test_deck_pair_without_cells_fails(tmp_path):
    folder = tmp_path / "ff_hot"
    folder.mkdir()
    (folder / "run.sp").write_text(READ_DECK)
    with pytest.raises(study.StudyError, match="no run.sp and cells.spice"):
        study.deck_pair(tmp_path, "ff_hot")


def test_deck_pair_without_the_include_fails(tmp_path):
    folder = tmp_path / "ff_hot"
    folder.mkdir()
    (folder / "run.sp").write_text(READ_DECK.replace(".include cells.spice", ".include other.spice"))
    (folder / "cells.spice").write_text(CELLS)
    with pytest.raises(study.StudyError, match="once"):
        study.deck_pair(tmp_path, "ff_hot")


def test_model_header_stops_at_the_cells():
    head = study.model_header(READ_DECK)
    assert head.rstrip().endswith(".param vdd=3.6") and "xr2v" not in head
    with pytest.raises(study.StudyError, match="cells.spice"):
        study.model_header(READ_DECK.replace(".include cells.spice", ""))


def test_capacitance_deck_drives_the_gate_at_the_bias():
    deck = study.capacitance_deck(study.model_header(READ_DECK), study.NMOS_CAPACITOR)
    assert "Vgate MTJ 0 dc 0.1 ac 1" in deck
    assert "XM32 VSS MTJ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=80 nf=8 m=1" in deck
    assert deck.rstrip().endswith(".end")


# logs

def test_figures_of_a_log():
    figures = study.read_figures((CASES / "margins_clamp_read_log.txt").read_text(), "case")
    assert figures["vmtj_500_max_mv"] == pytest.approx(130.0604)
    assert study.steady_excursion(figures) == pytest.approx((130.0604 - 109.9526, 101.0 - 96.91259))


@pytest.mark.parametrize("name", ["margins_clamp_read_garbled_log.txt", "margins_clamp_read_missing_log.txt"])
def test_garbled_or_cut_log_fails(name):
    with pytest.raises(ngspice_jobs.SimulationError):
        study.read_figures((CASES / name).read_text(), name)


def test_log_with_nan_fails():
    text = (CASES / "margins_clamp_read_log.txt").read_text().replace("1.3006040000e+02", "nan")
    with pytest.raises(ngspice_jobs.SimulationError, match="vmtj_500_max_mv"):
        study.read_figures(text, "case")


def test_shared_reader_refuses_nan():
    text = (CASES / "margins_clamp_read_log.txt").read_text().replace("1.3006040000e+02", "nan")
    with pytest.raises(ngspice_jobs.SimulationError):
        ngspice_jobs.values(text, ("vmtj_500_max_mv",), "case")


# sample figures

def sample(vmtj_max=120.0, vmtj_min=90.0, rise=8.0, fall=7.0, misses=0.0):
    return {"vmtj_500_max_mv": vmtj_max, "vmtj_1k_min_mv": vmtj_min, "tp_rise2fall_ns": rise,
            "tp_fall2rise_ns": fall, "mclk_edge_misses": misses}


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_summary_picks_the_worst_in_either_order(order):
    worse, better = order
    results = {worse: sample(124.0, 80.0, 9.5, 9.0, 1), better: sample(121.0, 85.0, 8.0, 7.0, 0)}
    summary = study.sample_summary(results, LIMITS)
    assert summary["vmtj_500_max"] == (124.0, worse, 0)
    assert summary["vmtj_1k_min"] == (80.0, worse, 0)
    assert summary["tp_rise2fall"] == (9.5, worse, 0)
    assert summary["tp_fall2rise"] == (9.0, worse, 0)
    assert summary["misses"] == 1


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_summary_picks_each_figure_on_its_own(order):
    first, second = order
    results = {first: sample(124.0, 85.0, 8.0, 9.0), second: sample(121.0, 80.0, 9.5, 7.0)}
    summary = study.sample_summary(results, LIMITS)
    assert summary["vmtj_500_max"][1] == first and summary["tp_fall2rise"][1] == first
    assert summary["vmtj_1k_min"][1] == second and summary["tp_rise2fall"][1] == second


def test_summary_counts_just_past_each_limit():
    results = {"past": sample(125.001, 74.999, 10.001, 10.001), "at": sample(125.0, 75.0, 10.0, 10.0)}
    summary = study.sample_summary(results, LIMITS)
    assert [summary[key][2] for key in ("vmtj_500_max", "vmtj_1k_min", "tp_rise2fall", "tp_fall2rise")] == [1] * 4


def test_summary_without_samples_fails():
    with pytest.raises(study.StudyError, match="no samples"):
        study.sample_summary({}, LIMITS)


def headroom_row(low_500=95.0, high_500=120.0, low_1k=90.0, high_1k=105.0, misses=0.0):
    return {"vmtj_500_min_mv": low_500, "vmtj_500_max_mv": high_500, "vmtj_1k_min_mv": low_1k,
            "vmtj_1k_max_mv": high_1k, "mclk_edge_misses": misses}


def test_headroom_holds_at_the_limits():
    assert study.headroom_holds(headroom_row(75.0, 125.0, 75.0, 125.0), LIMITS)


@pytest.mark.parametrize("row", [headroom_row(high_500=125.01), headroom_row(low_500=74.99),
                                 headroom_row(low_1k=74.99), headroom_row(high_1k=125.01),
                                 headroom_row(misses=1)])
def test_headroom_fails_just_past_each_limit(row):
    assert not study.headroom_holds(row, LIMITS)


# step and AC runs

def step_rows(before=1.0, after=0.9, tau=1e-9, period=None):
    """A step at 50.5 ns, first order, or a damped cosine when a period is given."""
    rows = []
    for index in range(6001):
        moment = 40e-9 + index * 0.01e-9
        value = before
        if moment >= 50.5e-9:
            elapsed = moment - 50.5e-9
            shape = math.cos(2 * math.pi * elapsed / period) if period else 1.0
            value = after + (before - after) * math.exp(-elapsed / tau) * shape
        rows.append([moment, 0.1, value, value])
    return rows


def test_step_without_overshoot():
    found = study.step_response(step_rows(), 2)
    assert found["before"] == pytest.approx(1.0)
    assert found["final"] == pytest.approx(0.9, abs=1e-6)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["crossings"] == 0


@pytest.mark.parametrize("after", [0.9, 1.1])
def test_step_with_ringing_in_either_direction(after):
    # e^(-t / tau) cos(w t) with tau = T = 4 ns peaks past the final value where tan(w t) = -1 / (w tau),
    # at w t = pi - 0.159, giving e^(-(pi - 0.159) / (2 pi)) cos(0.159) = 0.614
    found = study.step_response(step_rows(after=after, tau=4e-9, period=4e-9), 3)
    assert found["overshoot_pct"] == pytest.approx(61.4, abs=0.1)
    assert found["crossings"] >= 5


def test_flat_node_has_no_step():
    with pytest.raises(study.StudyError, match="no step"):
        study.step_response(step_rows(before=1.0, after=1.0), 2)


def test_step_without_points_in_a_window_fails():
    rows = [row for row in step_rows() if row[0] > 49.6e-9]
    with pytest.raises(study.StudyError, match="no time point"):
        study.step_response(rows, 2)


def excursion_rows(peak=0.02, tau=1e-9, dip=0.0):
    rows = []
    for index in range(6001):
        moment = 40e-9 + index * 0.01e-9
        value = 0.1
        if 49.5e-9 <= moment < 50.5e-9:
            value += peak * (moment - 49.5e-9) / 1e-9
        elif moment >= 50.5e-9:
            elapsed = moment - 50.5e-9
            value += peak * math.exp(-elapsed / tau) - dip * math.sin(math.pi * min(elapsed, 4e-9) / 4e-9)
        rows.append([moment, value, 1.0, 2.0])
    return rows


def test_excursion_peak_and_settling():
    found = study.excursion_response(excursion_rows())
    assert found["peak_mv"] == pytest.approx(20.0, rel=1e-3)
    assert found["dip_pct"] == pytest.approx(0.0, abs=1e-6)
    # 20 mV exp(-t / 1 ns) falls to 1 mV at t = ln 20 ns
    assert found["settle_ns"] == pytest.approx(math.log(20), abs=0.02)


def test_excursion_dip_below_the_final_value():
    found = study.excursion_response(excursion_rows(dip=0.004))
    assert 5 < found["dip_pct"] < 25
    assert found["crossings"] >= 1


def test_excursion_that_does_not_rise_fails():
    rows = [[row[0], 0.1, 1.0, 2.0] for row in excursion_rows()]
    with pytest.raises(study.StudyError, match="does not rise"):
        study.excursion_response(rows)


@pytest.mark.parametrize("peak, rises", [(study.RISE_MIN * 1.1, True), (study.RISE_MIN * 0.9, False)])
def test_excursion_just_either_side_of_the_smallest_rise(peak, rises):
    rows = excursion_rows(peak=peak)
    if rises:
        assert study.excursion_response(rows)["peak_mv"] == pytest.approx(peak * 1e3, rel=1e-3)
    else:
        with pytest.raises(study.StudyError, match="does not rise"):
            study.excursion_response(rows)


def test_band_crossings_need_the_whole_band():
    assert study.band_crossings([1.0, 0.5, 1.5, 0.5, 1.0], 1.0, 0.2) == 2
    assert study.band_crossings([1.0, 0.9, 1.1, 0.9, 1.0], 1.0, 0.2) == 0


def single_pole(frequency, resistance=500.0, count=241):
    rows = []
    for index in range(count):
        hertz = 1e5 * 10 ** (index / 40)
        rows.append([hertz, resistance / math.sqrt(1 + (hertz / frequency) ** 2)])
    return rows


@pytest.mark.parametrize("pole", [3e8, 1.2e9])
def test_corner_frequency_of_a_single_pole(pole):
    frequency, resistance = study.corner_frequency(single_pole(pole))
    assert frequency == pytest.approx(pole, rel=0.01)
    assert resistance == pytest.approx(500.0, rel=1e-6)


def test_corner_frequency_past_the_sweep_fails():
    with pytest.raises(study.StudyError, match="never falls"):
        study.corner_frequency(single_pole(1e12))


@pytest.mark.parametrize("rows", [[[1e5, 500.0], [1e6, 400.0]], [[1e5, 500.0], [0.0, 300.0], [1e7, 100.0]],
                                  [[1e5, -500.0], [1e6, 300.0], [1e7, 100.0]]])
def test_corner_frequency_of_short_or_garbled_points_fails(rows):
    with pytest.raises(study.StudyError):
        study.corner_frequency(rows)


def test_rows_of_a_missing_or_garbled_file_fail(tmp_path):
    with pytest.raises(study.StudyError, match="was not written"):
        study.rows_of(tmp_path / "ac.txt", 2)
    (tmp_path / "ac.txt").write_text("1e5 500\n1e6\n")
    with pytest.raises(ngspice_jobs.SimulationError, match="columns"):
        study.rows_of(tmp_path / "ac.txt", 2)


def test_report_names_no_machine_path():
    assert study.relative("/srv/ci/build/extracted/r2v.spice") == "build/extracted/r2v.spice"
    assert study.relative("/srv/build/ci/build/extracted/r2v.spice") == "build/extracted/r2v.spice"
    assert study.relative("/srv/ci/r2v.spice") == "r2v.spice"


# calculation and area

def test_follower_excursion():
    # 200 uA, dR 250 ohm, R 750 ohm, 2 mS: 50 mV / 2.5
    assert study.follower_excursion(200e-6, 2e-3) == pytest.approx(0.020)


@pytest.mark.parametrize("current, conductance", [(0.0, 2e-3), (200e-6, 0.0)])
def test_follower_without_current_or_conductance_fails(current, conductance):
    with pytest.raises(study.StudyError):
        study.follower_excursion(current, conductance)


def test_ramp_lag():
    assert study.ramp_lag(0.0) == 1.0
    tau = 0.2e-9
    assert study.ramp_lag(tau) == pytest.approx((0.5 - 0.2 * (1 - math.exp(-2.5))) / 0.5)
    assert study.ramp_lag(1e-6) == pytest.approx(0.5e-9 / 2e-6, rel=1e-3)


def test_ramp_lag_with_a_negative_time_constant_fails():
    with pytest.raises(study.StudyError):
        study.ramp_lag(-1e-12)


def test_node_resistance():
    assert study.node_resistance(1 / 750) == pytest.approx(375.0)


def test_row_area_by_the_rules():
    bare, ringed = study.row_area(8, 10.0, 4.0)
    width = 10 * 4.29 + 0.29
    assert bare == pytest.approx(width * 10.9)
    assert ringed == pytest.approx((width + 1.32) * (10.9 + 1.32))
    _, welled = study.row_area(8, 10.0, 4.0, well=True)
    assert welled == pytest.approx((width + 1.98) * (10.9 + 1.98))


def test_row_area_in_two_rows():
    bare, _ = study.row_area(16, 10.0, 4.0, rows=2)
    assert bare == pytest.approx((10 * 4.29 + 0.29) * 2 * 10.9)


@pytest.mark.parametrize("fingers, width, length", [(0, 10.0, 4.0), (8, 0.0, 4.0), (8, 10.0, 0.0)])
def test_empty_row_fails(fingers, width, length):
    with pytest.raises(study.StudyError):
        study.row_area(fingers, width, length)


def test_added_area_of_each_kind():
    assert study.added_area(study.Variant("a", "baseline")) == (0.0, 0.0)
    assert study.added_area(study.Variant("c", "ideal", capacitor=study.Capacitor(1e-12))) is None
    bare, _ = study.added_area(study.Variant("b", "wide", width_factor=2))
    assert bare == pytest.approx(study.row_area(32, 6.25, 1.0, rows=2)[0])
