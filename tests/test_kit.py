import os
from pathlib import Path

import pytest

from cases.kit_tree import GDS, LAYER_TABLE, LEF, RULES, TECH_LEF, mirror_kit, strip_layer
from metalgridcheck.cli import main
from metalgridcheck.kit import Fact, Kit, KitError, Template, modal

NWELL_LOW_CELLS = {
    "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2",
    "sg13g2_dlhq_1", "sg13g2_dllr_1", "sg13g2_mux4_1", "sg13g2_sdfrbp_1",
    "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2", "sg13g2_slgcp_1",
}


def pdk_root():
    return Path(os.environ["PDK_ROOT"])


def test_kit_paths(kit):
    assert kit.name == "ihp-sg13g2"
    assert kit.root == pdk_root() / "ihp-sg13g2"
    assert kit.gds_path == kit.root / GDS
    assert kit.lef_path == kit.root / LEF
    assert kit.tech_lef_path == kit.root / TECH_LEF
    assert kit.rules_path == kit.root / RULES
    assert kit.cdl_path.name == "sg13g2_stdcell.cdl"


def test_layers_from_kit_table(kit):
    expected = {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
        "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0),
        "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "prBoundary": (189, 4),
    }
    assert {name: kit.layers[name] for name in expected} == expected


def test_rules_from_kit_json(kit):
    assert kit.rules["Cnt_a"] == 0.16
    assert kit.rules["grid"] == 0.005
    assert all(isinstance(value, float) for value in kit.rules.values())


def test_template_is_cached(kit, template):
    assert isinstance(template, Template)
    assert kit.template() is template


def test_cells_and_units(template):
    assert template.dbu == 0.001
    assert template.cells == 84
    assert template.site_name == "CoreSite"


@pytest.mark.parametrize("name, value", [
    ("row_height", 3.78),
    ("site_width", 0.48),
    ("rail_width", 0.44),
    ("nwell_bottom", 1.75),
    ("nwell_top", 4.17),
    ("psd_edges", (-0.18, 0.18, 1.76, 3.60)),
])
def test_side_facts_hold_in_every_cell(template, name, value):
    fact = getattr(template, name)
    assert isinstance(fact, Fact)
    assert fact.name == name
    assert fact.value == value
    assert fact.spread == {value: 84}
    assert fact.cells == 84


def test_nwell_interior_low_points(template):
    interior = dict(template.nwell_bottom.interior)
    assert set(interior) == NWELL_LOW_CELLS
    assert min(interior.values()) == 1.595
    assert max(interior.values()) == 1.74


def test_nwell_overhang_spread(template):
    fact = template.nwell_overhang
    assert fact.value == 0.24
    assert min(fact.spread) == 0.24
    assert max(fact.spread) == 0.30
    assert fact.cells == 84


def test_psd_overhang_spread(template):
    fact = template.psd_overhang
    assert fact.value == 0.07
    assert fact.spread[0.07] == 81
    assert min(fact.spread) == 0.065
    assert max(fact.spread) == 0.30
    assert fact.cells == 84


def test_pin_and_label_layers(template):
    assert template.pin_layer == (8, 2)
    assert template.label_layer == (8, 25)
    assert template.pin_layers.spread[((8, 2), (8, 25))] == 84


def test_track_grid_from_tech_lef(template):
    assert template.track_pitch.value == 0.48
    assert template.track_offset.value == 0.0


@pytest.mark.parametrize("spread", [
    {1.75: 2, 1.74: 1},
    {1.74: 1, 1.75: 2},
])
def test_modal_picks_most_cells_in_either_order(spread):
    assert modal(spread, "nwell_bottom", "test") == 1.75


def test_modal_tie_and_empty_fail():
    with pytest.raises(KitError, match="no single modal value"):
        modal({1.75: 1, 1.74: 1}, "nwell_bottom", "test")
    with pytest.raises(KitError, match="yields nwell_bottom"):
        modal({None: 3}, "nwell_bottom", "test")


def test_cell_without_boundary_is_not_measured(tmp_path):
    gds = strip_layer(pdk_root() / "ihp-sg13g2" / GDS, tmp_path / "cut.gds", (189, 4), {"sg13g2_inv_1"})
    root = mirror_kit(pdk_root(), tmp_path / "pdk", {GDS: gds})
    template = Kit(root).template()
    assert template.cells == 83
    assert template.row_height.spread == {3.78: 83, None: 1}
    assert template.row_height.cells == 83


def test_cell_without_nwell_shows_in_spread(tmp_path):
    gds = strip_layer(pdk_root() / "ihp-sg13g2" / GDS, tmp_path / "cut.gds", (31, 0), {"sg13g2_inv_1"})
    root = mirror_kit(pdk_root(), tmp_path / "pdk", {GDS: gds})
    fact = Kit(root).template().nwell_bottom
    assert fact.value == 1.75
    assert fact.spread == {1.75: 83, None: 1}
    assert fact.cells == 83


def test_no_cell_with_nwell_fails(tmp_path):
    gds = strip_layer(pdk_root() / "ihp-sg13g2" / GDS, tmp_path / "cut.gds", (31, 0))
    root = mirror_kit(pdk_root(), tmp_path / "pdk", {GDS: gds})
    with pytest.raises(KitError, match="yields nwell_bottom"):
        Kit(root).template()


def test_no_cell_with_boundary_fails(tmp_path):
    gds = strip_layer(pdk_root() / "ihp-sg13g2" / GDS, tmp_path / "cut.gds", (189, 4))
    root = mirror_kit(pdk_root(), tmp_path / "pdk", {GDS: gds})
    with pytest.raises(KitError, match="prBoundary"):
        Kit(root).template()


@pytest.mark.parametrize("missing", [GDS, TECH_LEF, LEF])
def test_missing_kit_file_fails(tmp_path, missing):
    root = mirror_kit(pdk_root(), tmp_path, {missing: None})
    with pytest.raises(KitError, match=Path(missing).name):
        Kit(root).template()


def test_missing_layer_table_fails(tmp_path):
    root = mirror_kit(pdk_root(), tmp_path, {LAYER_TABLE: None})
    with pytest.raises(KitError, match="sg13g2.lyp"):
        Kit(root).layers


def test_garbled_gds_fails(tmp_path):
    root = mirror_kit(pdk_root(), tmp_path, {GDS: bytes(range(256)) * 16})
    with pytest.raises(KitError, match="cannot read GDS .*sg13g2_stdcell.gds"):
        Kit(root).template()


def test_garbled_tech_lef_fails(tmp_path):
    root = mirror_kit(pdk_root(), tmp_path, {TECH_LEF: b"junk\n" * 64})
    with pytest.raises(KitError, match="sg13g2_tech.lef"):
        Kit(root).template()


def test_garbled_rules_fail(tmp_path):
    root = mirror_kit(pdk_root(), tmp_path, {RULES: b"{\"drc_rules\": {\"Cnt_a\": "})
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        Kit(root).rules


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit(name="nokit")


def test_empty_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="ihp-sg13g2 not found"):
        Kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="absent is not a directory"):
        Kit()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_facts_command(capsys):
    assert main(["facts"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("kit ihp-sg13g2")
    assert any(line.split()[:2] == ["nwell_bottom", "1.75"] for line in lines)
    assert sum("interior" in line for line in lines) == 24


def test_facts_command_unknown_kit(capsys):
    assert main(["facts", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
