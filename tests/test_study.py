import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import conveyor_topology  # noqa: E402
import kit_provisional  # noqa: E402
import long_hold  # noqa: E402
import wire_scaling  # noqa: E402
import ngspice_jobs  # noqa: E402

HALF = conveyor_topology.TOGGLE_PERIOD / 2
STEP = 0.1e-9


# kit parameters

def square_law_sweep(k_value, threshold, aspect, polarity=1):
    rows = []
    for index in range(0, 721):
        gate = index * 0.005
        current = 0.5 * k_value * aspect * max(gate - threshold, 0.0) ** 2
        rows.append((polarity * gate, current))
    return rows


@pytest.mark.parametrize("polarity", [1, -1])
def test_extract_recovers_square_law_parameters(polarity):
    k_value, threshold, aspect = 95.4e-6, 0.769, 10.0
    found_k, found_threshold = kit_provisional.extract(square_law_sweep(k_value, threshold, aspect, polarity), aspect)
    assert found_k == pytest.approx(k_value, rel=1e-3)
    assert found_threshold == pytest.approx(threshold, abs=0.005)


def test_extract_without_current_fails():
    rows = [(index * 0.005, 0.0) for index in range(100)]
    with pytest.raises(ngspice_jobs.SimulationError):
        kit_provisional.extract(rows, 10.0)


def test_minimum_aspect_by_hand():
    # sf_cold at 2.9 V: D = 2.9 - 1.113 - 1.113 - 0.1 = 0.574 V
    room = kit_provisional.headroom(2.9, 0.784, 1.113, 0.1)
    assert room == pytest.approx(0.574)
    expected = 18 * 0.1 / (61.1e-6 * 500) / 0.574 ** 2
    assert kit_provisional.minimum_aspect(61.1e-6, 2.9, 0.784, 1.113, 0.1, 500) == pytest.approx(expected)
    assert expected == pytest.approx(178.8, abs=0.1)


@pytest.mark.parametrize("threshold_n, threshold_p", [(0.9, 0.7), (0.7, 0.9)])
def test_headroom_takes_the_larger_threshold(threshold_n, threshold_p):
    room = kit_provisional.headroom(3.0, threshold_n, threshold_p, 0.1)
    assert room == pytest.approx(3.0 - threshold_p - 0.9 - 0.1)


def test_no_headroom_fails():
    with pytest.raises(ValueError, match="no headroom"):
        kit_provisional.minimum_aspect(60e-6, 2.0, 1.0, 1.0, 0.1, 500)


# toggle windows

