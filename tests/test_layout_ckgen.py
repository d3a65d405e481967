import pytest

from cases.schematics import edited
from cells.layout.canvas import LayoutError
from cells.layout.ckgen import CkgenLayout

CELL = "ckgen_1"


def test_devices_too_wide_for_the_row_fail(kit, tmp_path):
    with pytest.raises(LayoutError, match="NMOS row"):
        CkgenLayout(CELL, edited(tmp_path, CELL, {"MN2": "1.20u"}), kit).build()


def test_missing_device_fails(kit, tmp_path):
    with pytest.raises(LayoutError, match="differ from the clock generator"):
        CkgenLayout(CELL, edited(tmp_path, CELL, dropped=("MN5",)), kit)
