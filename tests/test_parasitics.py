import subprocess
import sys
from pathlib import Path

import pytest

from arete import parasitics
from arete.parasitics import ParasiticError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "parasitics_small.spice"

# the sums written in the small case's header
SMALL_SUMS = {"N1": 13.112, "N2": 7.6, "N3": 9.0, "N4": 11.25, "N1_N2": 0.6}

# every net well within its budget: N1 and N2 2.5 fF, N3 and N4 2 fF, N1 to N2 0.5 fF
QUIET = ["C0 n1 VSS 2f", "C1 x3_n2 VSS 2f", "C2 x3_n3 VSS 2f", "C3 x3_n4 VSS 2f", "C4 n1 x3_n2 0.5f"]

# the capacitor that brings one entry of the budget to exactly its limit from QUIET
TO_LIMIT = {
    "N1": ("n1", "VSS", 12.5),
    "N2": ("x3_n2", "VSS", 12.5),
    "N3": ("x3_n3", "VSS", 13.0),
    "N4": ("x3_n4", "VSS", 13.0),
    "N1_N2": ("n1", "x3_n2", 0.5),
}


def netlist(tmp_path, lines, cell="r2v"):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n" + f".subckt {cell} VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def pending(tmp_path, names=(), extra=()):
    path = tmp_path / "pending"
    rows = ["r2v:spec:area    r2v is larger than its area row"]
    rows += [f"arete:parasitics:{name}    {name} is over its budget" for name in names]
    path.write_text("\n".join([*rows, *extra]) + "\n")
    return path


