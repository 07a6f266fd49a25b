import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(tmp_path, *arguments):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    # pytest may itself run under make test, whose variables would reach this make
    environment = {key: value for key, value in os.environ.items()
                   if key != "PYTHON" and not key.startswith(("MAKE", "MFLAGS"))}
    done = subprocess.run(["make", "-n", *arguments], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_fresh_copy_makes_its_venv(tmp_path):
    commands = dry_run(tmp_path, "install")
    assert "python3 -m venv build/venv" in commands
    assert "build/venv/bin/python -m pip install --quiet -e '.[test]'" in commands


def test_test_target_runs_pytest_in_the_venv(tmp_path):
    commands = dry_run(tmp_path, "test").splitlines()
    venv = commands.index("python3 -m venv build/venv")
    pytest = commands.index("build/venv/bin/python -m pytest -q")
    assert venv < pytest


def test_python_on_the_command_line_skips_the_venv(tmp_path):
    commands = dry_run(tmp_path, "install", "PYTHON=python3")
    assert "venv" not in commands
    assert "python3 -m pip install --quiet --no-deps -e ." in commands


def test_signoff_is_the_last_step(tmp_path):
    commands = dry_run(tmp_path, "all").splitlines()
    assert commands[-1] == "signoff run signoff/r2v.toml"
