import os
import shutil
import subprocess
from pathlib import Path

import pytest

from arete import magic, ringcheck, routing
from arete.compare import compare
from arete.devices import ParameterError
from arete.netlist import read
from blocks.ota5 import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """ota5 as make netlists writes it."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("netlist")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-o",
                           str(folder), str(ROOT / "xschem" / "ota5.sch")], capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, ARETE_NETLIST="cell"))
    assert done.returncode == 0 and (folder / "ota5.spice").is_file(), done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def built(netlists):
    return cells.ota5(str(netlists))


def stand_in(name):
    return read(CASES / f"ota5_layout_{name}.spice", "ota5")


def size(cell):
    x0, y0, x1, y1 = cell.bbox()
    return x1 - x0, y1 - y0


# the cell as the schematic holds it

def test_layout_agrees_with_the_schematic(built):
    block, schematic = built
    assert compare(block, schematic) == []


def test_aspect_ratio_is_between_half_and_two(built):
    width, height = size(built[0].cell)
    assert 0.5 <= height / width <= 2


def test_pair_takes_two_rows_when_its_count_allows(built):
    nmos = built[0].parts[0]
    pair = nmos.cell.match["matched"][0]
    fingers = built[1].device("M1").nf
    assert pair["pattern"] == ("ABBA/BAAB" if fingers % 8 == 0 else "ABBA")
    assert pair["devices"] == ["M1", "M2"] and pair["common"] == "TAIL"


def test_groups_share_their_rings(built):
    nmos, pmos = built[0].parts
    assert set(nmos.cell.match["ring_shared_by"]) == {"M1", "M2", "M5", "M6"}
    assert set(pmos.cell.match["ring_shared_by"]) == {"M3", "M4"}
    assert [entry["devices"] for entry in nmos.cell.match["matched"]] == [["M1", "M2"], ["M6", "M5"]]
    assert [entry["devices"] for entry in pmos.cell.match["matched"]] == [["M3", "M4"]]


def test_pair_is_routed_as_its_mirror_image(built):
    nmos = built[0].parts[0]
    pair = next(part for part in nmos.parts if part.primitive == "differential pair")
    dx = nmos.offsets[nmos.parts.index(pair)][0]
    strips = [span for row in pair.array.rows for span in row["x"]]
    axis2 = 2 * dx + min(x0 for x0, _ in strips) + max(x1 for _, x1 in strips)
    middle = lambda net: nmos.trunks[net].x0 + nmos.trunks[net].x1
    assert middle("TAIL") == axis2
    assert middle("X") + middle("OUT") == 2 * axis2 and middle("X") < middle("OUT")
    assert middle("INP") + middle("INN") == 2 * axis2 and middle("INP") < middle("INN")
    for first, second in (("X", "OUT"), ("INP", "INN")):
        assert nmos.trunks[first].height == nmos.trunks[second].height


def test_load_takes_its_source_on_its_centre_line(built):
    pmos = built[0].parts[1]
    load = pmos.parts[0]
    dx = pmos.offsets[0][0]
    strips = [span for row in load.array.rows for span in row["x"]]
    assert pmos.trunks["VDD"].x0 + pmos.trunks["VDD"].x1 == 2 * dx + strips[0][0] + strips[-1][1]


def test_drains_reach_the_load_on_trunks_of_one_length(built):
    block = built[0]
    assert block.trunks["X"].height == block.trunks["OUT"].height


def test_ring_and_dummy_check_passes(built, netlists, tmp_path):
    block = built[0]
    magic.build([block.cell], tmp_path, jobs=1)
    block.write(tmp_path)
    report = ringcheck.check(tmp_path / "gds" / "ota5.gds", ["ota5"], schematic_dir=netlists, match_dir=tmp_path)
    assert report.ok, report.text()
    cell = report.cells[0]
    assert cell.active == sum(instance.nf for name, instance in built[1].instances.items()
                              if not name.startswith("MD"))


# stand-in schematics

def test_pair_of_four_fingers_takes_one_row():
    block = cells.ota5_block(stand_in("one_row"))
    assert block.parts[0].cell.match["matched"][0]["pattern"] == "ABBA"
    assert compare(block, stand_in("one_row")) == []


def test_pair_of_six_fingers_fails():
    with pytest.raises(ParameterError, match="6 fingers of each device: the pattern ABBA needs a multiple of 4"):
        cells.ota5_block(stand_in("six_fingers"))


def test_pair_of_two_sizes_fails():
    with pytest.raises(ParameterError, match="M1, M2 must have one size"):
        cells.ota5_block(stand_in("unequal_pair"))


def test_missing_bias_diode_fails():
    with pytest.raises(ParameterError, match="no instance M6"):
        cells.ota5_block(stand_in("no_m6"))


def test_dummies_drawn_elsewhere_in_the_schematic_are_found():
    schematic = stand_in("dummy_on_drain")
    problems = compare(cells.ota5_block(schematic), schematic)
    assert any("dummies with drain TAIL" in line for line in problems), problems
    assert any("dummies with drain X" in line for line in problems), problems
