import pytest

from metalgridcheck.corners import CornerError, corners


def test_specification_corners():
    found = corners()
    assert [corner.name for corner in found] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert [corner.section for corner in found] == ["mos_tt", "mos_ss"]
    assert [(corner.vdd, corner.temp) for corner in found] == [(1.2, 25.0), (1.08, 125.0)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(CornerError, match="cannot read"):
        corners(path)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CornerError, match="vdd"):
        corners(path)


def test_no_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CornerError, match="names no corner"):
        corners(path)
