import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "study"))

import ngspice_jobs  # noqa: E402

PLAIN = "set num_threads=1\n"


def case(name):
    return (CASES / f"ngspice_{name}.spice").read_text()


@pytest.fixture
def runs(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setattr(ngspice_jobs, "BUILD", tmp_path)
    return tmp_path


# what a deck asks for

def test_measurements_come_from_meas_print_echo_and_wrdata():
    deck = ("* print commented out\n"
            "meas tran delay when v(b)=0.5 rise=1\n"
            ".measure tran settle trig at=1n targ v(b) val=0.9 rise=1\n"
            "print delay_ns v(b) all\n"
            "print v(b) - v(a)\n"
            'echo "forward = $&forward"\n'
            "echo step written\n"
            "wrdata edge.txt v(b)\n")
    names, files = ngspice_jobs.asked_for(deck)
    assert names == ["delay", "delay_ns", "forward", "settle", "v(b)"]
    assert files == ["edge.txt"]


def test_found_measurement_is_not_missing(tmp_path):
    assert ngspice_jobs.missing("DELAY = 1.5e-09\n", tmp_path, ["delay"], []) == []


@pytest.mark.parametrize("log", ["", "delay = \n", "delay = nan\n", "delay = 1.0x3\n",
                                 "delay = 1e-09\ndelay = inf\n", "delay_ns = 1.0\n"],
                         ids=["absent", "empty", "nan", "garbled", "second-infinite", "longer-name"])
def test_unreadable_measurement_is_missing(tmp_path, log):
    assert ngspice_jobs.missing(log, tmp_path, ["delay"], []) == ["delay"]


def test_empty_or_absent_file_is_missing(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "full.txt").write_text("0 1\n")
    assert ngspice_jobs.missing("", tmp_path, [], ["absent.txt", "empty.txt", "full.txt"]) == ["absent.txt",
                                                                                                 "empty.txt"]


def test_deck_that_asks_for_nothing_is_not_run(runs):
    with pytest.raises(ngspice_jobs.DeckError, match="deck idle .* asks for no measurement"):
        ngspice_jobs.run_decks({"idle": "* idle\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"}, "group", processes=1)
    assert not (runs / "group" / "idle").exists()


# runs

def test_settled_deck_gives_its_measurements(runs):
    logs = ngspice_jobs.run_decks({"settled": case("settled")}, "group", processes=1)
    assert 0.5 < ngspice_jobs.values(logs["settled"], ["forward"], "settled")["forward"] < 0.9
    assert (runs / "group" / "settled" / "forward.txt").stat().st_size > 0


def test_deck_that_stops_short_of_its_figures_fails(runs):
    with pytest.raises(ngspice_jobs.SimulationError,
                       match=r"deck short \(.*short/deck\.spice\) ended without delay, edge\.txt"):
        ngspice_jobs.run_decks({"short": case("stopped_early")}, "group", processes=1)


def test_failed_measurement_fails_with_its_deck(runs):
    with pytest.raises(ngspice_jobs.SimulationError, match=r"deck crossing \(.*crossing/deck\.spice\): .*delay"):
        ngspice_jobs.run_decks({"crossing": case("failed_measure")}, "group", processes=1)


def test_deck_without_an_operating_point_fails(runs):
    with pytest.raises(ngspice_jobs.SimulationError, match=r"deck cycling \(.*cycling/deck\.spice\)"):
        ngspice_jobs.run_decks({"cycling": case("no_operating_point")}, "group", processes=1)


def test_operating_point_past_the_iteration_limits_fails(runs):
    # ngspice falls back to a transient and prints a figure, so only its note shows that Newton gave up
    with pytest.raises(ngspice_jobs.SimulationError,
                       match=r"deck fallback \(.*\): no operating point within the deck's iteration limits"):
        ngspice_jobs.run_decks({"fallback": case("transient_op")}, "group", processes=1)
    assert re.search(r"^v\(a\) = \S+", (runs / "group" / "fallback" / "log.txt").read_text(), re.MULTILINE)


def test_one_failed_deck_fails_the_set(runs):
    decks = {"settled": case("settled"), "short": case("stopped_early")}
    with pytest.raises(ngspice_jobs.SimulationError, match="deck short"):
        ngspice_jobs.run_decks(decks, "group", processes=2)


# model check

def test_studies_run_in_signoffs_mode_with_the_model_check_on():
    assert "set ngbehavior=hsa" in ngspice_jobs.SPICEINIT.splitlines()
    assert "nomodcheck" not in ngspice_jobs.SPICEINIT
    assert "model check on" in ngspice_jobs.model_check()
    assert "model check off" in ngspice_jobs.model_check("set ngbehavior=hsa\nset ng_nomodcheck\n")


def test_model_refused_by_its_check_fails(runs):
    with pytest.raises(ngspice_jobs.SimulationError, match="deck refused .*Pclm = -0.5 is not positive"):
        ngspice_jobs.run_decks({"refused": case("model_check")}, "group", processes=1)


def test_model_check_off_lets_the_refused_model_run(runs):
    logs = ngspice_jobs.run_decks({"unchecked": case("model_check")}, "group", processes=1,
                                  spiceinit=ngspice_jobs.SPICEINIT + "set ng_nomodcheck\n")
    assert ngspice_jobs.values(logs["unchecked"], ["current"], "unchecked")["current"] > 0


def kit_deck(width, fingers):
    return "\n".join([
        f"* nfet_g5v0d10v5 of {width} um in {fingers} fingers at L = 0.5 um",
        f".lib {ngspice_jobs.model_library()} tt",
        "vd d 0 3.3", "vg g 0 1.5",
        f"xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={width} nf={fingers}",
        ".control", "op", "let current = -i(vd)", "print current",
        "showmod m.xm.msky130_fd_pr__nfet_g5v0d10v5 : wmin wmax", ".endc", ".end", ""])


def test_kit_device_is_binned_by_its_finger_in_the_studies_mode(runs):
    log = ngspice_jobs.run_decks({"kit": kit_deck(20, 4)}, "group", processes=1)["kit"]
    bounds = {name: float(value) for name, value in re.findall(r"^\s*(wmin|wmax)\s+(\S+)\s*$", log, re.MULTILINE)}
    assert bounds["wmin"] <= 5e-6 <= bounds["wmax"], bounds


def test_kit_device_is_binned_by_its_whole_width_without_the_mode(runs):
    # without ngbehavior=hsa the combined models bin by W, and the 20 um bin refuses this size
    with pytest.raises(ngspice_jobs.SimulationError, match="Pclm = -0.576224 is not positive"):
        ngspice_jobs.run_decks({"kit": kit_deck(20, 4)}, "group", processes=1, spiceinit=PLAIN)


# no limit in seconds

@pytest.mark.parametrize("folder", ["arete", "study", "blocks"])
def test_no_wall_clock_limit_in_the_sources(folder):
    limit = re.compile(r"\btimeout\b|signal\.alarm|setitimer|\.join\(\s*\d|\.wait\(\s*\d")
    found = [f"{path.relative_to(ROOT)}:{number}" for path in sorted((ROOT / folder).rglob("*.py"))
             for number, line in enumerate(path.read_text().splitlines(), 1) if limit.search(line)]
    assert not found
