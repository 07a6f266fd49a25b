import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arete import characterise, crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "characterise_config.toml"


@pytest.fixture(scope="module")
def config():
    return crossings.load_config(CONFIG)


def job_with(tmp_path, values, bench="read", point="tt", seeds=(1, 2, 3), name="job"):
    out = tmp_path / name
    (out / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, out / "spec" / "values.csv")
    return characterise.Job(name, bench, point, ["signoff", "sim"], out, tuple(seeds))


def values_job(tmp_path, lines, seeds=(1, 2, 3), point="tt", name="job"):
    out = tmp_path / name
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value!r},mV,layout\n" for row, where, value in lines))
    return characterise.Job(name, "read", point, ["signoff", "sim"], out, tuple(seeds))


def point(name="tt"):
    return characterise.Point(name, f"stand-in point {name}", "corner")


# planning

@pytest.mark.parametrize("samples, size, expected", [(200, 40, [40] * 5), (41, 40, [21, 20]), (3, 40, [3]),
                                                     (5, 2, [2, 2, 1])])
def test_chunks(samples, size, expected):
    if min(expected) < 2:
        with pytest.raises(characterise.CharacteriseError):
            characterise.chunks(samples, size)
    else:
        assert characterise.chunks(samples, size) == expected


def test_plan_samples_three_corners_in_chunks_and_runs_stretch_benches_at_their_corner(config, tmp_path):
    jobs, points = characterise.plan(config, CONFIG, tmp_path, 6, 3, ["tt", "ss_hot", "ff_hot"], python="python3")
    read = [job for job in jobs if job.bench == "read"]
    chunked = [job for job in read if job.seeds]
    assert len(chunked) == 6
    assert {job.point for job in chunked} == {"tt", "ss_hot", "ff_hot"}
    second = next(job for job in chunked if job.point == "tt" and job.seeds[0] > 3)
    assert second.seeds == (10001, 10002, 10003)
    assert second.command[second.command.index("--seed") + 1] == "1"
    assert second.runs == 4
    assert len(read) == 6 + 4 + len(crossings.CROSSINGS) + len(crossings.WIRE_POINTS)
    crossing = next(job for job in read if job.point == "ss_3v6_cold")
    assert crossing.command[crossing.command.index("--corner") + 1] == "ss_cold"
    assert crossing.command[crossing.command.index("--at") + 1] == "vdd=3.6"
    assert crossing.command[crossing.command.index("-j") + 1] == "1"
    freq = [job for job in jobs if job.bench == "freq"]
    assert [job.point for job in freq] == ["tt"] and not freq[0].seeds
    assert len(points) == 7 + len(crossings.CROSSINGS) + len(crossings.WIRE_POINTS)


def test_a_wire_point_runs_after_the_run_it_scales(config, tmp_path):
    jobs, _ = characterise.plan(config, CONFIG, tmp_path, 6, 3, ["tt"], python="python3")
    order = {job.name: index for index, job in enumerate(jobs)}
    wire = next(job for job in jobs if job.point == "tt_wire_high")
    base = next(job for job in jobs if job.name == wire.needs)
    assert base.point == "tt" and base.seeds[0] == 1
    assert order[base.name] < order[wire.name]
    assert wire.command[wire.command.index("--base") + 1] == str(base.out)


