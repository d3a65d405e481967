from pathlib import Path

import klayout.db as kdb
import pytest

from cells.layout.canvas import LayoutError, read_devices
from cells.layout.razavi import RazaviLayout, main

ROOT = Path(__file__).resolve().parents[1]
CELL = "rzv_div2_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"


def test_cell_sits_on_the_row_template(kit, tmp_path):
    path = tmp_path / f"{CELL}.gds"
    assert main([CELL, str(path), "--schematic", str(SCHEMATIC)]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    boundary = kdb.Region(top.begin_shapes_rec(layout.find_layer(*kit.layers["prBoundary"]))).bbox()
    template = kit.template()
    assert boundary.height() * layout.dbu == pytest.approx(template.row_height.value)
    assert boundary.width() % round(template.site_width.value / layout.dbu) == 0
    labels = {text.string for text in kdb.Texts(top.begin_shapes_rec(layout.find_layer(*template.label_layer))).each()}
    ports, _ = read_devices(SCHEMATIC, CELL)
    assert labels == set(ports)


def test_pins_land_on_tracks(kit):
    layout = RazaviLayout(CELL, SCHEMATIC, kit).build()
    pitch = round(kit.template().track_pitch.value * 1000)
    via = round(kit.rules["V1_a"] * 1000)
    halves = [(via // 2 + round(kit.rules[near] * 1000), via // 2 + round(kit.rules[far] * 1000))
              for near, far in (("V1_c", "V1_c1"), ("V1_c1", "V1_c"))]
    pins = kdb.Region(layout.cell.shapes(layout.layer["pin"]))
    signals = [pin.bbox() for pin in pins.each() if pin.bbox().width() != layout.width]
    assert len(signals) == 4
    for box in signals:
        tracks = range(-(-box.left // pitch) * pitch, box.right + 1, pitch)
        assert any(box.left <= track - half_x and track + half_x <= box.right and box.height() >= 2 * half_y
                   for track in tracks for half_x, half_y in halves), box


def test_no_metal2_or_via1(kit):
    layout = RazaviLayout(CELL, SCHEMATIC, kit).build()
    for name in ("Metal2", "Via1"):
        assert layout.cell.shapes(layout.layer[name]).is_empty(), name


def test_missing_schematic_fails(tmp_path):
    assert main([CELL, str(tmp_path / "out.gds"), "--schematic", str(tmp_path / "none.cdl")]) == 2


def edited(tmp_path, keep=lambda line: True, sizes=None):
    sizes = sizes or {}
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if not keep(line):
            continue
        name = line.split(" ", 1)[0]
        if name in sizes:
            line = " ".join(f"w={sizes[name]}" if word.startswith("w=") else word for word in line.split())
        lines.append(line)
    path = tmp_path / f"{CELL}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("sizes", [{"M3": "420.00n", "M4": "420.00n"}, {"M11": "600.00n", "M12": "600.00n"},
                                   {"M9": "960.00n", "M10": "960.00n", "M5": "400.00n", "M6": "400.00n"}])
def test_sizes_in_range_build(kit, tmp_path, sizes):
    RazaviLayout(CELL, edited(tmp_path, sizes=sizes), kit).build()


def test_device_too_wide_for_the_row_fails(kit, tmp_path):
    path = edited(tmp_path, sizes={"M3": "1.20u", "M4": "1.20u"})
    with pytest.raises(LayoutError):
        RazaviLayout(CELL, path, kit).build()


def test_pull_ups_too_wide_for_the_band_fail(kit, tmp_path):
    path = edited(tmp_path, sizes={"M3": "960.00n", "M4": "960.00n", "M5": "600.00n", "M6": "600.00n"})
    with pytest.raises(LayoutError, match="band is too short"):
        RazaviLayout(CELL, path, kit).build()


def test_missing_device_fails(kit, tmp_path):
    path = edited(tmp_path, keep=lambda line: not line.startswith("M12 "))
    with pytest.raises(LayoutError, match="differ from the Razavi divider"):
        RazaviLayout(CELL, path, kit)


def test_rewired_device_fails(kit, tmp_path):
    path = tmp_path / f"{CELL}.cdl"
    path.write_text(SCHEMATIC.read_text().replace("M1 x1 QB VSS", "M1 x1 Q VSS"))
    with pytest.raises(LayoutError, match="M1 joins"):
        RazaviLayout(CELL, path, kit)
