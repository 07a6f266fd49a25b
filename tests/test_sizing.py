import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from arete import kit, sizing

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "r2v_conveyor.sch"
FAILURE = re.compile(r"could not find a valid modelname|^\s*error|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


def corner(name, vdd):
    return kit.Corner(name, "tt", vdd, 27)


TABLE = {
    ("tt", "nfet"): kit.Parameters(95.4e-6, 0.769),
    ("tt", "pfet"): kit.Parameters(47.5e-6, 0.897),
    ("sf_cold", "nfet"): kit.Parameters(142.6e-6, 0.784),
    ("sf_cold", "pfet"): kit.Parameters(61.1e-6, 1.113),
}
CORNERS = [corner("tt", 3.3), corner("sf_cold", 3.0)]


# equations (1) and (2)

def test_equations_by_hand_at_sf_cold():
    # D = 2.9 - 1.113 - 1.113 - 0.1 = 0.574 V; W/L = 18 * 0.1 / (K * 500) / D^2
    points = {(point.corner, point.vdd): point for point in sizing.evaluate(CORNERS, TABLE)}
    point = points[("sf_cold", 2.9)]
    assert point.headroom == pytest.approx(0.574)
    assert point.nmos == pytest.approx(1.8 / (142.6e-6 * 500) / 0.574 ** 2)
    assert point.pmos == pytest.approx(1.8 / (61.1e-6 * 500) / 0.574 ** 2)
    assert point.pmos == pytest.approx(178.8, abs=0.1)
    assert point.nmos == pytest.approx(76.6, abs=0.1)


def test_supplies_reach_both_ends():
    vdds = {(c.name, vdd) for c, vdd in sizing.supplies(CORNERS)}
    assert vdds == {("tt", 2.9), ("tt", 3.3), ("tt", 3.4), ("sf_cold", 2.9), ("sf_cold", 3.0), ("sf_cold", 3.4)}


@pytest.mark.parametrize("threshold_n, threshold_p", [(0.9, 0.7), (0.7, 0.9)])
def test_headroom_takes_the_larger_threshold(threshold_n, threshold_p):
    assert sizing.headroom(3.0, threshold_n, threshold_p) == pytest.approx(3.0 - threshold_p - 0.9 - 0.1)


def test_no_headroom_fails():
    with pytest.raises(sizing.SizingError, match="no headroom"):
        sizing.minimum_aspect(60e-6, 2.0, 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    points = sizing.evaluate(CORNERS[::order], TABLE)
    assert (sizing.worst(points, 1).corner, sizing.worst(points, 1).vdd) == ("sf_cold", 2.9)
    assert (sizing.worst(points, 2).corner, sizing.worst(points, 2).vdd) == ("sf_cold", 2.9)


def test_missing_corner_in_table_fails():
    with pytest.raises(sizing.SizingError, match="no entry"):
        sizing.evaluate([corner("ss_hot", 3.0)], TABLE)


# rounding to whole fingers

PMOS = sizing.GROUPS[1]


def need_for(fingers_per_instance, group=PMOS):
    return fingers_per_instance * group.instances * group.finger_um / group.length_um / sizing.MARGIN / group.stiffness


def test_aspect_just_under_the_bound_is_raised():
    sizes = sizing.size_group(PMOS, need_for(8) * 1.001)
    assert sizes[0].fingers == 10
    assert sizes[0].aspect >= sizes[0].needed * sizing.MARGIN


def test_aspect_just_over_the_bound_is_kept():
    sizes = sizing.size_group(PMOS, need_for(8) * 0.999)
    assert sizes[0].fingers == 8
    assert sizes[0].instances == ("M1A", "M1B")
    assert sizes[0].width_um == pytest.approx(57.0)


def test_clamp_fingers_come_in_fours():
    group = sizing.GROUPS[0]
    sizes = sizing.size_group(group, need_for(13, group))
    assert sizes[0].fingers == 16
    assert sizes[0].instances == ("M3A", "M3B")
    assert [size.instances for size in sizes[1:]] == [("M6A", "M6B")]


def test_clamp_is_twice_the_bound_of_equation_1():
    # equation (1) with the margin and the factor: 76.9 x 1.25 x 2 = 192.3, so two instances of 16 fingers
    # of 6.25 um at L = 1 um, W/L 200
    group = sizing.GROUPS[0]
    assert group.stiffness == sizing.FOLLOWER_STIFFNESS == 2
    sizes = sizing.size_group(group, 76.9)
    assert (sizes[0].fingers, sizes[0].width_um, sizes[0].aspect) == (16, 100.0, 200.0)
    alone = sizing.size_group(dataclasses.replace(group, stiffness=1.0), 76.9)
    assert alone[0].fingers == 8 and alone[0].aspect == 100.0


def test_clamp_just_past_its_stiffened_bound_is_raised():
    group = sizing.GROUPS[0]
    assert sizing.size_group(group, need_for(12, group) * 1.001)[0].fingers == 16
    # 20 fingers of 6.25 um are 125 um, over the model bins' 100 um per instance
    with pytest.raises(sizing.SizingError, match="over 100"):
        sizing.size_group(group, need_for(16, group) * 1.001)


def test_instance_over_100um_fails():
    with pytest.raises(sizing.SizingError, match="over 100"):
        sizing.size_group(PMOS, need_for(16))


# the schematic

def test_schematic_holds_the_sized_values():
    assert sizing.main(["--schematic", str(SCHEMATIC)]) == 0


def test_apply_sets_every_instance():
    sizes = sizing.size_group(PMOS, need_for(10) * 0.999) + sizing.size_group(sizing.GROUPS[0], need_for(12, sizing.GROUPS[0]))
    text = sizing.apply(SCHEMATIC.read_text(), sizes)
    for name in ("M1A", "M1B", "M2A", "M2B", "M4A", "M4B", "M5A", "M5B"):
        block = text[text.index(f"name={name}\n"):]
        assert block.split("}", 1)[0].count("\nW=71.25\n") == 1, name
    block = text[text.index("name=MD16\n"):]
    assert "\nW=14.25\n" in block.split("}", 1)[0]
    for name in ("M3A", "M3B", "M6A", "M6B"):
        block = text[text.index(f"name={name}\n"):]
        assert "\nW=75\n" in block.split("}", 1)[0], name
    block = text[text.index("name=MD1\n"):]
    assert "\nW=50\n" in block.split("}", 1)[0]  # 8 end dummies of 6.25 um on MTJ


def test_schematic_without_an_instance_fails():
    text = SCHEMATIC.read_text().replace("name=M2B\n", "name=M2C\n")
    sizes = sizing.size_group(PMOS, need_for(8) * 0.999)
    with pytest.raises(sizing.SizingError, match="M2B"):
        sizing.apply(text, sizes)


def test_missing_limits_fails(tmp_path):
    assert sizing.main(["--limits", str(tmp_path / "absent.toml"), "--schematic", str(SCHEMATIC)]) == 2


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# generated\nnot,a,table\n1,2\n")
    assert sizing.main(["--table", str(table), "--schematic", str(SCHEMATIC)]) == 2


# an operating point on the sized schematic, so that a size without a model bin fails

def operating_point(schematic, folder):
    assert shutil.which("xschem") and shutil.which("ngspice")
    environment = dict(os.environ, ARETE_NETLIST="cell")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "-o", str(folder), str(schematic)], capture_output=True, text=True, timeout=60,
                          env=environment)
    netlist = folder / "r2v_conveyor.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    # the kit's ngspice library stops pfet_g5v0d10v5 at W = 100 um, where the combined one goes on
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert library.is_file(), library
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.spice").write_text(
        f"* operating point of the sized conveyor\n.lib {library} tt\n.include {netlist}\n"
        "xconveyor VDD 0 VBIAS MTJ PGATE PCASC r2v_conveyor\n"
        "vdd VDD 0 3.3\nvbias VBIAS 0 0.1\nrmtj MTJ 0 500\n.nodeset v(xconveyor.ngate)=1.1\n"
        ".control\nop\nlet value = v(mtj) * 1000\necho \"vmtj = $&value\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_sized_schematic_has_an_operating_point(tmp_path):
    code, log = operating_point(SCHEMATIC, tmp_path)
    assert code == 0 and not FAILURE.search(log), log[-2000:]
    value = float(re.search(r"^vmtj = (\S+)", log, re.MULTILINE).group(1))
    assert 90 <= value <= 110


def test_size_without_a_model_bin_fails(tmp_path):
    # a deliberate test bug: M1A widened past the kit's 100 um bin edge
    text = SCHEMATIC.read_text()
    start = text.index("name=M1A\n")
    block = text[start:text.index("}", start)]
    broken = text.replace(block, re.sub(r"\nW=\S+\n", "\nW=114\n", block), 1)
    schematic = tmp_path / "r2v_conveyor.sch"
    schematic.write_text(broken)
    shutil.copy(SCHEMATIC.with_suffix(".sym"), tmp_path / "r2v_conveyor.sym")
    code, log = operating_point(schematic, tmp_path)
    assert code != 0 or FAILURE.search(log)
