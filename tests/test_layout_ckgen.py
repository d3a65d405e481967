from pathlib import Path

import klayout.db as kdb
import pytest

from cells.layout.canvas import LayoutError, read_devices
from cells.layout.ckgen import CkgenLayout, main
from metalgridcheck.template import TemplateDeck

ROOT = Path(__file__).resolve().parents[1]
CELL = "ckgen_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("ckgen") / f"{CELL}.gds"
    assert main([CELL, str(path), "--schematic", str(SCHEMATIC)]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def shapes(kit, layout, layer):
    index = layout.find_layer(*kit.layers[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(CELL).begin_shapes_rec(index))


def test_cell_sits_on_the_row_template(kit, built):
    template = kit.template()
    boundary = shapes(kit, built, "prBoundary").bbox()
    assert boundary.height() * built.dbu == pytest.approx(template.row_height.value)
    assert boundary.width() % round(template.site_width.value / built.dbu) == 0
    labels = {text.string for text in kdb.Texts(built.cell(CELL).begin_shapes_rec(
        built.find_layer(*template.label_layer))).each()}
    ports, _ = read_devices(SCHEMATIC, CELL)
    assert labels == set(ports)


def test_signal_pins_land_on_tracks(kit, built):
    report = TemplateDeck(kit).check(built, CELL)
    pins = report.measured["pins_um"]
    assert set(pins) == {"CK", "CKP", "CKN"}
    pitch = kit.template().track_pitch.value
    for name, landing in pins.items():
        assert landing is not None, name
        assert landing[0] / pitch == pytest.approx(round(landing[0] / pitch)), name


def test_no_second_metal(kit, built):
    for layer in ("Metal2", "Via1"):
        assert shapes(kit, built, layer).is_empty(), layer


def test_missing_schematic_fails(tmp_path):
    assert main([CELL, str(tmp_path / "out.gds"), "--schematic", str(tmp_path / "none.cdl")]) == 2


def resized(tmp_path, device, width):
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith(device + " "):
            line = " ".join(f"w={width}" if word.startswith("w=") else word for word in line.split())
        lines.append(line)
    path = tmp_path / f"{CELL}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_too_wide_for_the_row_fail(kit, tmp_path):
    path = resized(tmp_path, "MN2", "1.20u")
    with pytest.raises(LayoutError, match="NMOS row"):
        CkgenLayout(CELL, path, kit).build()


def test_missing_device_fails(kit, tmp_path):
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("MN5 ")]
    path = tmp_path / f"{CELL}.cdl"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LayoutError, match="differ from the clock generator"):
        CkgenLayout(CELL, path, kit)