def run(capsys, netlist_path, pending_path):
    status = parasitics.main([str(netlist_path), "--pending", str(pending_path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(out):
    """Figure and verdict of each name from the printed table."""
    result = {}
    for line in out.splitlines():
        words = line.split()
        if "fF" not in words:
            continue
        fF = words.index("fF")
        result[words[fF - 2]] = (float(words[fF - 1]), " ".join(words[fF + 3:]))
    return result


# hand sum of the small case

def test_sums_by_hand(tmp_path, capsys):
    caps = parasitics.capacitors(SMALL, "r2v")
    assert parasitics.wire(caps, "n1") == pytest.approx(13.112)
    assert parasitics.wire(caps, "n1", "x3_n2") == pytest.approx(0.6)
    assert parasitics.wire(caps, "x3_n2") == pytest.approx(7.6)
    assert parasitics.wire(caps, "x3_n3") == pytest.approx(9.0)
    assert parasitics.wire(caps, "x3_n4") == pytest.approx(11.25)

    figures, stale = parasitics.judge(caps, {})
    assert {figure.name: figure.femtofarads for figure in figures} == pytest.approx(SMALL_SUMS)
    assert not stale

    status, out, _ = run(capsys, SMALL, pending(tmp_path))
    printed = figures_of(out)
    assert set(printed) == set(SMALL_SUMS)
    for name, total in SMALL_SUMS.items():
        assert printed[name] == (pytest.approx(total, abs=5e-4), "within")
    assert status == 0 and out.splitlines()[-1] == "parasitic budget: within"


# each entry of the budget just past and just within its limit, listed and unlisted

@pytest.mark.parametrize("name", list(TO_LIMIT))
@pytest.mark.parametrize("past", [True, False], ids=["past", "within"])
@pytest.mark.parametrize("listed", [True, False], ids=["listed", "unlisted"])
def test_budget_edge(tmp_path, capsys, name, past, listed):
    first, second, farads = TO_LIMIT[name]
    # judged to a thousandth of a femtofarad, so 0.001 fF past the limit is the least excess
    extra = f"C9 {first} {second} {farads + 0.001 if past else farads:.3f}f"
    status, out, err = run(capsys, netlist(tmp_path, [*QUIET, extra]), pending(tmp_path, [name] if listed else []))
    limit = 1.0 if name == "N1_N2" else 15.0
    figure, verdict = figures_of(out)[name]
    assert figure == pytest.approx(limit + 0.001 if past else limit, abs=1e-9)
    others = {key: value for key, value in figures_of(out).items() if key != name}
    assert all(value[1] == "within" for value in others.values())

    if past and listed:
        assert verdict == "over, listed" and status == 0
        assert out.splitlines()[-1] == f"parasitic budget: open ({name} over and listed)"
    elif past:
        assert verdict == "over, not listed" and status == 1
        assert out.splitlines()[-1] == f"parasitic budget: FAIL ({name} over and not listed)"
    elif listed:
        assert verdict == "within" and status == 1
        assert f"arete:parasitics:{name} (pending line 2) is listed, but {name} is within its budget" in out
        assert out.splitlines()[-1] == "parasitic budget: FAIL (1 pending row to remove)"
    else:
        assert verdict == "within" and status == 0
        assert out.splitlines()[-1] == "parasitic budget: within"
    assert not err


# two nets over, in both orders

@pytest.mark.parametrize("larger, smaller", [("x3_n2", "x3_n4"), ("x3_n4", "x3_n2")])
@pytest.mark.parametrize("names, failing", [((), ["N2", "N4"]), (("N2",), ["N4"]), (("N4",), ["N2"]),
                                            (("N2", "N4"), [])])
def test_two_nets_over_in_both_orders(tmp_path, capsys, larger, smaller, names, failing):
    lines = [*QUIET, f"C8 {larger} VSS 16f", f"C9 {smaller} VSS 15f"]
    status, out, _ = run(capsys, netlist(tmp_path, lines), pending(tmp_path, names))
    printed = figures_of(out)

    # x3_n2 also carries the 0.5 fF to N1
    expected = {"x3_n2": 2.5, "x3_n4": 2.0}
    expected[larger] += 16.0
    expected[smaller] += 15.0
    assert printed["N2"][0] == pytest.approx(expected["x3_n2"], abs=5e-4)
    assert printed["N4"][0] == pytest.approx(expected["x3_n4"], abs=5e-4)
    for name in ("N2", "N4"):
        assert printed[name][1] == ("over, listed" if name in names else "over, not listed")
    assert printed["N1"][1] == printed["N3"][1] == printed["N1_N2"][1] == "within"

    if failing:
        assert status == 1
        assert out.splitlines()[-1] == f"parasitic budget: FAIL ({', '.join(failing)} over and not listed)"
    else:
        assert status == 0 and out.splitlines()[-1] == "parasitic budget: open (N2, N4 over and listed)"


def test_every_entry_over_with_every_row(tmp_path, capsys):
    lines = [f"C{index} {first} {second} {farads + 1.0}f" for index, (first, second, farads)
             in enumerate(TO_LIMIT.values())]
    status, out, _ = run(capsys, netlist(tmp_path, [*QUIET, *lines]), pending(tmp_path, TO_LIMIT))
    assert status == 0
    assert all(verdict == "over, listed" for _, verdict in figures_of(out).values())
    assert len(figures_of(out)) == len(parasitics.BUDGET)


# rows of the pending list

def test_rows_of_a_net_within_budget_fail(tmp_path, capsys):
    status, out, _ = run(capsys, SMALL, CASES / "parasitics_pending.txt")
    assert status == 1
    assert "arete:parasitics:N2 (pending line 4) is listed, but N2 is within its budget" in out
    assert "arete:parasitics:N1_N2 (pending line 6) is listed, but N1_N2 is within its budget" in out
    assert "N4 (pending" not in out
    assert out.splitlines()[-1] == "parasitic budget: FAIL (2 pending rows to remove)"


def test_other_rows_and_comments_are_left_alone(tmp_path, capsys):
    lines = [*QUIET, "C8 x3_n2 VSS 20f", "C9 n1 x3_n2 1f"]
    status, out, _ = run(capsys, netlist(tmp_path, lines), CASES / "parasitics_pending.txt")
    assert status == 0
    assert out.splitlines()[-1] == "parasitic budget: open (N2, N1_N2 over and listed)"


@pytest.mark.parametrize("name", ["N5", "n1", "*", "N1_N3", "wire_on_n1"])
def test_row_of_no_known_net_fails(tmp_path, capsys, name):
    status, out, _ = run(capsys, SMALL, pending(tmp_path, [name]))
    assert status == 1
    assert f"arete:parasitics:{name} (pending line 2) names no net of the budget" in out
    assert out.splitlines()[-1] == "parasitic budget: FAIL (1 pending row to remove)"


@pytest.mark.parametrize("line, message", [
    ("arete:parasitics:N2", "is not 'arete:parasitics:NET reason'"),
    ("arete:parasitics:N2   ", "is not 'arete:parasitics:NET reason'"),
    ("arete:parasitics:    N2 is over", "is not 'arete:parasitics:NET reason'"),
    ("arete:parasitics N2 is over", "is not 'arete:parasitics:NET reason'"),
])
def test_garbled_row_fails(tmp_path, capsys, line, message):
    status, out, err = run(capsys, SMALL, pending(tmp_path, extra=[line]))
    assert status == 2 and message in err and not out


def test_garbled_row_of_the_case_fails(capsys):
    status, out, err = run(capsys, SMALL, CASES / "parasitics_pending_garbled.txt")
    assert status == 2 and "parasitics_pending_garbled.txt:2: row 'arete:parasitics:N2' is not" in err


def test_row_listed_twice_fails(tmp_path, capsys):
    status, _, err = run(capsys, SMALL, pending(tmp_path, ["N1", "N1"]))
    assert status == 2 and "arete:parasitics:N1 is listed again (first on line 2)" in err


def test_missing_or_unreadable_pending_list_fails(tmp_path, capsys):
    status, out, err = run(capsys, SMALL, tmp_path / "absent")
    assert status == 2 and "cannot read the pending list" in err and "No such file" in err and not out
    status, _, err = run(capsys, SMALL, tmp_path)
    assert status == 2 and "cannot read the pending list" in err
    undecodable = tmp_path / "latin1"
    undecodable.write_bytes(b"arete:parasitics:N1    \xe9t\xe9\n")
    status, _, err = run(capsys, SMALL, undecodable)
    assert status == 2 and "cannot read the pending list" in err


def test_empty_pending_list_lists_nothing(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    assert parasitics.listed_rows(path) == {}


# netlists that cannot be read

@pytest.mark.parametrize("case, message", [
    ("parasitics_empty.spice", "is empty"),
    ("parasitics_garbled.spice", "has no subcircuit r2v"),
    ("parasitics_cut_short.spice", "has no .ends, so the netlist is cut short"),
    ("parasitics_other_cell.spice", "has no subcircuit r2v"),
])
def test_unreadable_netlist_fails(tmp_path, capsys, case, message):
    status, out, err = run(capsys, CASES / case, pending(tmp_path))
    assert status == 2 and message in err and not out


def test_missing_netlist_fails(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "absent.spice", pending(tmp_path))
    assert status == 2 and "no such file" in err and not out


def test_cell_defined_twice_or_nested_fails(tmp_path):
    text = SMALL.read_text()
    with pytest.raises(ParasiticError, match="defined again"):
        parasitics.capacitors_of_text(text + text, "r2v")
    nested = text.replace("Cw6 x3_n3", ".subckt inner A B\n.ends\nCw6 x3_n3")
    with pytest.raises(ParasiticError, match="starts before the .ends of r2v"):
        parasitics.capacitors_of_text(nested, "r2v")


def test_missing_net_fails(tmp_path):
    path = netlist(tmp_path, ["C0 n1 VSS 1f", "C1 x3_n2 VSS 1f", "C2 x3_n3 VSS 1f"])
    with pytest.raises(ParasiticError, match="x3_n4 has no capacitor"):
        parasitics.judge(parasitics.capacitors(path, "r2v"), {})


@pytest.mark.parametrize("line, message", [("C0 n1 VSS 1.2q", "not a number"), ("C0 n1 VSS", "cut short"),
                                           ("C0 n1 VSS abc", "not a number"), ("C0 n1 VSS -5f", "negative")])
def test_garbled_capacitor_fails(tmp_path, line, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.capacitors(netlist(tmp_path, [line]), "r2v")


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(ParasiticError, match="no subcircuit r2v"):
        parasitics.capacitors(netlist(tmp_path, ["C0 n1 VSS 1f"], cell="other"), "r2v")
    with pytest.raises(ParasiticError, match="no such file"):
        parasitics.capacitors(tmp_path / "absent.spice", "r2v")


# command line

def test_command_line(tmp_path):
    def command(*arguments, cwd=ROOT):
        return subprocess.run([sys.executable, "-m", "arete.parasitics", *map(str, arguments)],
                              cwd=cwd, capture_output=True, text=True)

    done = command(SMALL, "--pending", pending(tmp_path))
    assert done.returncode == 0 and done.stdout.splitlines()[-1] == "parasitic budget: within"

    over = netlist(tmp_path, [*QUIET, "C9 x3_n3 VSS 14f"])
    done = command(over, "--pending", pending(tmp_path))
    assert done.returncode == 1 and done.stdout.splitlines()[-1] == "parasitic budget: FAIL (N3 over and not listed)"
    done = command(over, "--pending", pending(tmp_path, ["N3"]))
    assert done.returncode == 0 and done.stdout.splitlines()[-1] == "parasitic budget: open (N3 over and listed)"

    assert command(tmp_path / "absent.spice", "--pending", pending(tmp_path)).returncode == 2

    # the default pending list is signoff/pending of the working folder
    done = command(SMALL, cwd=tmp_path)
    assert done.returncode == 2 and "cannot read the pending list signoff/pending" in done.stderr
