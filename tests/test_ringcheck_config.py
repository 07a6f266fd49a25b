import pytest

from arete import ringcheck


def write(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_library_cells_and_laid_out_cells(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["a", "b"]\n\n[[cell]]\nname = "c"\n\n'
                           '[[cell]]\nname = "top"\nlayout = ""\n\n[[cell]]\nname = "a"\nparasitics = "rc"\n')
    assert ringcheck.config_cells(path) == ["a", "b", "c"]


def test_configuration_without_cells_fails(tmp_path):
    path = write(tmp_path, '[[cell]]\nname = "top"\nlayout = ""\n')
    with pytest.raises(ValueError, match="no cells"):
        ringcheck.config_cells(path)


def test_missing_configuration_fails(tmp_path):
    assert ringcheck.main(["--config", str(tmp_path / "absent.toml"), "--schematics", str(tmp_path)]) == 2


def test_garbled_configuration_fails(tmp_path):
    path = write(tmp_path, "[library\ncells = \n")
    assert ringcheck.main(["--config", str(path), "--schematics", str(tmp_path)]) == 2


def test_configured_cell_without_gds_fails(tmp_path, capsys):
    path = write(tmp_path, '[library]\ncells = ["absent"]\n')
    (tmp_path / "absent.spice").write_text(".subckt absent A\n.ends\n")
    code = ringcheck.main(["--config", str(path), "--gds-dir", str(tmp_path), "--schematics", str(tmp_path)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().out


def test_garbage_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\0" * 8)
    report = ringcheck.check(gds, ["cell"], schematic_dir=tmp_path, require_schematic=True)
    assert not report.ok
    assert "cannot read" in report.problems[0]


def test_missing_schematic_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("cell")
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    report = ringcheck.check(gds, ["cell"], schematic_dir=tmp_path, require_schematic=True)
    assert not report.ok
    assert "no schematic" in report.problems[0]
