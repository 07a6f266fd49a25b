import subprocess
import sys
from pathlib import Path

import pytest

from arete import parasitics
from arete.parasitics import ParasiticError

ROOT = Path(__file__).resolve().parent.parent
SMALL = Path(__file__).resolve().parent / "cases" / "parasitics_small.spice"


def netlist(tmp_path, lines, cell="r2v"):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n" + f".subckt {cell} VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_sums_by_hand():
    caps = parasitics.capacitors(SMALL, "r2v")
    assert parasitics.wire(caps, "n1") == pytest.approx(13.112)
    assert parasitics.wire(caps, "n1", "x3_n2") == pytest.approx(0.6)
    assert parasitics.wire(caps, "x3_n2") == pytest.approx(7.6)
    assert parasitics.wire(caps, "x3_n4") == pytest.approx(11.25)


def test_report_of_the_small_case():
    lines, within = parasitics.report(parasitics.capacitors(SMALL, "r2v"))
    assert lines[0].startswith("wire on N1: 13.11 fF (within")
    assert lines[1].startswith("wire on each of N2, N3, N4: 11.25 fF (within")
    assert lines[2].startswith("coupling N1 to N2: 0.60 fF (within")
    assert within


@pytest.mark.parametrize("farads, within", [("14.91f", False), ("14.9f", True)])
def test_budget_edge(tmp_path, farads, within):
    # n1 also carries the 0.1 fF to N2, so it holds 15.01 and 15 fF
    path = netlist(tmp_path, [f"C0 n1 VSS {farads}", "C1 x3_n2 VSS 1f", "C2 x3_n3 VSS 1f", "C3 x3_n4 VSS 1f",
                              "C4 n1 x3_n2 0.1f"])
    assert parasitics.report(parasitics.capacitors(path, "r2v"))[1] is within


@pytest.mark.parametrize("order", [("x3_n2", "x3_n4"), ("x3_n4", "x3_n2")])
def test_the_largest_of_n2_to_n4_in_both_orders(tmp_path, order):
    big, small = order
    path = netlist(tmp_path, ["C0 n1 VSS 1f", f"C1 {big} VSS 16f", f"C2 {small} VSS 2f", "C3 x3_n3 VSS 3f",
                              "C4 n1 x3_n2 0.1f"])
    lines, within = parasitics.report(parasitics.capacitors(path, "r2v"))
    expected = 16.1 if big == "x3_n2" else 16.0
    assert lines[1].startswith(f"wire on each of N2, N3, N4: {expected:.2f} fF (over")
    assert not within


def test_coupling_just_over_its_budget(tmp_path):
    path = netlist(tmp_path, ["C0 n1 x3_n2 1.01f", "C1 x3_n3 VSS 1f", "C2 x3_n4 VSS 1f"])
    lines, within = parasitics.report(parasitics.capacitors(path, "r2v"))
    assert lines[2].startswith("coupling N1 to N2: 1.01 fF (over") and not within


def test_missing_net_fails(tmp_path):
    path = netlist(tmp_path, ["C0 n1 VSS 1f", "C1 x3_n2 VSS 1f", "C2 x3_n3 VSS 1f"])
    with pytest.raises(ParasiticError, match="x3_n4 has no capacitor"):
        parasitics.report(parasitics.capacitors(path, "r2v"))


@pytest.mark.parametrize("line, message", [("C0 n1 VSS 1.2q", "not a number"), ("C0 n1 VSS", "cut short"),
                                           ("C0 n1 VSS abc", "not a number")])
def test_garbled_capacitor_fails(tmp_path, line, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.capacitors(netlist(tmp_path, [line]), "r2v")


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(ParasiticError, match="no subcircuit r2v"):
        parasitics.capacitors(netlist(tmp_path, ["C0 n1 VSS 1f"], cell="other"), "r2v")
    with pytest.raises(ParasiticError, match="no such file"):
        parasitics.capacitors(tmp_path / "absent.spice", "r2v")


def test_command_line(tmp_path):
    run = lambda *arguments: subprocess.run([sys.executable, "-m", "arete.parasitics", *map(str, arguments)],
                                            cwd=ROOT, capture_output=True, text=True)
    done = run(SMALL)
    assert done.returncode == 0 and "parasitic budget: within" in done.stdout
    assert run(tmp_path / "absent.spice").returncode == 2
