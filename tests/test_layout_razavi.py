from pathlib import Path

import pytest

from cases.schematics import edited
from cells.layout.canvas import LayoutError
from cells.layout.razavi import RazaviLayout

CELL = "rzv_div2_1"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / f"{CELL}.cdl"


@pytest.mark.parametrize("sizes", [{"M3": "420.00n", "M4": "420.00n"}, {"M11": "600.00n", "M12": "600.00n"},
                                   {"M9": "960.00n", "M10": "960.00n", "M5": "400.00n", "M6": "400.00n"}])
def test_sizes_in_range_build(kit, tmp_path, sizes):
    RazaviLayout(CELL, edited(tmp_path, CELL, sizes), kit).build()


def test_device_too_wide_for_the_row_fails(kit, tmp_path):
    path = edited(tmp_path, CELL, {"M3": "1.20u", "M4": "1.20u"})
    with pytest.raises(LayoutError):
        RazaviLayout(CELL, path, kit).build()


def test_pull_ups_too_wide_for_the_band_fail(kit, tmp_path):
    path = edited(tmp_path, CELL, {"M3": "960.00n", "M4": "960.00n", "M5": "600.00n", "M6": "600.00n"})
    with pytest.raises(LayoutError, match="band is too short"):
        RazaviLayout(CELL, path, kit).build()


def test_missing_device_fails(kit, tmp_path):
    path = edited(tmp_path, CELL, dropped=("M12",))
    with pytest.raises(LayoutError, match="differ from the Razavi divider"):
        RazaviLayout(CELL, path, kit)


def test_rewired_device_fails(kit, tmp_path):
    path = tmp_path / f"{CELL}.cdl"
    path.write_text(SCHEMATIC.read_text().replace("M1 x1 QB VSS", "M1 x1 Q VSS"))
    with pytest.raises(LayoutError, match="M1 joins"):
        RazaviLayout(CELL, path, kit)
