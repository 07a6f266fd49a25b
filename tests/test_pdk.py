import pytest

from arete.pdk import kit_file


def test_kit_file_found(tmp_path, monkeypatch):
    target = tmp_path / "sky130A" / "libs.tech" / "x.spice"
    target.parent.mkdir(parents=True)
    target.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_file("libs.tech/x.spice") == target


def test_missing_kit_file_names_what(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LookupError, match="no model library at"):
        kit_file("libs.tech/x.spice", LookupError, "model library")


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit_file("libs.tech/x.spice")
