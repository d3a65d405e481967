from pathlib import Path

import klayout.db as kdb
import pytest

from cases.schematics import edited
from cells.layout import ckgen, razavi, tspc
from cells.layout.canvas import LayoutError, read_devices
from cells.layout.tspc import TspcLayout
from metalgridcheck.template import TemplateDeck

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {"tspc_dff_1": tspc, "tspc_div2_1": tspc, "ckgen_1": ckgen, "rzv_div2_1": razavi}


def schematic(cell):
    return ROOT / "cells" / f"{cell}.cdl"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    layouts = {}
    for cell, generator in GENERATORS.items():
        path = folder / f"{cell}.gds"
        assert generator.main([cell, str(path), "--schematic", str(schematic(cell))]) == 0
        layouts[cell] = kdb.Layout()
        layouts[cell].read(str(path))
    return layouts


def shapes(kit, layout, cell, layer):
    index = layout.find_layer(*kit.layers[layer])
    return kdb.Region() if index is None else kdb.Region(layout.cell(cell).begin_shapes_rec(index))


@pytest.mark.parametrize("cell", GENERATORS)
def test_cell_sits_on_the_row_template(kit, built, cell):
    layout, template = built[cell], kit.template()
    boundary = shapes(kit, layout, cell, "prBoundary").bbox()
    assert boundary.height() * layout.dbu == pytest.approx(template.row_height.value)
    assert boundary.width() % round(template.site_width.value / layout.dbu) == 0
    labels = {text.string for text in kdb.Texts(layout.cell(cell).begin_shapes_rec(
        layout.find_layer(*template.label_layer))).each()}
    ports, _ = read_devices(schematic(cell), cell)
    assert labels == set(ports)


@pytest.mark.parametrize("cell", GENERATORS)
def test_pins_land_on_tracks(kit, built, cell):
    pins = TemplateDeck(kit).check(built[cell], cell).measured["pins_um"]
    ports, _ = read_devices(schematic(cell), cell)
    assert set(pins) == set(ports) - {"VDD", "VSS"}
    pitch = kit.template().track_pitch.value
    for name, landing in pins.items():
        assert landing is not None, name
        assert landing[0] / pitch == pytest.approx(round(landing[0] / pitch)), name


@pytest.mark.parametrize("cell", GENERATORS)
def test_wired_in_metal1_alone(kit, built, cell):
    for layer in ("Metal2", "Via1"):
        assert shapes(kit, built[cell], cell, layer).is_empty(), layer


@pytest.mark.parametrize("cell", GENERATORS)
def test_missing_schematic_fails(tmp_path, cell):
    assert GENERATORS[cell].main([cell, str(tmp_path / "out.gds"), "--schematic", str(tmp_path / "none.cdl")]) == 2


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tspc.main(["tspc_dff_1", str(tmp_path / "out.gds"), "--schematic", str(schematic("tspc_dff_1"))]) == 2


def test_wrong_cell_name_fails(tmp_path):
    with pytest.raises(LayoutError, match="no subcircuit"):
        read_devices(schematic("tspc_dff_1"), "tspc_dff_9")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "garbled.cdl"
    path.write_text(".SUBCKT tspc_dff_1 D CLK Q VDD VSS\nMP1 s1 D VDD VDD sg13_lv_pmos w=oops l=130n\n.ENDS\n")
    with pytest.raises(LayoutError):
        read_devices(path, "tspc_dff_1")


def test_unequal_stack_widths_fail(kit, tmp_path):
    path = edited(tmp_path, "tspc_dff_1", {"MN4": "740.00n"})
    with pytest.raises(LayoutError, match="one width"):
        TspcLayout("tspc_dff_1", path, kit).build()


def test_devices_too_wide_for_the_row_fail(kit, tmp_path):
    path = edited(tmp_path, "tspc_dff_1", {"MP5": "1.40u"})
    with pytest.raises(LayoutError):
        TspcLayout("tspc_dff_1", path, kit).build()


def test_missing_device_fails(kit, tmp_path):
    path = edited(tmp_path, "tspc_dff_1", dropped=("MN6",))
    with pytest.raises(LayoutError, match="differ from the TSPC core"):
        TspcLayout("tspc_dff_1", path, kit)
