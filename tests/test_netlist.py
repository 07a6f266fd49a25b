import pytest

from arete.devices import ParameterError
from arete.netlist import read, read_all

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_devices_and_sizes(tmp_path):
    path = write(tmp_path, f"** sch_path: x\n.subckt pair A B VSS\nXM1 A B VSS VSS {NFET} L=1 W=12.5\n+ nf=2 m=1\n"
                           f"XMD1 VSS VSS VSS VSS {NFET} L=1 W=6.25 nf=1\n.ends\n")
    cell = read(path)
    assert cell.ports == ["A", "B", "VSS"]
    m1 = cell.device("M1")
    assert (m1.kind, m1.d, m1.g, m1.s, m1.b, m1.nf) == ("n", "A", "B", "VSS", "VSS", 2)
    assert m1.finger_um == pytest.approx(6.25)
    assert set(cell.instances) == {"M1", "MD1"}


def test_multiplier_fails(tmp_path):
    path = write(tmp_path, f".subckt c A\nXM1 A A A A {PFET} L=0.5 W=1 nf=1 m=2\n.ends\n")
    with pytest.raises(ParameterError, match="m=2"):
        read(path)


def test_unknown_model_fails(tmp_path):
    path = write(tmp_path, ".subckt c A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=0.5 W=1\n.ends\n")
    with pytest.raises(ParameterError, match="unknown device"):
        read(path)


def test_missing_width_fails(tmp_path):
    path = write(tmp_path, f".subckt c A\nXM1 A A A A {NFET} L=0.5 nf=1\n.ends\n")
    with pytest.raises(ParameterError, match="no W"):
        read(path)


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path, f".subckt c A\nXM1 A A A A {NFET} L=0.5 W=1u2 nf=1\n.ends\n")
    with pytest.raises(ParameterError, match="not a number"):
        read(path)


def test_ideal_element_fails(tmp_path):
    path = write(tmp_path, ".subckt c A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ParameterError, match="not a kit transistor"):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no netlist"):
        read(tmp_path / "absent.spice")


def test_subcircuit_instances_are_children(tmp_path):
    path = write(tmp_path, f".subckt top P Q VSS\nx1 P N VSS leaf\nx2 N Q VSS leaf\n.ends\n"
                           f".subckt leaf A B VSS\nXM1 A B VSS VSS {NFET} L=0.5 W=1 nf=1\n.ends\n")
    cells = read_all(path)
    top = cells["top"]
    assert top.instances == {}
    assert [(c.name, c.cell, c.nets) for c in top.children.values()] == [
        ("1", "leaf", ("P", "N", "VSS")), ("2", "leaf", ("N", "Q", "VSS"))]


def test_child_with_wrong_port_count_fails(tmp_path):
    path = write(tmp_path, f".subckt top P VSS\nx1 P VSS leaf\n.ends\n"
                           f".subckt leaf A B VSS\nXM1 A B VSS VSS {NFET} L=0.5 W=1 nf=1\n.ends\n")
    with pytest.raises(ParameterError, match="gives 2 nets"):
        read_all(path)


def test_child_with_parameters_fails(tmp_path):
    path = write(tmp_path, f".subckt top P Q VSS\nx1 P Q VSS leaf m=2\n.ends\n"
                           f".subckt leaf A B VSS\nXM1 A B VSS VSS {NFET} L=0.5 W=1 nf=1\n.ends\n")
    with pytest.raises(ParameterError, match="repeat the instance"):
        read_all(path)


def test_two_subcircuits_need_a_name(tmp_path):
    path = write(tmp_path, f".subckt a A\n.ends\n.subckt b B\n.ends\n")
    with pytest.raises(ParameterError, match="name one"):
        read(path)
    with pytest.raises(ParameterError, match="no subcircuit c"):
        read(path, "c")


def test_flatten_names_children_and_their_nets(tmp_path):
    from arete.netlist import flatten
    path = write(tmp_path, f".subckt top P Q VSS\nx1 P Q VSS mid\n.ends\n"
                           f".subckt mid A B VSS\nx2 A N VSS leaf\nXM3 N B VSS VSS {NFET} L=0.5 W=2 nf=2\n.ends\n"
                           f".subckt leaf A B VSS\nXM1 A B VSS VSS {NFET} L=0.5 W=1 nf=1\n"
                           f"XMD1 VSS VSS VSS VSS {NFET} L=0.5 W=1 nf=1\n.ends\n")
    flat = flatten(read_all(path), "top")
    assert sorted(flat.instances) == ["x1_M3", "x1_x2_M1", "x1_x2_MD1"]
    m1 = flat.instances["x1_x2_M1"]
    assert (m1.d, m1.g, m1.s) == ("P", "x1_N", "VSS")
    m3 = flat.instances["x1_M3"]
    assert (m3.d, m3.g, m3.nf) == ("x1_N", "Q", 2)


def test_flatten_unknown_cell_fails(tmp_path):
    from arete.netlist import flatten
    path = write(tmp_path, ".subckt a A\n.ends\n")
    with pytest.raises(ParameterError, match="no subcircuit b"):
        flatten(read_all(path), "b")


def test_flattened_dummies_are_dummies():
    from arete.compare import is_dummy
    assert is_dummy("MD3") and is_dummy("x1_MD3") and is_dummy("x1_x2_MD3")
    assert not is_dummy("M3") and not is_dummy("x1_M3") and not is_dummy("x1_MMD3")