def toggle_rows(periods=3, low=0.101, high=0.099, glitch=None):
    rows = []
    stop = periods * conveyor_topology.TOGGLE_PERIOD
    for index in range(round(stop / STEP) + 1):
        time_point = index * STEP
        state = int(time_point // HALF) % 2
        value = low if state == 0 else high
        if glitch and abs(time_point - glitch[0]) < STEP / 2:
            value = glitch[1]
        rows.append((time_point, value, float(state)))
    return rows


def test_window_limits_by_state():
    limits, _ = conveyor_topology.window_limits(toggle_rows())
    assert limits[500] == pytest.approx((101.0, 101.0))
    assert limits[1000] == pytest.approx((99.0, 99.0))


@pytest.mark.parametrize("low, high", [(0.101, 0.099), (0.099, 0.101)])
def test_window_limits_keep_states_apart(low, high):
    limits, _ = conveyor_topology.window_limits(toggle_rows(low=low, high=high))
    assert limits[500][0] == pytest.approx(low * 1000)
    assert limits[1000][0] == pytest.approx(high * 1000)


def test_glitch_just_inside_the_window_is_seen():
    start = 2 * HALF + 10e-9
    limits, _ = conveyor_topology.window_limits(toggle_rows(glitch=(start + 0.2e-9, 0.080)))
    assert limits[500][0] == pytest.approx(80.0)


def test_glitch_just_before_the_window_is_not_seen():
    start = 2 * HALF + 10e-9
    limits, _ = conveyor_topology.window_limits(toggle_rows(glitch=(start - 0.2e-9, 0.080)))
    assert limits[500][0] == pytest.approx(101.0)


def test_settling_counts_the_last_excursion():
    rows = toggle_rows(glitch=(2 * HALF + 3e-9, 0.090))
    _, settle = conveyor_topology.window_limits(rows)
    assert settle[1.0] == pytest.approx(3e-9, abs=STEP)


def test_too_short_a_run_fails():
    with pytest.raises(ngspice_jobs.SimulationError):
        conveyor_topology.window_limits(toggle_rows(periods=1))


def test_settle_time_outside_the_target_is_none():
    rows = [(0.0, 0.0), (1e-6, 0.05), (2e-6, 0.08)]
    assert conveyor_topology.settle_time(rows, 0.09, 0.11) is None


def test_settle_time_is_the_last_time_outside():
    rows = [(0.0, 0.0), (1e-6, 0.1), (2e-6, 0.2), (3e-6, 0.1), (4e-6, 0.1)]
    assert conveyor_topology.settle_time(rows, 0.09, 0.11) == pytest.approx(2e-6)


# simulator output

def test_values_missing_name_fails():
    with pytest.raises(ngspice_jobs.SimulationError, match="missing vmtj"):
        ngspice_jobs.values("isupply = 1.0\n", ["vmtj", "isupply"], "deck")


def test_values_garbled_number_fails():
    with pytest.raises(ngspice_jobs.SimulationError, match="cannot read"):
        ngspice_jobs.values("vmtj = 1.0x3\n", ["vmtj"], "deck")


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 2\n1 2\n")
    with pytest.raises(ngspice_jobs.SimulationError, match="columns"):
        ngspice_jobs.table_file(path, 3)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n")
    with pytest.raises(ngspice_jobs.SimulationError, match="no data"):
        ngspice_jobs.table_file(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice_jobs.table_file(tmp_path / "absent.txt", 2)


# sizes against equations (1) and (2)

def test_size_just_under_the_margin_fails():
    instances = conveyor_topology.read_subcircuit()
    drawn = conveyor_topology.aspect(conveyor_topology.devices(instances)["M1"])
    need = drawn / conveyor_topology.MARGIN
    rows = [("tt", 3.3, 1.0, 10.0, need * 1.001)]
    with pytest.raises(SystemExit, match="M1"):
        conveyor_topology.check_sizes(instances, rows)
    rows = [("tt", 3.3, 1.0, 10.0, need * 0.999)]
    conveyor_topology.check_sizes(instances, rows)


# the long 1 kohm hold (study/long_hold.py)

READ_DECK = """* a read deck cut short
Vstate STATE GND pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1)
Cload MCLK GND 600f m=1
.control
tran 0.2n 350n
meas tran x find v(mtj) at=60n
.endc
.end
"""


def test_turned_over_starts_in_the_1k_state():
    deck = long_hold.turned_over(READ_DECK)
    assert "Vstate STATE GND pwl(0 1 49.5n 1 50n 0.5 50.5n 0 60n 0)" in deck
    assert "Cload MCLK GND 600f m=1" in deck


@pytest.mark.parametrize("line, message", [
    ("", "no single"),
    ("Vstate STATE GND pwl(0 0 49.5n)", "odd number"),
    ("Vstate STATE GND pwl(0 0 49.5n x)", "not a number"),
])
def test_turned_over_refuses_a_garbled_pattern(line, message):
    deck = READ_DECK.replace("Vstate STATE GND pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1)", line)
    with pytest.raises(ngspice_jobs.SimulationError, match=message):
        long_hold.turned_over(deck)


def test_control_block_is_replaced_once():
    deck = long_hold.with_control(READ_DECK, 3.3)
    assert "meas tran cross_6 when v(mclk)=1.65 cross=6" in deck and "find v(mtj)" not in deck
    with pytest.raises(ngspice_jobs.SimulationError, match="control"):
        long_hold.with_control(READ_DECK.replace(".control", "*"), 3.3)


def test_delays_by_toggle():
    crossings = [50e-9 + 6e-9, 100e-9 + 8e-9, 150e-9 + 6.1e-9, 200e-9 + 8e-9, 250e-9 + 6e-9, 300e-9 + 8e-9]
    assert long_hold.delays(crossings) == pytest.approx([6e-9, 8e-9, 6.1e-9, 8e-9, 6e-9, 8e-9])


@pytest.mark.parametrize("when", [100e-9, 50e-9 - 1e-12])
def test_crossing_just_outside_its_period_fails(when):
    crossings = [when, 108e-9, 156e-9, 208e-9, 256e-9, 308e-9]
    with pytest.raises(ngspice_jobs.SimulationError, match="outside the period of toggle 1"):
        long_hold.delays(crossings)


def test_missing_crossing_fails():
    with pytest.raises(ngspice_jobs.SimulationError, match="5 MCLK crossings"):
        long_hold.delays([56e-9, 108e-9, 156e-9, 208e-9, 256e-9])


@pytest.mark.parametrize("later", [(6.0e-9, 6.2e-9), (6.2e-9, 6.0e-9)])
def test_first_delay_against_the_slower_later_one_in_both_orders(later):
    found = [6.1e-9, 8e-9, later[0], 8e-9, later[1], 8e-9]
    assert "-0.100 ns against the later ones" in long_hold.report("tt", found)


def test_crossings_against_a_hand_calculation(tmp_path):
    # MCLK ramps through 1.65 V at known times: 0 to 3.3 V over 55 to 56 ns crosses at 55.5 ns, and so on
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    edges = [55e-9, 108e-9, 156.2e-9, 207e-9, 255e-9, 309e-9]
    points, level = ["0 0"], 0.0
    for start in edges:
        points.append(f"{start * 1e9:g}n {level:g}")
        level = 3.3 - level
        points.append(f"{(start + 1e-9) * 1e9:g}n {level:g}")
    deck = "\n".join(["* MCLK of known crossings", f"vmclk MCLK 0 pwl({' '.join(points)})",
                       "rload MCLK 0 1k", long_hold.control(3.3), ".end", ""])
    (tmp_path / "deck.spice").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    names = [f"cross_{k}" for k in range(1, 7)]
    found = ngspice_jobs.values(done.stdout, names, "deck")
    assert long_hold.delays([found[name] for name in names]) == pytest.approx(
        [5.5e-9, 8.5e-9, 6.7e-9, 7.5e-9, 5.5e-9, 9.5e-9], abs=1e-12)


def test_signoff_deck_makes_its_include_absolute(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text("* cells\n")
    assert f".include {folder.resolve()}/cells.spice" in ngspice_jobs.signoff_deck(tmp_path, "tt")


def test_signoff_deck_without_its_cells_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(SystemExit, match="run make first"):
        ngspice_jobs.signoff_deck(tmp_path, "tt")


# wire scaling (study/wire_scaling.py)

SMALL = Path(__file__).resolve().parent / "cases" / "parasitics_small.spice"


def wire_after(text, net, tmp_path):
    path = tmp_path / "scaled.spice"
    path.write_text(text)
    return wire_scaling.parasitics.wire(wire_scaling.parasitics.capacitors(path, "r2v"), net)


def test_n1_scaled_to_half_its_wire_by_hand(tmp_path):
    # N1 has 13.112 fF to other nets in the small case, so 6.556 fF is a factor of one half
    text = SMALL.read_text()
    scale = wire_scaling.factors(text, {"n1": 6.556})
    assert scale["n1"] == pytest.approx(0.5)
    result = wire_scaling.scaled(text, scale)
    assert wire_after(result, "n1", tmp_path) == pytest.approx(6.556)
    assert "Cw2 n1__label9xn1 n1__label9xn2 5e-15" in result
    assert wire_after(result, "x3_n2", tmp_path) == pytest.approx(7.0 + 0.3)


def test_capacitor_between_two_chosen_nets_takes_the_smaller_factor(tmp_path):
    for scale in ({"n1": 0.5, "x3_n2": 0.25}, {"n1": 0.25, "x3_n2": 0.5}):
        result = wire_scaling.scaled(SMALL.read_text(), scale)
        line = next(line for line in result.splitlines() if line.startswith("Cw1 "))
        assert float(line.split()[3]) == pytest.approx(0.6e-15 * 0.25)


def test_net_without_capacitors_fails():
    with pytest.raises(wire_scaling.parasitics.ParasiticError, match="net x9_absent"):
        wire_scaling.factors(SMALL.read_text(), {"x9_absent": 10.0})
    with pytest.raises(ngspice_jobs.SimulationError, match="no capacitor"):
        wire_scaling.scaled(SMALL.read_text(), {"x9_absent": 0.5})


def test_garbled_capacitor_fails():
    text = SMALL.read_text().replace("Cw0 n1__label9xn1 VSS 1e-14", "Cw0 n1__label9xn1 VSS 1e-14x")
    with pytest.raises(wire_scaling.parasitics.ParasiticError, match="not a number"):
        wire_scaling.scaled(text, {"n1": 0.5})
    with pytest.raises(wire_scaling.parasitics.ParasiticError, match="cut short"):
        wire_scaling.scaled(SMALL.read_text().replace("Cw0 n1__label9xn1 VSS 1e-14", "Cw0 n1__label9xn1"),
                            {"n1": 0.5})


@pytest.mark.parametrize("first, second", [(10.2, 9.8), (9.8, 10.2)])
def test_worst_deck_in_both_orders(first, second):
    results = {"a": {"tp_rise2fall_ns": first}, "b": {"tp_rise2fall_ns": second}}
    assert wire_scaling.worst(results, "tp_rise2fall_ns") == ("a" if first > second else "b", 10.2)
    assert wire_scaling.worst(results, "tp_rise2fall_ns", greatest=False) == ("b" if first > second else "a", 9.8)


def test_garbled_variant_fails():
    assert wire_scaling.parse_variant(["n1_15", "N1=15"]) == ("n1_15", {"n1": 15.0})
    with pytest.raises(SystemExit, match="not NET=FF"):
        wire_scaling.parse_variant(["n1_15", "n1"])
    with pytest.raises(SystemExit, match="at least one"):
        wire_scaling.parse_variant(["n1_15"])


def test_delay_limit_is_the_specifications():
    assert wire_scaling.delay_limit() == 10


# the freq bench beside the schematic with lumped wire

def test_freq_wire_reads_the_bench_log_and_fails_on_a_garbled_one():
    import freq_wire

    text = ("freq_point = 0 rate_mhz = 10 swing_mv = 2000\nfreq_point = 1 rate_mhz = 100 swing_mv = 1600\n"
            "freq_point = 2 rate_mhz = 200 swing_mv = 1200\nfreq_points = 3\n")
    assert freq_wire.f3db_of(text, "log", 3.3) == pytest.approx(134.63, abs=0.01)
    with pytest.raises(ngspice_jobs.SimulationError, match="log: .*freq_points"):
        freq_wire.f3db_of(text.replace("freq_points = 3\n", ""), "log", 3.3)


def test_noise_hold_replaces_the_control_script_and_holds_the_buffer():
    import noise_hold
    deck = "* noise\nR1 a 0 1\n.control\nop\ntran 1n 10n\n.endc\n.end\n"
    held = noise_hold.with_control(deck, noise_hold.HELD["extracted"])
    assert "tran" not in held and held.count(".control") == 1 and held.count(".endc") == 1
    assert "Cheld0 mclk 0 1" in held and "Cheld3 xr2v.x3_n2 0 1" in held
    assert "noise v(xr2v.n1) iin" in held
    assert held.index("noise v(xr2v.n1)") < held.index("ac lin")
    live = noise_hold.with_control(deck, ())
    assert "Cheld" not in live


@pytest.mark.parametrize("deck", ["* no control\nR1 a 0 1\n.end\n",
                                  "* two\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_noise_hold_refuses_a_deck_without_one_control_script(deck):
    import noise_hold
    with pytest.raises(noise_hold.ngspice_jobs.DeckError):
        noise_hold.with_control(deck, ())