def test_plan_of_an_unknown_sampled_corner_fails(config, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no corner nokit_hot"):
        characterise.plan(config, CONFIG, tmp_path, 6, 3, ["nokit_hot"])


@pytest.mark.parametrize("environment, given, expected", [({"MAKEFLAGS": " -j3 --jobserver-auth=fifo:/x"}, None, 3),
                                                          ({"MAKEFLAGS": " -- CORES=2", "CORES": "2"}, None, 2),
                                                          ({"CORES": "2"}, 5, 5),
                                                          ({}, None, os.cpu_count())])
def test_cores(environment, given, expected):
    assert characterise.cores_to_use(given, environment) == expected


def test_cores_that_are_no_number_fail():
    with pytest.raises(ValueError, match="CORES"):
        characterise.cores_to_use(None, {"CORES": "three"})


# values of one job

def test_collect_a_chunk_of_samples(config, tmp_path):
    found = characterise.collect(job_with(tmp_path, "characterise_values_samples.csv"), config)
    assert found.nominal == {"delay": 7.0}
    assert found.samples == {"high": {1: 120.0, 2: 118.0, 3: 121.5}, "low": {1: 80.0, 2: 78.5, 3: 79.0}}


def test_collect_a_nominal_run(config, tmp_path):
    found = characterise.collect(job_with(tmp_path, "characterise_values_nominal.csv", point="ss_cold", seeds=()),
                                 config)
    assert found.nominal == {"delay": 7.5} and found.samples == {}


@pytest.mark.parametrize("values, message", [
    ("characterise_values_garbled.csv", "cannot read the value '1.2.3'"),
    ("characterise_values_short.csv", "row high has no value at sample 3"),
    ("characterise_values_cut.csv", "3 fields"),
    ("characterise_values_nominal.csv", "row high has no value at sample 1"),
])
def test_a_garbled_or_short_values_file_fails(config, tmp_path, values, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.collect(job_with(tmp_path, values), config)


def test_a_missing_values_file_fails(config, tmp_path):
    job = characterise.Job("job", "read", "tt", ["signoff", "sim"], tmp_path / "never_ran", (1, 2, 3))
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.collect(job, config)


@pytest.mark.parametrize("lines, message", [
    ([("delay", "tt", 7.0), ("delay", "tt", 7.1)], "two values"),
    ([("delay", "tt", 7.0), ("high", "ss_hot sample 1", 100.0), ("low", "ss_hot sample 1", 80.0)], "places"),
    ([("delay", "tt", 7.0), ("high", "tt", 100.0)], "not at a sample"),
    ([("delay", "tt sample 1", 7.0)], "has a value at tt sample 1"),
    ([("delay", "tt", float("inf"))], "not a finite number"),
    ([], "no value of delay"),
])
def test_values_in_the_wrong_place_fail(config, tmp_path, lines, message):
    job = values_job(tmp_path, lines, seeds=())
    if message in ("places", "not at a sample"):
        job.seeds = (1,)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.collect(job, config)


# worst, statistics and seeds

@pytest.mark.parametrize("values, seed", [({1: 120.0, 2: 118.0, 3: 121.5}, 3), ({1: 121.5, 2: 118.0, 3: 120.0}, 1)])
def test_worst_of_a_max_row_is_the_greatest(values, seed):
    assert characterise.worst({"name": "high", "max": 125}, values) == (seed, 121.5)


@pytest.mark.parametrize("values, seed", [({1: 80.0, 2: 78.5, 3: 79.0}, 2), ({1: 78.5, 2: 80.0, 3: 79.0}, 1)])
def test_worst_of_a_min_row_is_the_least(values, seed):
    assert characterise.worst({"name": "low", "min": 75}, values) == (seed, 78.5)


@pytest.mark.parametrize("values, seed", [({1: 76.0, 2: 124.5}, 2), ({1: 124.5, 2: 76.0}, 1)])
def test_worst_of_a_window_is_nearest_either_limit(values, seed):
    assert characterise.worst({"name": "window", "min": 75, "max": 125}, values)[0] == seed


def test_equal_worst_values_take_the_lowest_seed():
    assert characterise.worst({"name": "high", "max": 125}, {7: 121.0, 3: 121.0, 5: 100.0}) == (3, 121.0)


def test_a_row_without_limits_fails():
    with pytest.raises(characterise.CharacteriseError, match="neither min nor max"):
        characterise.worst({"name": "free"}, {1: 1.0})


def test_summary_of_samples(config):
    row = next(row for row in config["spec"] if row["name"] == "low")
    line = characterise.summary(row, point(), {1: 80.0, 2: 78.5, 3: 79.0})
    assert (line["min"], line["max"], line["worst"], line["worst_seed"]) == (78.5, 80.0, 78.5, 2)
    assert line["mean"] == pytest.approx(79.1666667)
    assert line["sigma"] == pytest.approx(0.7637626)
    assert line["runs"] == 3 and line["verdict"] == "met"


def test_summary_of_a_miss_just_past_the_limit(config):
    row = next(row for row in config["spec"] if row["name"] == "high")
    assert characterise.summary(row, point(), {1: 125.0})["verdict"] == "met"
    assert characterise.summary(row, point(), {1: 124.0, 2: 125.001})["verdict"] == "missed"


def write_deck(job, seed, text=None):
    folder = job.out / "spec" / job.bench / f"{job.point}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text if text is not None else f"* run at tt\n.option seed={seed} \n.end\n")


def test_the_worst_sample_is_found_by_its_seed(tmp_path):
    job = characterise.Job("job", "read", "tt", [], tmp_path, (10001, 10002))
    write_deck(job, 10001)
    write_deck(job, 10002)
    assert characterise.sample_deck(job, 10002).parent.name == "tt_sample_10002"


def test_a_missing_or_foreign_sample_deck_fails(tmp_path):
    job = characterise.Job("job", "read", "tt", [], tmp_path, (1, 2))
    with pytest.raises(characterise.CharacteriseError, match="0 decks of sample 2"):
        characterise.sample_deck(job, 2)
    write_deck(job, 2, "* run at tt\n.option seed=3\n")
    with pytest.raises(characterise.CharacteriseError, match="does not run at seed 2"):
        characterise.sample_deck(job, 2)


# the table

def test_table_of_chunks_at_one_corner(config, tmp_path):
    first = values_job(tmp_path, [("delay", "tt", 7.0), ("high", "tt sample 1", 120.0), ("high", "tt sample 2", 121.0),
                                  ("low", "tt sample 1", 80.0), ("low", "tt sample 2", 79.0)], (1, 2), name="first")
    second = values_job(tmp_path, [("delay", "tt", 7.0), ("high", "tt sample 10001", 124.0),
                                   ("high", "tt sample 10002", 119.0), ("low", "tt sample 10001", 76.0),
                                   ("low", "tt sample 10002", 81.0)], (10001, 10002), name="second")
    jobs = [first, second]
    collected = {job.name: characterise.collect(job, config) for job in jobs}
    for job, seed in ((second, 10001), (first, 2)):
        write_deck(job, seed)
    lines = characterise.build_table(config, jobs, [point()], collected, tmp_path, "stand-in")
    found = {line["row"]: line for line in lines}
    assert found["high"]["worst"] == 124.0 and found["high"]["worst_seed"] == 10001 and found["high"]["runs"] == 4
    assert found["low"]["worst"] == 76.0 and found["low"]["worst_seed"] == 10001
    assert found["delay"]["runs"] == "nominal" and found["delay"]["worst_seed"] is None
    csv_lines = (tmp_path / "table.csv").read_text().splitlines()
    assert csv_lines[0] == ",".join(characterise.TABLE_HEADER)
    assert "high,read.high_mv,mV,at most 125,tt,stand-in point tt,4,119,124,121,2.16025,124,10001,met" in csv_lines
    markdown = (tmp_path / "table.md").read_text()
    assert "| high | at most 125 | 124 | mV | tt samples | 10001 | met |" in markdown
    assert "| delay | at most 10 | 7 | ns | tt |  | met |" in markdown


def test_nominal_runs_that_differ_between_chunks_fail(config, tmp_path):
    first = values_job(tmp_path, [("delay", "tt", 7.0)], (), name="first")
    second = values_job(tmp_path, [("delay", "tt", 7.5)], (), name="second")
    collected = {job.name: characterise.collect(job, config) for job in (first, second)}
    with pytest.raises(characterise.CharacteriseError, match="nominal run gave 7.0 and 7.5"):
        characterise.table(config, [first, second], [point()], collected)


def test_table_only_of_a_run_that_never_happened_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "arete.characterise", "--config", str(CONFIG), "--out",
                           str(tmp_path), "--table-only", "--cores", "1", "--samples", "4", "--chunk", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "so no table is written" in done.stderr
    assert not (tmp_path / "table.csv").exists()


# make

def make_commands(tmp_path, *arguments):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    environment = {key: value for key, value in os.environ.items()
                   if key != "PYTHON" and not key.startswith(("MAKE", "MFLAGS"))}
    done = subprocess.run(["make", "-n", *arguments], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_make_characterise_runs_the_driver_after_the_build(tmp_path):
    commands = make_commands(tmp_path, "characterise").splitlines()
    assert commands[-1] == "build/venv/bin/python -m arete.characterise --config signoff/r2v.toml --out build/characterise"
    assert any("blocks.r2v.build" in command for command in commands[:-1])


def test_make_test_never_characterises(tmp_path):
    # ota5's sizing has a --characterise step of its own, so the driver is looked for by its module
    assert "arete.characterise" not in make_commands(tmp_path, "test")
    assert "characterise" not in (ROOT / ".ci" / "run").read_text()


# running

def writer(out, lines, status=0):
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},ns,layout\n" for row, where, value in lines)
    return [sys.executable, "-c", f"import pathlib, sys; folder = pathlib.Path({str(out)!r}) / 'spec'; "
            f"folder.mkdir(parents=True); (folder / 'values.csv').write_text({text!r}); sys.exit({status})"]


def test_run_all_reports_every_job_and_runs_a_wire_point_after_its_base(config, tmp_path):
    base = characterise.Job("read tt", "read", "tt", writer(tmp_path / "base", [("delay", "tt", 7.0)]), tmp_path / "base")
    wire = characterise.Job("read tt_wire_high", "read", "tt_wire_high",
                            writer(tmp_path / "wire", [("delay", "tt_wire_high", 8.0)]), tmp_path / "wire",
                            needs="read tt")
    broken = characterise.Job("read ss_cold", "read", "ss_cold", writer(tmp_path / "broken", [], status=3),
                              tmp_path / "broken", runs=2)
    orphan = characterise.Job("read ss_cold_wire_low", "read", "ss_cold_wire_low", ["false"], tmp_path / "orphan",
                              needs="read ss_cold")
    lines = []
    collected, failed = characterise.run_all([base, broken, wire, orphan], 2, config,
                                             report=lambda text, flush: lines.append(text))
    assert collected["read tt"].nominal == {"delay": 7.0}
    assert collected["read tt_wire_high"].nominal == {"delay": 8.0}
    assert "exited with 3" in failed["read ss_cold"]
    assert "base run read ss_cold failed" in failed["read ss_cold_wire_low"]
    assert len(lines) == 3
    assert lines[-1].startswith("[3/4] ") and lines[-1].endswith("1 jobs and 0 runs left")


def test_a_job_whose_values_are_short_is_a_failure(config, tmp_path):
    job = characterise.Job("read ss_cold", "read", "ss_cold", writer(tmp_path / "short", []), tmp_path / "short")
    collected, failed = characterise.run_all([job], 1, config, report=lambda text, flush: None)
    assert not collected and "no value of delay" in failed["read ss_cold"]


def test_a_partial_plan_keeps_the_base_of_its_wire_point(config, tmp_path):
    jobs, points = characterise.plan(config, CONFIG, tmp_path, 4, 2, ["tt"], python="python3", benches=["read"],
                                     points=["tt_wire_low", "ss_2v9_hot"])
    assert sorted(job.point for job in jobs) == ["ss_2v9_hot", "tt", "tt_wire_low"]
    assert [point.name for point in points] == ["ss_2v9_hot", "tt_wire_low"]
    with pytest.raises(characterise.CharacteriseError, match="no bench or point nokit_wire_high"):
        characterise.plan(config, CONFIG, tmp_path, 4, 2, ["tt"], points=["nokit_wire_high"])


@pytest.mark.parametrize("other, agree", [(92.65736, True), (92.65737 * (1 + 0.9e-4), True),
                                          (92.65737 * (1 + 1.1e-4), False), (92.65737 * (1 - 1.1e-4), False)])
def test_nominal_runs_agree_to_ngspice_tolerances_in_either_order(config, tmp_path, other, agree):
    for order, values in enumerate(((92.65737, other), (other, 92.65737))):
        first = values_job(tmp_path / str(order), [("delay", "tt", values[0])], (), name="first")
        second = values_job(tmp_path / str(order), [("delay", "tt", values[1])], (), name="second")
        collected = {job.name: characterise.collect(job, config) for job in (first, second)}
        if agree:
            lines = characterise.table(config, [first, second], [point()], collected)
            assert any(line["row"] == "delay" and line["worst"] == values[0] for line in lines)
        else:
            with pytest.raises(characterise.CharacteriseError, match="nominal run gave"):
                characterise.table(config, [first, second], [point()], collected)
