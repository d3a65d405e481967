from pathlib import Path

import klayout.db as kdb
import pytest

from cells.layout.canvas import LayoutError, read_devices
from cells.layout.tspc import TspcLayout, main

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("tspc_dff_1", "tspc_div2_1")


def schematic(cell):
    return ROOT / "cells" / f"{cell}.cdl"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_sits_on_the_row_template(kit, cell, tmp_path):
    path = tmp_path / f"{cell}.gds"
    assert main([cell, str(path), "--schematic", str(schematic(cell))]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    boundary = kdb.Region(top.begin_shapes_rec(layout.find_layer(*kit.layers["prBoundary"]))).bbox()
    template = kit.template()
    assert boundary.height() * layout.dbu == pytest.approx(template.row_height.value)
    assert boundary.width() % round(template.site_width.value / layout.dbu) == 0
    labels = {text.string for text in kdb.Texts(top.begin_shapes_rec(layout.find_layer(*template.label_layer))).each()}
    ports, _ = read_devices(schematic(cell), cell)
    assert labels == set(ports)


@pytest.mark.parametrize("cell", CELLS)
def test_pins_land_on_tracks(kit, cell):
    layout = TspcLayout(cell, schematic(cell), kit).build()
    pitch = round(kit.template().track_pitch.value * 1000)
    pins = kdb.Region(layout.cell.shapes(layout.layer["pin"]))
    for pin in pins.each():
        box = pin.bbox()
        if box.width() == layout.width:
            continue
        tracks = range(-(-box.left // pitch) * pitch, box.right + 1, pitch)
        assert any(box.left <= track - 105 and track + 105 <= box.right for track in tracks), box


def test_missing_schematic_fails(tmp_path):
    assert main(["tspc_dff_1", str(tmp_path / "out.gds"), "--schematic", str(tmp_path / "none.cdl")]) == 2


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["tspc_dff_1", str(tmp_path / "out.gds"), "--schematic", str(schematic("tspc_dff_1"))]) == 2


def test_wrong_cell_name_fails(tmp_path):
    with pytest.raises(LayoutError, match="no subcircuit"):
        read_devices(schematic("tspc_dff_1"), "tspc_dff_9")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "garbled.cdl"
    path.write_text(".SUBCKT tspc_dff_1 D CLK Q VDD VSS\nMP1 s1 D VDD VDD sg13_lv_pmos w=oops l=130n\n.ENDS\n")
    with pytest.raises(LayoutError):
        read_devices(path, "tspc_dff_1")


def resized(tmp_path, cell, device, width):
    lines = []
    for line in schematic(cell).read_text().splitlines():
        if line.startswith(device + " "):
            line = " ".join(f"w={width}" if word.startswith("w=") else word for word in line.split())
        lines.append(line)
    path = tmp_path / f"{cell}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_unequal_stack_widths_fail(kit, tmp_path):
    path = resized(tmp_path, "tspc_dff_1", "MN4", "740.00n")
    with pytest.raises(LayoutError, match="one width"):
        TspcLayout("tspc_dff_1", path, kit).build()


def test_devices_too_wide_for_the_row_fail(kit, tmp_path):
    path = resized(tmp_path, "tspc_dff_1", "MP5", "1.40u")
    with pytest.raises(LayoutError):
        TspcLayout("tspc_dff_1", path, kit).build()


def test_missing_device_fails(kit, tmp_path):
    lines = [line for line in schematic("tspc_dff_1").read_text().splitlines() if not line.startswith("MN6 ")]
    path = tmp_path / "tspc_dff_1.cdl"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LayoutError, match="differ from the TSPC core"):
        TspcLayout("tspc_dff_1", path, kit)
