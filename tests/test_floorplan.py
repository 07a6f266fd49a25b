import os
import shutil
import subprocess
from pathlib import Path

import pytest

from arete import ring
from arete.devices import ParameterError
from arete.geometry import um
from blocks.r2v import cells, floorplan

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """r2v as make netlists writes it."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("netlist")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-o",
                           str(folder), str(ROOT / "xschem" / "r2v.sch")], capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, ARETE_NETLIST="cell"))
    assert done.returncode == 0 and (folder / "r2v.spice").is_file(), done.stdout + done.stderr
    return str(folder)


@pytest.fixture(scope="module")
def found(netlists):
    return floorplan.pieces(netlists)


@pytest.fixture(scope="module")
def built(netlists):
    block, _ = cells.r2v(netlists)
    return block


def size(cell):
    x0, y0, x1, y1 = cell.bbox()
    return um(x1 - x0), um(y1 - y0)


def close(paper, drawn, within):
    """Each dimension within 5 % and within an absolute bound in um, so that one track (0.41 um) too many or
    too few in a tall part is caught as well."""
    return all(abs(a - b) <= min(0.05 * b, within) for a, b in zip(paper, drawn))


def test_every_compartment_matches_the_drawn_part(found, netlists):
    # the inside of each part's ring as the well group measures it, against the paper compartment
    subcircuits = floorplan.read_all(f"{netlists}/r2v.spice")
    for name, piece in found.items():
        assert piece.rows, name
    block_pieces = {}
    for child in subcircuits["r2v"].children.values():
        inner = subcircuits[child.cell]
        nets = dict(zip(inner.ports, child.nets))
        prefix = f"x{child.name}_"
        net = lambda n, nets=nets, prefix=prefix: nets.get(n, prefix + n)
        short = child.cell.replace("r2v_", "")
        own, wells = (cells.conveyor_pieces if child.cell == "r2v_conveyor" else cells.PIECES[child.cell])(inner, net, prefix)
        block_pieces.update({f"{short}.{key}": part for key, part in own.items()})
        block_pieces.update({f"{short}.{well.cell.name}": well for well in wells})
    assert set(block_pieces) == set(found)
    for name, part in block_pieces.items():
        piece = found[name]
        if piece.own_well:
            assert close(piece.box, size(part.cell), 0.1), name
        else:
            x0, y0, x1, y1 = ring.inner_box(part.array.cell)
            assert close(piece.compartment, (um(x1 - x0), um(y1 - y0)), 0.1), name


def test_built_plan_matches_the_drawn_groups_and_box(found, built):
    plan = floorplan.built_plan(found)
    plan.check()
    drawn = {part.cell.name: size(part.cell) for part in built.parts}
    for name, boxes, _ in plan.sizes():
        if name in drawn:
            assert close(boxes[0], drawn[name], 0.25), name
    assert close(plan.box(), size(built.cell), 1.0)


def test_row_length_and_height_by_hand():
    # 8 fingers and 2 dummies at L = 1 um: 10 x 1.29 + 0.29; tracks for 2 nets below and 1 above at a 0.41 um
    # pitch, the gate contact 0.235 + 0.17 um above the finger and 0.2 um to the next row
    row = floorplan.Row(1.0, 6.25, [10], 2, 1)
    assert row.length == pytest.approx(13.19)
    assert row.height == pytest.approx(3 * 0.41 - 2 * 0.15 + 6.25 + 0.405 + 0.2)
    assert row.device_area == pytest.approx(10 * 1.29 * 7.15)


def test_plan_that_leaves_out_or_repeats_a_piece_fails(found):
    plan = floorplan.dense_plan(found)
    plan.rows[0].shelves[-1].remove("comparator.M32")
    with pytest.raises(ParameterError, match=r"not placed \['comparator.M32'\]"):
        plan.check()
    plan = floorplan.dense_plan(found)
    plan.rows[0].shelves[-1].append("buffer.M14")
    with pytest.raises(ParameterError, match=r"placed twice \['buffer.M14'\]"):
        plan.check()


def test_plan_with_a_pmos_piece_in_the_nmos_group_fails(found):
    plan = floorplan.dense_plan(found)
    plan.rows[1].shelves[-1].remove("buffer.M11")
    plan.rows[0].shelves[-1].append("buffer.M11")
    with pytest.raises(ParameterError, match="mixes kinds"):
        plan.check()


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_column_takes_its_widest_piece_and_the_shelf_its_tallest_entry(found, order):
    column = ["conveyor.drain_cascode", "comparator.sink"]
    if order == "narrow first":
        column.reverse()
    group = floorplan.Group("g", "n", [["conveyor.clamp", column]])
    width, height = group.entry_size(column, found)
    widths = [found[name].compartment[0] for name in column]
    heights = [found[name].compartment[1] for name in column]
    assert width == max(widths)
    assert height == pytest.approx(sum(heights) + floorplan.TAP)
    box = group.box(found)
    assert box[0] == pytest.approx(found["conveyor.clamp"].compartment[0] + floorplan.STRAP["n"] + max(widths)
                                   + 2 * floorplan.TAP)


def test_missing_netlist_fails(tmp_path, capsys):
    assert floorplan.main(["--netlists", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err


# the dense plan drawn by the library

@pytest.fixture(scope="module")
def parts(netlists):
    return cells.r2v_parts(netlists)[0]


def test_dense_plan_pmos_group_is_drawn_as_planned(parts):
    plan = floorplan.dense_plan(floorplan.pieces_of(parts))
    group = floorplan.well_groups_of(plan, parts, ["r2v_pmos"])["r2v_pmos"]
    pmos = [row for row in plan.rows if isinstance(row, floorplan.Group) and row.name == "r2v_pmos"][0]
    assert close(pmos.box(plan.found, plan.outside(pmos)), size(group.cell), 0.25)


def test_group_with_a_column_is_drawn_as_planned(parts):
    found = floorplan.pieces_of(parts)
    group = floorplan.Group("r2v_nmos", "n", [
        ["conveyor.clamp", ["conveyor.drain_cascode", "comparator.sink", "conveyor.M25"]],
        ["conveyor.bias", "conveyor.M23"]], lines_above=True)
    rest = [name for name in found if name not in group.names()]
    plan = floorplan.Plan("column", [group, rest], "", found)
    drawn = floorplan.well_groups_of(plan, parts, ["r2v_nmos"], check=False)["r2v_nmos"]
    assert close(group.box(found, plan.outside(group)), size(drawn.cell), 0.25)


def test_well_gap_counts_the_lines_between_the_wells(found):
    # the PMOS group's lines lie below its n-well, so the well of the row below keeps nwell.8 from the
    # well edge, not from the box
    plan = floorplan.Plan("two", [["comparator.comparator_m8"],
                                  floorplan.Group("p", "p", [["comparator.M7"]])], "", found)
    group = plan.rows[1]
    band = group.band(found, plan.outside(group))
    assert band > 0
    height = plan.box()[1]
    parts_height = found["comparator.comparator_m8"].box[1] + group.box(found, plan.outside(group))[1]
    assert height == pytest.approx(parts_height + max(floorplan.ROW_GAP, floorplan.WELL_SPACE - band))
    group.lines_above = True
    assert plan.box()[1] == pytest.approx(parts_height + floorplan.WELL_SPACE)


def test_latchup_distance_just_past_the_rule_fails(found, netlists, monkeypatch, capsys):
    farthest = floorplan.dense_plan(found).tap_distance()
    assert farthest.name == "conveyor.clamp" and farthest.tap_distance == pytest.approx(13.71, abs=0.01)
    monkeypatch.setattr(floorplan, "LATCHUP", farthest.tap_distance - 0.01)
    assert floorplan.main(["--plan", "dense", "--netlists", netlists]) == 1
    assert "over the" in capsys.readouterr().out
    monkeypatch.setattr(floorplan, "LATCHUP", farthest.tap_distance + 0.01)
    assert floorplan.main(["--plan", "dense", "--netlists", netlists]) == 0


@pytest.mark.xfail(strict=True, raises=ParameterError,
                   reason="listed miss: the library's router lines every net that leaves a group and joins it by "
                          "trunks over the parts, and in the dense NMOS group the trunks of the clamp's nets, "
                          "which cross the shelf above to reach their lines, leave no room over M32 for VDD")
def test_dense_plan_nmos_group_routes(parts):
    plan = floorplan.dense_plan(floorplan.pieces_of(parts))
    floorplan.well_groups_of(plan, parts, ["r2v_nmos"])


def test_garbled_netlist_fails(tmp_path, capsys):
    (tmp_path / "r2v.spice").write_text("this is not a netlist\n.ends\n")
    assert floorplan.main(["--netlists", str(tmp_path)]) == 2
    assert "floorplan:" in capsys.readouterr().err
