import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
TARGET = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)
SLIP = re.compile(r"offset|fuzz", re.IGNORECASE)


def targets(patch):
    found = TARGET.findall(patch.read_text())
    if not found:
        raise ValueError(f"{patch.name} patches no file")
    return found


def copy_targets(patch, folder):
    for name in targets(patch):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)


def dry_run(patch, folder):
    """What keeps the patch from applying exactly in folder: its exit status and every line about an offset or fuzz."""
    assert shutil.which("patch"), "patch is not on PATH"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    problems = [f"patch exited with {done.returncode}"] if done.returncode else []
    problems += [line for line in output.splitlines() if SLIP.search(line)]
    return problems, output


def test_there_are_faults():
    assert FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_applies_without_offset_or_fuzz(patch, tmp_path):
    copy_targets(patch, tmp_path)
    problems, output = dry_run(patch, tmp_path)
    assert not problems, output


# the check itself

@pytest.fixture
def fault(tmp_path):
    patch = ROOT / "tests" / "faults" / "undersized_m3.patch"
    copy_targets(patch, tmp_path)
    return patch, tmp_path / targets(patch)[0]


def test_one_line_above_the_hunk_is_an_offset(fault, tmp_path):
    patch, target = fault
    target.write_text("* one more line\n" + target.read_text())
    problems, _ = dry_run(patch, tmp_path)
    assert any("offset 1 line" in problem for problem in problems), problems


def test_a_changed_context_line_is_fuzz(fault, tmp_path):
    patch, target = fault
    text = target.read_text()
    line = "C {lab_pin.sym} 240 160 2 0 {name=l32 sig_type=std_logic lab=P4}\n"
    assert text.count(line) == 1
    target.write_text(text.replace(line, line.replace("l32", "l33")))
    problems, _ = dry_run(patch, tmp_path)
    assert any("fuzz" in problem for problem in problems), problems


def test_a_missing_target_fails(fault, tmp_path):
    patch, target = fault
    target.unlink()
    problems, _ = dry_run(patch, tmp_path)
    assert any("exited" in problem for problem in problems), problems


def test_a_garbled_patch_fails(fault, tmp_path):
    patch, _ = fault
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(patch.read_text().replace("@@ -156,8 +156,8 @@", "@@ -156,9 +156,8 @@"))
    problems, _ = dry_run(garbled, tmp_path)
    assert any("exited" in problem for problem in problems), problems


def test_a_patch_of_no_file_fails(tmp_path):
    empty = tmp_path / "empty.patch"
    empty.write_text("only text\n")
    with pytest.raises(ValueError, match="patches no file"):
        targets(empty)
