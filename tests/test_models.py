import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "r2v.limits.toml"
FAILURE = re.compile(r"fatal|error|not positive|could not find|aborted|singular|no such vector", re.IGNORECASE)

# each cell between sources, so that its operating point is defined
HARNESS = {
    "lvs_dummy_pair": ("OUT SRC IN 0", ["vout OUT 0 1", "vin IN 0 1", "vsrc SRC 0 0"], "v(out)"),
    "r2v_conveyor": ("VDD 0 VBIAS MTJ PGATE PCASC", ["vdd VDD 0 {vdd}", "vbias VBIAS 0 0.1", "rmtj MTJ 0 500"],
                     "v(mtj)"),
    "r2v_comparator": ("VDD 0 PGATE PCASC ITH N1",
                       ["vdd VDD 0 {vdd}", "vpgate PGATE 0 {vdd - 1.12}", "vpcasc PCASC 0 {vdd - 1.61}",
                        "ith VDD ITH 75u"], "v(n1)"),
    "r2v_buffer": ("VDD 0 N1 MCLK", ["vdd VDD 0 {vdd}", "vn1 N1 0 0"], "v(mclk)"),
    "r2v": ("VDD 0 VBIAS MTJ ITH MCLK", ["vdd VDD 0 {vdd}", "vbias VBIAS 0 0.1", "rmtj MTJ 0 500",
                                         "ith VDD ITH 75u"], "v(mclk)"),
    "ota5": ("VDD 0 INP OUT OUT IBIAS", ["vdd VDD 0 {vdd}", "vinp INP 0 2.0", "ibias VDD IBIAS 20u"], "v(out)"),
}


def corners():
    return [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
            for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def netlist(schematic, folder):
    assert shutil.which("xschem"), "xschem is not on PATH"
    environment = dict(os.environ, ARETE_NETLIST="cell")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "-o", str(folder), str(schematic)], capture_output=True, text=True, timeout=60,
                          env=environment)
    path = folder / f"{schematic.stem}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


# ngspice bins the kit's models by finger width only under ngbehavior=hsa, which signoff's runs and the
# kit's own spinit set; without it a device is binned by its whole width, where more sizes are refused
MODES = {"hsa": "set ngbehavior=hsa\n", "whole_width": ""}


def operating_point(cell, path, corner, folder, mode="hsa"):
    """The log of an operating point of the cell under the kit's combined models, as signoff loads them."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    name, process, vdd, temperature = corner
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), library
    nodes, sources, probe = HARNESS[cell]
    folder.mkdir(parents=True, exist_ok=True)
    # no ng_nomodcheck: a size outside the model's own parameter check must stop the run
    (folder / ".spiceinit").write_text(MODES[mode] + "set num_threads=1\n")
    lines = [f"* operating point of {cell} at {name}", f".lib {library} {process}", f".temp {temperature}",
             f".param vdd={vdd}", f".include {path}", f"xcell {nodes} {cell}", *sources,
             ".control", "op", f"print {probe}", ".endc", ".end", ""]
    (folder / "op.spice").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {cell: netlist(ROOT / "xschem" / f"{cell}.sch", folder) for cell in HARNESS}


def test_every_cell_has_a_harness():
    schematics = {path.stem for path in (ROOT / "xschem").glob("*.sch") if not path.stem.startswith("tb_")}
    assert schematics == set(HARNESS)


@pytest.mark.parametrize("mode", list(MODES))
@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner[0])
@pytest.mark.parametrize("cell", list(HARNESS))
def test_schematic_has_an_operating_point(netlists, tmp_path, cell, corner, mode):
    code, log = operating_point(cell, netlists[cell], corner, tmp_path, mode)
    assert code == 0 and not FAILURE.search(log), log[-2000:]
    assert re.search(rf"^{re.escape(HARNESS[cell][2])} = \S+", log, re.MULTILINE), log[-2000:]


def buffer_with_m14_at_20_um(tmp_path):
    # a deliberate test bug: M14 back at 20 um in 4 fingers, where the whole-width bin's Pclm comes out negative
    text = (ROOT / "xschem" / "r2v_buffer.sch").read_text()
    start = text.index("name=M14\n")
    block = text[start:text.index("}", start)]
    broken = re.sub(r"\nnf=\S+\n", "\nnf=4\n", re.sub(r"\nW=\S+\n", "\nW=20\n", block))
    schematic = tmp_path / "r2v_buffer.sch"
    schematic.write_text(text.replace(block, broken, 1))
    shutil.copy(ROOT / "xschem" / "r2v_buffer.sym", tmp_path / "r2v_buffer.sym")
    return netlist(schematic, tmp_path)


def test_size_outside_the_model_check_fails(tmp_path):
    code, log = operating_point("r2v_buffer", buffer_with_m14_at_20_um(tmp_path), corners()[0], tmp_path / "run",
                                "whole_width")
    assert code != 0 or FAILURE.search(log)
    assert "Pclm" in log


def test_size_refused_by_whole_width_runs_under_finger_binning(tmp_path):
    # the same size takes the finger bin under hsa, as in signoff's runs, and runs there
    code, log = operating_point("r2v_buffer", buffer_with_m14_at_20_um(tmp_path), corners()[0], tmp_path / "run")
    assert code == 0 and not FAILURE.search(log), log[-2000:]
