import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arete import layouts, magic
from arete.geometry import Cell
from blocks.r2v import build

ROOT = Path(__file__).resolve().parent.parent
CELLS = 5

STUB = """#!{python}
import fcntl, json, os, re, sys, time
from pathlib import Path

record = Path(os.environ["STUB_MAGIC_RECORD"])


def change(step):
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        state = json.loads(record.read_text()) if record.exists() else {{"running": 0, "peak": 0, "runs": 0}}
        state["running"] += step
        state["peak"] = max(state["peak"], state["running"])
        state["runs"] += step > 0
        record.write_text(json.dumps(state))


change(1)
# stay long enough for a second process to start beside this one
time.sleep(0.5)
script = Path(sys.argv[-1]).read_text()
Path(re.search(r"^save (\\S+)$", script, re.M).group(1) + ".mag").write_text("magic\\n")
Path(re.search(r"^gds write (\\S+)$", script, re.M).group(1)).write_text("gds\\n")
change(-1)
"""

DRIVER = """import sys
sys.path.insert(0, {root!r})
from arete import magic
from arete.geometry import Cell
from arete.layouts import job_count

magic.build([Cell(f"cell{{index}}") for index in range({cells})], "out", jobs=job_count())
"""


# job count from make and JOBS

@pytest.mark.parametrize("environment, jobs", [
    ({}, 1),
    ({"MAKEFLAGS": ""}, 1),
    ({"MAKEFLAGS": "k"}, 1),
    ({"MAKEFLAGS": " -j2 --jobserver-auth=fifo:/tmp/GMfifo1"}, 2),
    ({"MAKEFLAGS": "ks -j3 --jobserver-auth=fifo:/tmp/GMfifo1"}, 3),
    ({"MAKEFLAGS": "--jobs=3"}, 3),
    ({"MAKEFLAGS": "-j 4"}, 4),
    ({"MAKEFLAGS": " -j1"}, 1),
    ({"JOBS": "2"}, 2),
    ({"MAKEFLAGS": " -j2 --jobserver-auth=fifo:/tmp/GMfifo1 -- JOBS=5", "JOBS": "5"}, 2),
    ({"MAKEFLAGS": " -- NAME=-j4"}, 1),
    ({"MAKEFLAGS": " -j"}, None),
    ({"MAKEFLAGS": " -j", "JOBS": "3"}, 3),
], ids=["none", "empty", "flags", "j2", "cluster", "long", "spaced", "j1", "variable", "make-first",
        "after-dashes", "bare", "bare-variable"])
def test_job_count(environment, jobs):
    assert layouts.job_count(environment) == jobs


@pytest.mark.parametrize("environment", [
    {"JOBS": "0"}, {"JOBS": "two"}, {"JOBS": "-1"},
    {"MAKEFLAGS": "-j0"}, {"MAKEFLAGS": "-jx"}, {"MAKEFLAGS": "--jobs=x"},
], ids=["jobs-zero", "jobs-word", "jobs-negative", "j0", "j-word", "long-word"])
def test_garbled_job_count_fails(environment):
    with pytest.raises(ValueError, match="not a positive whole number"):
        layouts.job_count(environment)


def test_main_hands_the_job_count_to_magic(monkeypatch, tmp_path):
    class Primitive:
        def __init__(self, name):
            self.cell = Cell(name)

        def write(self, folder):
            pass

    given = {}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "BUILDERS", {name: (lambda name=name: (Primitive(name), None)) for name in "ab"})
    monkeypatch.setattr(build, "compare", lambda primitive, schematic: [])
    monkeypatch.setattr(magic, "build", lambda cells, folder, jobs=None: given.update(jobs=jobs))
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/GMfifo1")
    assert build.main([]) == 0
    assert given == {"jobs": 2}


def test_main_refuses_a_garbled_job_count(monkeypatch, capsys):
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    monkeypatch.setenv("JOBS", "many")
    assert build.main(["r2v"]) == 2
    assert "JOBS" in capsys.readouterr().err


# Magic processes under make, with a stand-in magic on PATH

def under_make(tmp_path, *arguments):
    assert shutil.which("make"), "make is not on PATH"
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stub = bin_folder / "magic"
    stub.write_text(STUB.format(python=sys.executable))
    stub.chmod(0o755)
    (tmp_path / "driver.py").write_text(DRIVER.format(root=str(ROOT), cells=CELLS))
    (tmp_path / "Makefile").write_text(f"layouts:\n\t{sys.executable} driver.py\n")
    record = tmp_path / "record.json"
    # pytest may itself run under make, whose flags would reach this make
    environment = {key: value for key, value in os.environ.items()
                   if key != "JOBS" and not key.startswith(("MAKE", "MFLAGS"))}
    environment.update(PATH=f"{bin_folder}{os.pathsep}{environment['PATH']}", STUB_MAGIC_RECORD=str(record))
    done = subprocess.run(["make", *arguments, "layouts"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    state = json.loads(record.read_text())
    assert state["runs"] == CELLS and state["running"] == 0
    return state["peak"]


def test_make_without_j_runs_one_magic_at_a_time(tmp_path):
    assert under_make(tmp_path) == 1


def test_make_j2_runs_two_magic_processes_at_once(tmp_path):
    assert under_make(tmp_path, "-j", "2") == 2


def test_jobs_variable_without_j(tmp_path):
    assert under_make(tmp_path, "JOBS=3") == 3
